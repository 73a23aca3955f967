* aldwake model fit mixer load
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
* The quad's crossings join the outputs twice an LO period, so the load is
* taken with the LO running and not in a static state.
Venv env 0 0
Xrf rfp rfn env bench_rf_source
Xlo lop lon bench_lo_source
Xmixer rfp rfn lop lon ifp ifn vgm vaux vlob vocm ibcm vdd 0 aldwake_mixer
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp

* Push a 10 MHz test current into IFP and out of IFN
* 2.5 uA gives about the output swing of a -40 dBm tone.
Itest ifn ifp SIN(0 2.5u 10e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
echo "test_current_ua = 2.5"

* Record two IF periods after 200 ns of settling
tran 12.20703125p 399.987793n 200n 10p
linearize v(ifp) v(ifn)
wrdata load.txt v(ifp) v(ifn)
.endc
.end
