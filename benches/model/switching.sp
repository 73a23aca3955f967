* aldwake model fit switching factor
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice

* Power the bias
Vdd vdd 0 {vdd}
* Drive the mode control's always-on levels
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias

* Run the bench LO with the RF source quiet
Venv env 0 0
Xrf rfp rfn env bench_rf_source
Xlo lop lon bench_lo_source
Xmixer rfp rfn lop lon ifp ifn vgm vaux vlob vocm ibcm vdd 0 aldwake_mixer

* Load with the IF amplifier and short the outputs differentially
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp
Vshort ifp ifn 0

* Push a 915 MHz test current into DP and out of DN
Iinj xmixer.xcore.dn xmixer.xcore.dp SIN(0 5u 915e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vshort) v(xmixer.logp) v(xmixer.logn)
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
echo "test_current_ua = 5"

* Record two IF periods after 200 ns of settling
* 16384 points at a fixed step hold whole periods of the IF, the LO and the RF.
tran 12.20703125p 399.987793n 200n 10p
linearize i(vshort) v(xmixer.logp) v(xmixer.logn)
wrdata switching.txt i(vshort) v(xmixer.logp) v(xmixer.logn)
.endc
.end
