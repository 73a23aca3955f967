* aldwake wake comparator
.subckt aldwake_comparator DET DREF BGOOD WAKE IB_CMP IB_TH VDD VSS

* Mirror IB_CMP to the tail
XPB IB_CMP IB_CMP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA diode
XPT TAIL IB_CMP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1, V_DSAT near 0.18 V

* Compare DET with the threshold
XM1 X DET TAIL TAIL sky130_fd_pr__pfet_01v8_lvt l=4 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low V_DSAT and offset near 1 mV
XM2 Y REFG TAIL TAIL sky130_fd_pr__pfet_01v8_lvt l=4 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Load with hysteresis
XM3 X X VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low V_GS leaves the pair in saturation
XM4 Y Y VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5 X Y VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=8.5 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ 6 % over XM4, about 6 mV of hysteresis
* XM6 is 1 % wider than XM3. The pair's drains sit 0.5 V apart while WAKE is
* low, and this cancels the offset that makes, so a rising DET trips at the
* threshold itself and the hysteresis lies below it.
XM6 Y X VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78

* Convert to a rail level
XM7 Z X VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copies keep X and Y light
XM8 P Y VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 P P VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 Z P VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate with BGOOD
XNA1 NW Z NM VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 NM BGOOD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1 NW Z VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for 1.62 V
XPA2 NW BGOOD VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive WAKE
XNO WAKE NW VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges of a few ns into 1 pF
* Keep XPO a pfet_01v8, because an lvt device leaks WAKE up to 18% of VDD
* early in the supply ramp at ff_hot, while BGOOD is still low.
XPO WAKE NW VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Set the threshold
* I_TH is sourced into TH and sunk from DREF by matched mirrors, so the
* detector carries only their difference.
XPTD IB_TH IB_TH VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance
XPTS TH IB_TH VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTK NK IB_TH VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNTK NK NK VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTS DREF NK VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTH TH DREF VSS sky130_fd_pr__res_high_po w=0.69 l=15.6 $ R_TH near 8.5 kohm, threshold at the -50 dBm level

* Filter the threshold like DET
* Both inputs must lag a common-mode step alike. R_TH and XRFR add up to the
* detector's 25 kohm filter resistor, and XCFR matches its capacitor. The
* filter carries no DC current, so the threshold stays I_TH*R_TH.
XRFR TH REFG VSS sky130_fd_pr__res_high_po w=0.35 l=15.8 $ 16.6 kohm
XCFR REFG VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF

* Wire loads
Cw1 TAIL VSS 3f
Cw2 X VSS 3f
Cw3 Y VSS 3f
Cw4 Z VSS 2f
Cw5 P VSS 2f
Cw6 NW VSS 2f
Cw7 REFG VSS 3f
Cw8 WAKE VSS 5f
Cw9 TH VSS 3f
.ends
