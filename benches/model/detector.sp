* aldwake model fit envelope detector

* Drive AP and AN like the IF amplifier output
* The tone is tone_amp, or with stepping set it steps from quiet_amp_mv to
* burst_amp_mv at 0.6 us, in mV peak differential. The detector's inputs are
* AC-coupled, so only the tone reaches them.
.param tone_amp = 0
.param stepping = 0
Vdd vdd 0 {vdd}
Vcm cm 0 1.4
Btonep ap cm V = 0.5e-3 * sin(6.283185307179586 * 10e6 * time)
+ * ({stepping} > 0.5 ? (time < 0.6e-6 ? {quiet_amp_mv} : {burst_amp_mv}) : {tone_amp})
Btonen an cm V = -0.5e-3 * sin(6.283185307179586 * 10e6 * time)
+ * ({stepping} > 0.5 ? (time < 0.6e-6 ? {quiet_amp_mv} : {burst_amp_mv}) : {tone_amp})

* Bias the detector and its comparator
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias
Xenvdet ap an det dref vdcm ibdet vdd 0 vdd 0 aldwake_envdet
Xcomparator det dref vdd 0 wake ibcmp ibth vdd 0 aldwake_comparator
Cwake wake 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd det dref wake
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
let vdd_v = v(vdd)
echo "vdd_v = $&vdd_v"

* Step the tone amplitude in mV peak differential
* Each level is averaged over four ripple periods after 1 us of settling.
echo "points = 10"
set slot = 0
foreach amp_mv 0 40 80 120 160 200 240 300 400 500
  alterparam tone_amp = $amp_mv
  reset
  tran 1n 1.199u 1u 1n
  linearize det dref
  let det_mv = 1e3 * mean(v(det) - v(dref))
  echo "amp_mv_$slot = $amp_mv"
  echo "det_mv_$slot = $&det_mv"
  let next = $slot + 1
  set slot = "$&next"
end

* Step from the quiet level to the burst level at 0.6 us
alterparam stepping = 1
reset
tran 0.5n 1.2u 0.4u 0.5n
linearize det dref wake
let det_step = v(det) - v(dref)
let wake_step = v(wake)
wrdata detector_step.txt det_step wake_step
echo "step_at_us = 0.6"
.endc
.end
