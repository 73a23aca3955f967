* aldwake bench auxiliary pair improvement
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice

* Power the shared bias
Vdd vdd 0 {vdd}
* The bias has one sink of each kind, so the chains share them. Both CMFB
* tails hang on IB_CM and IB_CMP (10 uA each) and both IF amplifiers on
* IB_IF, IB_DET and IB_TH (16 uA each), which keeps the chains identical
* apart from VAUX.
Xbias vdd 0 vgm vaux vlob vocm vifcm vdcm bgood ibcm ibif ibif ibcm ibif aldwake_bias

* Drive each chain with its own two tones and LO
.param power_dbm = -20
.param emf = {sqrt(200 * 1e-3 * pow(10, power_dbm / 10))}
Xrfa rfpa rfna bench_rf_two_tone emf={emf}
Xloa lopa lona bench_lo_source
Xrfb rfpb rfnb bench_rf_two_tone emf={emf}
Xlob lopb lonb bench_lo_source

* Run one chain with the auxiliary pair
Xmixa rfpa rfna lopa lona ifpa ifna vgm vaux vlob vocm ibcm vdd 0 aldwake_mixer
Xifa ifpa ifna apa ana vifcm ibif vdd 0 aldwake_ifamp

* Hold the other chain's auxiliary gates at VSS
Xmixb rfpb rfnb lopb lonb ifpb ifnb vgm 0 vlob vocm ibcm vdd 0 aldwake_mixer
Xifb ifpb ifnb apb anb vifcm ibif vdd 0 aldwake_ifamp

.control
set num_threads=1
set specwindow=none
save v(ifpa) v(ifna) v(ifpb) v(ifnb) v(xrfa.emfp)

* Check the bias at the operating point
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
if iref < 2
  echo "iip3_aux: bias did not start"
end

* Record two 5 MHz periods after 400 ns of settling
tran 12.20703125p 799.987793n 400n 10p
linearize v(ifpa) v(ifna) v(ifpb) v(ifnb) v(xrfa.emfp)
let vifa = v(ifpa) - v(ifna)
let vifb = v(ifpb) - v(ifnb)
let vemf = v(xrfa.emfp)
fft vifa vifb vemf

* Extrapolate both sides of each chain and keep the lower
let emf_peak = mag(vemf[366])
let power_in = 10 * log10(emf_peak^2 / 200 / 1e-3)
let active_low = power_in + (db(mag(vifa[4])) - db(mag(vifa[2]))) / 2
let active_high = power_in + (db(mag(vifa[6])) - db(mag(vifa[8]))) / 2
let off_low = power_in + (db(mag(vifb[4])) - db(mag(vifb[2]))) / 2
let off_high = power_in + (db(mag(vifb[6])) - db(mag(vifb[8]))) / 2
let active = min(active_low, active_high)
let off = min(off_low, off_high)
let improvement = active - off
echo "iip3_active_dbm = $&active"
echo "iip3_off_dbm = $&off"
echo "improvement_db = $&improvement"
.endc
.end
