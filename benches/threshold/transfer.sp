* aldwake threshold detector transfer

* Drive the IF amplifier like the mixer output
* 1.3 kohm a side at a 1.0 V common mode, differential peak tone_amp
.param tone_amp = 0
Vdd vdd 0 {vdd}
Vcm cm 0 1.0
Vtonep srcp cm SIN(0 {tone_amp / 2} 10e6)
Vtonen srcn cm SIN(0 {-tone_amp / 2} 10e6)
Rsrcp srcp ifp 1.3k
Rsrcn srcn ifn 1.3k

* Bias, IF amplifier, detector and comparator load
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp
Xenvdet ap an det dref vdcm ibdet vdd 0 vdd 0 aldwake_envdet
Xcomparator det dref vdd 0 wake ibcmp ibth vdd 0 aldwake_comparator
Cwake wake 0 1p

.control
set num_threads=1
save ifp ifn det dref
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Take the no-signal output
tran 1n 1.2u 1u 1n
linearize det dref
let det_mv = 1e3 * mean(v(det) - v(dref))
echo "quiet_det_mv = $&det_mv"

* Step the tone around the nominal -50 dBm level
echo "points = 11"
set slot = 0
foreach level -16 -12 -9 -6 -3 0 3 6 9 12 16
  let amp = 4.47e-3 * 10^($level / 20)
  alterparam tone_amp = $&amp
  reset
  tran 1n 1.2u 1u 1n
  linearize ifp ifn det dref
  let vd = v(ifp) - v(ifn)
  let phase = 6.283185307179586 * 10e6 * time
  let a_sin = 2 * mean(vd * sin(phase))
  let a_cos = 2 * mean(vd * cos(phase))
  let amp_mv = 1e3 * sqrt(a_sin^2 + a_cos^2)
  let det_mv = 1e3 * mean(v(det) - v(dref))
  echo "amp_mv_$slot = $&amp_mv"
  echo "det_mv_$slot = $&det_mv"
  let next = $slot + 1
  set slot = "$&next"
end
.endc
.end
