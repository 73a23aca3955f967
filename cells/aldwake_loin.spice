* aldwake LO input coupling

.subckt aldwake_loin LOP LON VLOB LOGP LOGN VSS

* Divide the LO onto the quad gates
* The shunt capacitors cut the gate amplitude to about 0.32 V. At 0.55 V the
* on device's source rises to within 0.2 V of the output at the LO peak, the
* quad leaves saturation, and the IIP3 drops by about 5 dB.
XCLP LOP LOGP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF series
XCLN LON LOGN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSP LOGP VSS sky130_fd_pr__cap_mim_m3_1 w=20.34 l=20.34 $ 0.84 pF shunt, with the gates about half of the drive
XCSN LOGN VSS sky130_fd_pr__cap_mim_m3_1 w=20.34 l=20.34

* Bias the quad gates
XRLP VLOB LOGP VSS sky130_fd_pr__res_high_po w=0.35 l=19.13 $ 20 kohm
XRLN VLOB LOGN VSS sky130_fd_pr__res_high_po w=0.35 l=19.13

* Estimate wire loads
CwLP LOGP VSS 5f
CwLN LOGN VSS 5f

.ends aldwake_loin
