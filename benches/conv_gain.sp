* aldwake bench conversion gain
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice

* Power the bias
Vdd vdd 0 {vdd}
* Drive the mode control's always-on levels
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias

* Drive -40 dBm at 915 MHz against the 905 MHz LO
.param power_dbm = -40
.param emf = {sqrt(200 * 1e-3 * pow(10, power_dbm / 10))}
Venv env 0 {emf}
Xrf rfp rfn env bench_rf_source
Xlo lop lon bench_lo_source

* Load the mixer with the IF amplifier
Xmixer rfp rfn lop lon ifp ifn vgm vaux vlob vocm ibcm vdd 0 aldwake_mixer
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp

.control
set num_threads=1
set specwindow=none
save v(ifp) v(ifn) v(xrf.emfp) v(xmixer.auxp) v(xmixer.xcore.tp)

* Check the bias at the operating point
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
* Take the core device's V_GS from its nets, which survive extraction
let vgs_real = v(xmixer.auxp) - v(xmixer.xcore.tp)
let vgs_replica = @m.xbias.xma.msky130_fd_pr__nfet_01v8[vgs]
let aux_delta = 1e3 * (vgs_real - vgs_replica)
echo "aux_vgs_delta_mv = $&aux_delta"

* Record two 5 MHz periods after 400 ns of settling
* 32768 points at a fixed step make the FFT bins fall on multiples of 2.5 MHz.
tran 12.20703125p 799.987793n 400n 10p
linearize v(ifp) v(ifn) v(xrf.emfp)
let vif = v(ifp) - v(ifn)
let vemf = v(xrf.emfp)
fft vif vemf

* Refer the 10 MHz line to the source EMF
* A matched source puts its EMF amplitude across the pins as a differential
* peak, so the ratio is the gain from the available-power level.
let if_peak = mag(vif[4])
let emf_peak = mag(vemf[366])
let gain_db = 20 * log10(if_peak / emf_peak)
let if_mv = 1e3 * if_peak
echo "if_peak_mv = $&if_mv"
echo "gain_db = $&gain_db"
.endc
.end
