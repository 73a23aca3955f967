* aldwake mixer

.subckt aldwake_mixer RFP RFN LOP LON IFP IFN VGM VAUX VLOB VOCM IB_CM VDD VSS

* Couple the RF and LO inputs
XRFIN RFP RFN VGM VAUX AUXP AUXN VSS aldwake_rfin
XLOIN LOP LON VLOB LOGP LOGN VSS aldwake_loin

* Join the CMFB output to the load gates
XCORE RFP RFN AUXP AUXN LOGP LOGN IFP IFN VOCM IB_CM LG LG VDD VSS aldwake_mixer_core

.ends aldwake_mixer
