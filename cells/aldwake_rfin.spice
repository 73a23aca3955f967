* aldwake RF input network

.subckt aldwake_rfin RFP RFN VGM VAUX AUXP AUXN VSS

* Terminate each pin to VGM
XRTP RFP VGM sky130_fd_pr__res_generic_po w=5 l=5.13 $ 50 ohm
XRTN RFN VGM sky130_fd_pr__res_generic_po w=5 l=5.13

* Decouple the termination centre
XCGM1 VGM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, two give 10 pF
XCGM2 VGM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Couple and bias the auxiliary gates
XCAP RFP AUXP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, 174 ohm at 915 MHz
XCAN RFN AUXN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XRAP VAUX AUXP VSS sky130_fd_pr__res_high_po w=0.35 l=19.13 $ 20 kohm
XRAN VAUX AUXN VSS sky130_fd_pr__res_high_po w=0.35 l=19.13

* Estimate wire loads
CwAP AUXP VSS 3f
CwAN AUXN VSS 3f
CwRP RFP VSS 5f
CwRN RFN VSS 5f

.ends aldwake_rfin
