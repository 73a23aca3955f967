* aldwake model fit IF amplifier

* Drive the IF amplifier like the mixer output
* 1.3 kohm a side at a 1.0 V common mode
Vdd vdd 0 {vdd}
Vcm cm 0 1.0
Vtonep srcp cm dc 0 ac 0.5 SIN(0 0 10e6)
Vtonen srcn cm dc 0 ac 0.5 180 SIN(0 0 10e6)
Rsrcp srcp inp 1.3k
Rsrcn srcn inn 1.3k

* Load the IF amplifier with the detector and comparator
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias
Xifamp inp inn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp
Xenvdet ap an det dref vdcm ibdet vdd 0 vdd 0 aldwake_envdet
Xcomparator det dref vdd 0 wake ibcmp ibth vdd 0 aldwake_comparator
Cwake wake 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn ap an
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Take the small-signal response across the band
ac dec 20 10k 1g
wrdata ifamp_ac.txt v(inp)-v(inn) v(ap)-v(an)

* Overdrive the input for the output limit
* 60 mV peak differential is four times the IF level of a -40 dBm tone.
alter @vtonep[sin] = [ 0 0.03 10e6 ]
alter @vtonen[sin] = [ 0 -0.03 10e6 ]
tran 0.5n 1.9995u 1.2u 0.5n
linearize v(inp) v(inn) v(ap) v(an)
wrdata ifamp_limit.txt v(inp) v(inn) v(ap) v(an)
.endc
.end
