* aldwake bench auxiliary pair improvement
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice

* Power a bias for each chain
* Each chain gets its own bias, so its sinks and references are exactly as
* in the product. The second chain's VAUX output is left unused.
Vdd vdd 0 {vdd}
* Drive the mode control's always-on levels
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbiasa vdd 0 vdd 0 vdd vgma vaux vloba vocma vifcma vdcma ibcma ibifa ibdeta ibcmpa ibtha pga pfa nga sua aldwake_bias
Xbiasb vdd 0 vdd 0 vdd vgmb vauxb vlobb vocmb vifcmb vdcmb ibcmb ibifb ibdetb ibcmpb ibthb pgb pfb ngb sub aldwake_bias

* Drive each chain with its own two tones and LO
.param power_dbm = -20
.param emf = {sqrt(200 * 1e-3 * pow(10, power_dbm / 10))}
Xrfa rfpa rfna bench_rf_two_tone emf={emf}
Xloa lopa lona bench_lo_source
Xrfb rfpb rfnb bench_rf_two_tone emf={emf}
Xlob lopb lonb bench_lo_source

* Run one chain with the auxiliary pair
Xmixa rfpa rfna lopa lona ifpa ifna vgma vaux vloba vocma ibcma vdd 0 aldwake_mixer
Xifa ifpa ifna apa ana vifcma ibifa vdd 0 vdd 0 aldwake_ifamp

* Hold the other chain's auxiliary gates at VSS
Xmixb rfpb rfnb lopb lonb ifpb ifnb vgmb 0 vlobb vocmb ibcmb vdd 0 aldwake_mixer
Xifb ifpb ifnb apb anb vifcmb ibifb vdd 0 vdd 0 aldwake_ifamp

* Tighten the step and reltol for the IM3 lines
* They lie about 75 dB below the tones. At a 2.5 ps step and reltol 1e-4,
* halving the step, doubling the record or tightening reltol tenfold moves
* the figure by less than 0.1 dB.
.options reltol=1e-4

.control
set num_threads=1
set specwindow=none
save v(ifpa) v(ifna) v(ifpb) v(ifnb) v(xrfa.emfp)

* Check the bias at the operating point
op
let iref = 1e6 * @m.xbiasa.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Record one 5 MHz period after 200 ns of settling
tran 12.20703125p 399.987793n 200n 2.5p
linearize v(ifpa) v(ifna) v(ifpb) v(ifnb) v(xrfa.emfp)
let vifa = v(ifpa) - v(ifna)
let vifb = v(ifpb) - v(ifnb)
let vemf = v(xrfa.emfp)
fft vifa vifb vemf

* Extrapolate both sides of each chain and keep the lower
let emf_peak = mag(vemf[183])
let power_in = 10 * log10(emf_peak^2 / 200 / 1e-3)
let active_low = power_in + (db(mag(vifa[2])) - db(mag(vifa[1]))) / 2
let active_high = power_in + (db(mag(vifa[3])) - db(mag(vifa[4]))) / 2
let off_low = power_in + (db(mag(vifb[2])) - db(mag(vifb[1]))) / 2
let off_high = power_in + (db(mag(vifb[3])) - db(mag(vifb[4]))) / 2
let active = min(active_low, active_high)
let off = min(off_low, off_high)
let improvement = active - off
echo "iip3_active_dbm = $&active"
echo "iip3_off_dbm = $&off"
echo "improvement_db = $&improvement"
.endc
.end
