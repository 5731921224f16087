* tank wiring as Magic writes it, with one side 0.5 fF heavier, a MIM and a device that must not count
.subckt core_case tankp tankn tail vss
X0 tankp tankn tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.5 ps=4.2 w=5 l=0.15
X1 tankp dp0 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
C0 tankp vss 10f
C1 tankn vss 9.5e-15
C2 tankp tankn 2f
C3 tankp tail 1.5f
C4 tail tankn
+ 1.0f
C5 tankn dn0 0.5f
C6 tail vss 40f
.ends core_case
