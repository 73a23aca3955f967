* aldwake bench slow supply ramp
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Ramp the supply over 500 us
Vdd vdd 0 PWL(0 0 500u {vdd})

* Attach the idle RF and LO source networks
Venv env 0 0
Xrf rfp rfn env bench_rf_source
Rlop lop 0 50
Rlon lon 0 50
Xtop rfp rfn lop lon vdd wake ready vdd 0 aldwake_top
Cwake wake 0 1p

.save v(vdd) v(wake) v(xtop.bgood) @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
* Step at most 100 ns. On a sample that raised WAKE before BGOOD had its
* headroom sense, a 20 ns step gave the same peak within 0.01% of VDD.
tran 100n 550u 0 100n
linearize

* Check that the loop started
let last = length(time) - 1
let iref_ua = @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id][last] * 1e6
echo "iref_ua = $&iref_ua"

* Take the WAKE peak against the final supply
let supply = v(vdd)[last]
let wake_ramp_peak_pct = 100 * vecmax(v(wake)) / supply
echo "wake_ramp_peak_pct = $&wake_ramp_peak_pct"

* Take the supply at which BGOOD last rose
* Below a few hundred mV every node follows VDD, so BGOOD is judged against
* the supply at each instant.
let bgood_low = v(xtop.bgood) lt 0.5 * v(vdd)
if vecmax(bgood_low) > 0
  let rise = vecmax(bgood_low * time)
  let after = time gt rise
  let bgood_vdd = vecmin(v(vdd) * after + supply * (1 - after))
  echo "bgood_vdd = $&bgood_vdd"
else
  echo "slow_ramp: BGOOD never went low"
end
.endc
.end
