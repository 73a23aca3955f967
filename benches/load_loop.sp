* aldwake bench load common-mode loop
.include $ROOT/benches/include/sources.spice

* Power the bias
Vdd vdd 0 {vdd}
* Drive the mode control's always-on levels
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias

* Attach idle RF and LO source networks
* The AC runs use the operating point, where the coupling
* capacitors hold every quad gate at VLOB, so the LO rests at its crossing.
Venv env 0 0
Xrf rfp rfn env bench_rf_source
Xlo lop lon bench_lo_source

* Break the loop at the load gates
* The mixer keeps the IF amplifier as its load.
Xrfin rfp rfn vgm vaux auxp auxn 0 aldwake_rfin
Xloin lop lon vlob logp logn 0 aldwake_loin
Xcore rfp rfn auxp auxn logp logn ifp ifn vocm ibcm cmo lg vdd 0 aldwake_mixer_core
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp

* Inject in series and in shunt at the break
Vinject lg cmo DC 0 AC 1
Iinject 0 lg DC 0 AC 0

.control
set num_threads=1

* Check the bias at the operating point
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Run the voltage injection, then the current injection
ac dec 40 10 10g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 10g

* Combine both injections
* T_v = -v(cmo)/v(lg) and T_i = -i_cmo/i_lg, with i_cmo flowing from CMO
* into LG and i_lg into the load gates, give the return ratio as
* (T_v*T_i - 1)/(T_v + T_i + 2).
let tv = -ac1.v(cmo) / ac1.v(lg)
let icmo = -ac2.i(vinject)
let ti = -icmo / (icmo + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let freq = real(ac2.frequency)

* Find the unity-gain crossing
let npts = length(freq)
let k = 1
let found = 0
while k < npts
  if found = 0
    if loop_mag[k] < 1
      let found = k
    end
  end
  let k = k + 1
end
if found = 0
  echo "load_loop: no unity-gain crossing below 10 GHz"
else
  let lo = found - 1
  let frac = log10(loop_mag[lo]) / (log10(loop_mag[lo]) - log10(loop_mag[found]))
  let fu = 10^(log10(freq[lo]) + frac * (log10(freq[found]) - log10(freq[lo])))
  let phase_u = loop_phase[lo] + frac * (loop_phase[found] - loop_phase[lo])
  let unity = fu / 1e6
  let margin = 180 + phase_u - 360 * floor((180 + phase_u) / 360)
  let dc_gain = 20 * log10(loop_mag[0])
  echo "unity_gain_mhz = $&unity"
  echo "phase_margin_deg = $&margin"
  echo "dc_loop_gain_db = $&dc_gain"
end
.endc
.end
