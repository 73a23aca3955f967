* aldwake bench bias start-up
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Ramp the supply over 10 us
Vdd vdd 0 PWL(0 0 10u {vdd})

* Attach the idle RF and LO source networks
* The LO stays at rest: the bias settles the same, and a running LO would
* cost 60 us of 20 ps steps.
Venv env 0 0
Xrf rfp rfn env bench_rf_source
Rlop lop 0 50
Rlon lon 0 50
Xtop rfp rfn lop lon vdd wake ready vdd 0 aldwake_top
Cwake wake 0 1p

.save v(vdd) v(wake) v(ready) v(xtop.det) v(xtop.dref) v(xtop.vgm) v(xtop.vaux) v(xtop.vlob) v(xtop.vocm) v(xtop.vifcm) v(xtop.vdcm) v(xtop.bgood)
.save @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xtop.xbias.xmcm.msky130_fd_pr__nfet_01v8[id] @m.xtop.xbias.xmif.msky130_fd_pr__nfet_01v8[id]
.save @m.xtop.xbias.xmdt.msky130_fd_pr__nfet_01v8[id] @m.xtop.xbias.xmcp.msky130_fd_pr__nfet_01v8[id]
.save @m.xtop.xbias.xmt1.msky130_fd_pr__nfet_01v8[id]

.control
tran 10n 60u 0 20n
linearize

* Name the outputs
let o_vgm = v(xtop.vgm)
let o_vaux = v(xtop.vaux)
let o_vlob = v(xtop.vlob)
let o_vocm = v(xtop.vocm)
let o_vifcm = v(xtop.vifcm)
let o_vdcm = v(xtop.vdcm)
let o_ibcm = @m.xtop.xbias.xmcm.msky130_fd_pr__nfet_01v8[id]
let o_ibif = @m.xtop.xbias.xmif.msky130_fd_pr__nfet_01v8[id]
let o_ibdet = @m.xtop.xbias.xmdt.msky130_fd_pr__nfet_01v8[id]
let o_ibcmp = @m.xtop.xbias.xmcp.msky130_fd_pr__nfet_01v8[id]
let o_ibth = @m.xtop.xbias.xmt1.msky130_fd_pr__nfet_01v8[id]
let iref = @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]

* Check that the loop started
let last = length(time) - 1
let iref_ua = iref[last] * 1e6
echo "iref_ua = $&iref_ua"

* Find the last exit from each 1% band
let ramp_end = 10u
let worst = 0
foreach out o_vgm o_vaux o_vlob o_vocm o_vifcm o_vdcm o_ibcm o_ibif o_ibdet o_ibcmp o_ibth
  let x = $out
  let outside = abs(x - x[last]) gt 0.01 * abs(x[last])
  let settle = vecmax(outside * time) - ramp_end
  echo "start-up: $out settles $&settle s after the ramp"
  if settle > worst
    let worst = settle
  end
end
if iref_ua > 4
  let settle_us = worst * 1e6
  echo "settle_us = $&settle_us"
else
  echo "start-up: I_REF is below 4 uA at the end, so the bias did not start"
end

* Take the WAKE peak over the ramp and settling, and the bias-good time
let supply = v(vdd)[last]
meas tran wake_ramp_peak MAX v(wake) from=0 to=60u
let wake_ramp_peak_pct = 100 * wake_ramp_peak / supply
echo "wake_ramp_peak_pct = $&wake_ramp_peak_pct"
let bgood_us = vecmax((v(xtop.bgood) lt 0.5 * supply) * time) * 1e6
echo "bgood_us = $&bgood_us"
let ready_us = vecmax((v(ready) lt 0.5 * supply) * time) * 1e6
let ready_after_bgood_us = ready_us - bgood_us
echo "ready_after_bgood_us = $&ready_after_bgood_us"

* Take the detector's peak excursion while BGOOD is high
* It is printed against the trip near 18 mV, because the comparator's own
* offset at power-up only shows in WAKE.
let bgood_high = v(xtop.bgood) gt 0.5 * supply
if vecmax(bgood_high) > 0
  let excursion = (v(xtop.det) - v(xtop.dref)) * bgood_high - 1 * (1 - bgood_high)
  let det_excursion_mv = vecmax(excursion) * 1e3
  echo "det_excursion_mv = $&det_excursion_mv"
else
  echo "start-up: BGOOD never rose, so the detector excursion is not taken"
end
.endc
.end
