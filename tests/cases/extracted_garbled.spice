* small core, extracted by Magic
.subckt core A B G OUT VDD VSS
X0 OUT G A VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X1 A G OUT VSS sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=1 ps=nine w=5 l=0.15
X2 OUT G A VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=25.52 ps=188.75999 w=5 l=0.15
X4 OUT G B VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X5 OUT G A VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X6 OUT VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58
+ as=2.9 ps=1.0476k w=10 l=1
X7 A VSS sky130_fd_pr__res_high_po_5p73 l=1.36
X8 OUT A sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
C0 A OUT 1.5e-15
C1 OUT VSS 2.25e-15
.ends core
