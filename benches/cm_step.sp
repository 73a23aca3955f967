* aldwake bench load common-mode current step
.include $ROOT/benches/include/sources.spice

* Power the bias
Vdd vdd 0 {vdd}
* Drive the mode control's always-on levels
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias

* Attach the idle RF and LO source networks
* The LO rests, so the quad sits at its crossing as in the load-loop bench
* and the common mode carries no LO ripple.
Venv env 0 0
Xrf rfp rfn env bench_rf_source
Rlop lop 0 50
Rlon lon 0 50

* Close the loop at the load gates
Xrfin rfp rfn vgm vaux auxp auxn 0 aldwake_rfin
Xloin lop lon vlob logp logn 0 aldwake_loin
Xcore rfp rfn auxp auxn logp logn ifp ifn vocm ibcm lg lg vdd 0 aldwake_mixer_core
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp
Cwifp ifp 0 15f
Cwifn ifn 0 15f

* Sink a tenth of the 400 uA branch current from both outputs
* The step rises at 100 ns and falls at 400 ns, each edge in 1 ns.
.param step = 40u
Isinkp ifp 0 PWL(0 0 100n 0 101n {step} 400n {step} 401n 0)
Isinkn ifn 0 PWL(0 0 100n 0 101n {step} 400n {step} 401n 0)

.save v(ifp) v(ifn) v(vocm) @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 0.1n 700n 0 50p
linearize

* Check that the loop started
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let iref_ua = 1e6 * iref[0]
echo "iref_ua = $&iref_ua"

* Take the rest level against VOCM
* After linearize one point is 0.1 ns, so point 990 is 99 ns.
let vcm = (v(ifp) + v(ifn)) / 2
let vocm_offset_mv = 1e3 * (vcm[990] - v(vocm)[990])
echo "vocm_offset_mv = $&vocm_offset_mv"

* Judge each edge over the 300 ns that follows it
* The error is taken from the level of the last 50 ns. Its first excursion
* sets the scale, and the settling time counts to 1% of it. Every change of
* sign beyond 2% counts as one overshoot, because the second lobe of a loop
* at 60 degrees of phase margin is about the square of its 14% first
* overshoot.
let worst_excursion = 0
let worst_overshoot = 0
let worst_settle = 0
let worst_count = 0
foreach first 1000 4000
  let final_level = mean(vcm[$first + 2500, $first + 2999])
  let error = vcm[$first, $first + 2999] - final_level
  let excursion = vecmax(error)
  if abs(vecmin(error)) > abs(excursion)
    let excursion = vecmin(error)
  end
  let scaled = error / excursion
  let overshoot = -vecmin(scaled)
  if overshoot < 0
    let overshoot = 0
  end
  let outside = abs(scaled) gt 0.01
  let settle = vecmax(outside * time[$first, $first + 2999]) - time[$first]
  let count = 0
  let side = 1
  let k = 0
  while k < 3000
    if scaled[k] * side < -0.02
      let count = count + 1
      let side = -side
    end
    let k = k + 1
  end
  let edge_ns = 1e9 * time[$first]
  let excursion_mv = 1e3 * abs(excursion)
  let overshoot_pct = 100 * overshoot
  let settle_ns = 1e9 * settle
  echo "cm_step: edge at $&edge_ns ns, excursion $&excursion_mv mV, overshoot $&overshoot_pct %, settles in $&settle_ns ns, $&count overshoots"
  if excursion_mv > worst_excursion
    let worst_excursion = excursion_mv
  end
  if overshoot_pct > worst_overshoot
    let worst_overshoot = overshoot_pct
  end
  if settle_ns > worst_settle
    let worst_settle = settle_ns
  end
  if count > worst_count
    let worst_count = count
  end
end
echo "cm_excursion_mv = $&worst_excursion"
echo "cm_overshoot_pct = $&worst_overshoot"
echo "cm_settle_ns = $&worst_settle"
echo "cm_overshoots = $&worst_count"
.endc
.end
