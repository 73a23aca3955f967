* aldwake bench strong burst
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Set the burst level and the -60 dBm residual carrier
.param power_dbm = -10
.param quiet = {sqrt(200 * 1e-3 * pow(10, -60 / 10))}
.param burst = {sqrt(200 * 1e-3 * pow(10, power_dbm / 10))}
Vdd vdd 0 {vdd}
Xtop rfp rfn lop lon vdd wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Xlo lop lon bench_lo_source
Xrf rfp rfn env bench_rf_source

* Play three isolated ones at 1 Mbit/s after 0.6 us of residual carrier
* Each one and the zero after it are 1 us bits. Bit pairs start 0, 16.7 and
* 33.3 ns late on a 2 us grid, so each burst ends at another phase of the
* 10 MHz IF. The charge a burst leaves on the AC links depends on that phase.
.param start1 = 0.6u
.param start2 = {2.6u + 16.667n}
.param start3 = {4.6u + 33.333n}
Venv env 0 PWL(0 {quiet} {start1} {quiet} {start1 + 2n} {burst} {start1 + 1u} {burst} {start1 + 1.002u} {quiet}
+ {start2} {quiet} {start2 + 2n} {burst} {start2 + 1u} {burst} {start2 + 1.002u} {quiet}
+ {start3} {quiet} {start3 + 2n} {burst} {start3 + 1u} {burst} {start3 + 1.002u} {quiet} 6.7u {quiet})

.option interp
.control
save wake env vdd
op
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
tran 1n 6.7u 0 40p
let half = v(vdd)[0] / 2
let supply = v(vdd)[0]

* Take the quiet peak before the first burst
meas tran quiet_peak MAX v(wake) from=0 to=0.6u
let quiet_pct = 100 * quiet_peak / supply
echo "quiet_peak_pct = $&quiet_pct"

* Decide each bit 0.8 us into it
let errors = 0
let slowest = 0
let released = 1
foreach start 0.6e-6 2.616667e-6 4.633333e-6
  let bit_on = 0
  let bit_off = supply
  let one_at = $start + 0.8e-6
  let zero_at = $start + 1.8e-6
  meas tran bit_on FIND v(wake) AT=$&one_at
  meas tran bit_off FIND v(wake) AT=$&zero_at
  let errors = errors + (bit_on lt half) + (bit_off gt half)

  * Take the release after the burst
  let fall_time = 0
  let burst_end = $start + 1.001e-6
  let window_end = $start + 2e-6
  meas tran fall_time WHEN v(wake)=$&half FALL=1 FROM=$&burst_end TO=$&window_end
  if fall_time gt burst_end
    let release = fall_time - burst_end
    if release gt slowest
      let slowest = release
    end
  else
    let released = 0
  end
end
echo "bit_errors = $&errors"
if released = 1
  let release_us = 1e6 * slowest
  echo "release_us = $&release_us"
else
  echo "burst: WAKE did not fall within a zero bit after every burst"
end
.endc
.end
