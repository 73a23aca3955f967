* aldwake top level
.subckt aldwake_top RFP RFN LOP LON EN WAKE READY VDD VSS

* Bias, references and mode control
Xbias VDD VSS RUN OFF RUN_D VGM VAUX VLOB VOCM VIFCM VDCM IB_CM IB_IF IB_DET IB_CMP IB_TH PG PF NG SU aldwake_bias
Xmode VDD VSS EN PG PF NG SU VDCM RUN OFF RUN_D BGOOD READY HOLD_N aldwake_mode

* Signal path
Xmixer RFP RFN LOP LON IFP IFN VGM VAUX VLOB VOCM IB_CM VDD VSS aldwake_mixer
Xifamp IFP IFN AP AN VIFCM IB_IF HOLD_N OFF VDD VSS aldwake_ifamp
Xenvdet AP AN DET DREF VDCM IB_DET HOLD_N OFF VDD VSS aldwake_envdet
Xcomparator DET DREF READY OFF WAKE IB_CMP IB_TH VDD VSS aldwake_comparator

* Estimate wire loads between blocks
* About 100 to 200 um of route each at 0.1 fF/um
CwIFP IFP VSS 15f
CwIFN IFN VSS 15f
CwAP AP VSS 15f
CwAN AN VSS 15f
CwDET DET VSS 10f
CwDREF DREF VSS 10f
CwVGM VGM VSS 20f
CwVAUX VAUX VSS 20f
CwVLOB VLOB VSS 20f
CwVOCM VOCM VSS 20f
CwVIFCM VIFCM VSS 20f
CwVDCM VDCM VSS 20f
CwBGOOD BGOOD VSS 20f
CwREADY READY VSS 20f
* The mode control sits beside the bias, about 50 to 100 um of route each
CwRUN RUN VSS 10f
CwRUND RUN_D VSS 10f
CwPG PG VSS 10f
CwPF PF VSS 10f
CwNG NG VSS 10f
CwSU SU VSS 10f
CwHOLDN HOLD_N VSS 40f
CwOFF OFF VSS 40f
CwIBCM IB_CM VSS 20f
CwIBIF IB_IF VSS 20f
CwIBDET IB_DET VSS 20f
CwIBCMP IB_CMP VSS 20f
CwIBTH IB_TH VSS 20f
.ends aldwake_top
