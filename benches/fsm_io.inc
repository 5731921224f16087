.subckt krivco_fsm_io vdd vss clk_src en floor0 floor1 floor2 floor3 floor4 cmp code0 code1 code2 code3 code4 cmp_clk done fail run

* CLOCK BUFFER
xclk clk_src vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_1

* INPUT BRIDGES
* One threshold at half supply, with no band between in_low and in_high. A bridge
* inside that band reports an unknown state, and Icarus takes 0 to x and x to 1 as
* two rising edges, which would clock the FSM twice.
aclk [clk_buf] [clk_d] fsm_in
ain [en floor4 floor3 floor2 floor1 floor0 cmp] [en_d floor4_d floor3_d floor2_d floor1_d floor0_d cmp_d] fsm_in
.model fsm_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* FSM
* Icarus maps ports in declaration order, inputs first, and each vector MSB first.
* Its flops start at x and see no falling edge on en at time 0, so the outputs
* read 0 until the first clock edge. A bench must hold en low over that edge.
afsm [clk_d en_d floor4_d floor3_d floor2_d floor1_d floor0_d cmp_d]
+ [code4_d code3_d code2_d code1_d code0_d cmp_clk_d done_d fail_d run_d] fsm_cal
.model fsm_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/krivco_cal.vvp"] delay=10p

* OUTPUT BRIDGES
* fail reaches no analog pin, so it leaves the bridge without a cell
aout [code4_d code3_d code2_d code1_d code0_d cmp_clk_d done_d fail_d run_d]
+ [code4_a code3_a code2_a code1_a code0_a cmp_clk_a done_a fail run_a] fsm_out
.model fsm_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* OUTPUT CELLS
xcode0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xcode4 code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xcmp_clk cmp_clk_a vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xdone done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xrun run_a vss vss vdd vdd run sky130_fd_sc_hd__buf_2

.ends krivco_fsm_io
