.include fsm_io.inc

* FSM: 40 MHz CLOCK, ENABLE AT 20 NS
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
ven_source en_source 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
vfloor0 floor0 0 {vdd*(floor_code%2)}
vfloor1 floor1 0 {vdd*(floor(floor_code/2)%2)}
vfloor2 floor2 0 {vdd*(floor(floor_code/4)%2)}
vfloor3 floor3 0 {vdd*(floor(floor_code/8)%2)}
vfloor4 floor4 0 {vdd*(floor(floor_code/16)%2)}
xfsm vdd_logic 0 clock_source en_source floor0 floor1 floor2 floor3 floor4 cmp
+ code0 code1 code2 code3 code4 cmp_clk done fail en krivco_fsm_io
