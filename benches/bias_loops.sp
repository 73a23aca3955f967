* aldwake bench bias loop return ratio
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice

* Power the bias with one loop open
* scripts/bias_loops.py writes aldwake_bias_open, a copy of the bias cell with
* the loop's gate moved to LOOP_FWD, and joins LOOP_RET to the net that the
* gate sat on (loop_ret below, or VGM or VAUX where that net is a port).
Vdd vdd 0 {vdd}
* Drive the mode control's always-on levels
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su loop_ret loop_fwd aldwake_bias_open

* Inject in series and in shunt at the break
Vinject loop_fwd loop_ret DC 0 AC 1
Iinject 0 loop_fwd DC 0 AC 0

* Load the bias outputs as in the product
* The AC runs use the operating point, where the coupling capacitors hold
* every quad gate at VLOB, so the LO rests at its crossing.
Venv env 0 0
Xrf rfp rfn env bench_rf_source
Xlo lop lon bench_lo_source
Xmixer rfp rfn lop lon ifp ifn vgm vaux vlob vocm ibcm vdd 0 aldwake_mixer
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp
Xenvdet ap an det dref vdcm ibdet vdd 0 vdd 0 aldwake_envdet
Xcomparator det dref vdd 0 wake ibcmp ibth vdd 0 aldwake_comparator
Cwake wake 0 1p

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
* T_v = -v(ret)/v(fwd) and T_i = -i_ret/i_fwd, with i_ret flowing from the
* return side into the gate side and i_fwd into the gate, give the return
* ratio as (T_v*T_i - 1)/(T_v + T_i + 2).
let tv = -ac1.v(loop_ret) / ac1.v(loop_fwd)
let iret = -ac2.i(vinject)
let ti = -iret / (iret + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let freq = real(ac2.frequency)
let dc_gain = 20 * log10(loop_mag[0])
let dc_phase = loop_phase[0]
echo "dc_loop_gain_db = $&dc_gain"
echo "dc_loop_phase_deg = $&dc_phase"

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
  echo "bias_loops: no unity-gain crossing below 10 GHz"
else
  let lo = found - 1
  let frac = log10(loop_mag[lo]) / (log10(loop_mag[lo]) - log10(loop_mag[found]))
  let fu = 10^(log10(freq[lo]) + frac * (log10(freq[found]) - log10(freq[lo])))
  let phase_u = loop_phase[lo] + frac * (loop_phase[found] - loop_phase[lo])
  let unity = fu / 1e6
  let margin = 180 + phase_u - 360 * floor((180 + phase_u) / 360)
  echo "unity_gain_mhz = $&unity"
  echo "phase_margin_deg = $&margin"
end
.endc
.end
