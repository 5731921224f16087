comparator smoke
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
xb ck 0 0 vdd vdd ckb sky130_fd_sc_hd__buf_2
xdut vdd 0 ckb inp 0 out krivco_comparator
rl out vdd 10k
vin inp 0 0.9
.control
tran 10p 50n
meas tran vmax max v(out)
.endc
