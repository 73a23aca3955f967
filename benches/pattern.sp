* aldwake bench wake pattern
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Set burst level and -60 dBm residual carrier
.param power_dbm = -40
.param burst_dbm = {power_dbm}
.param quiet = {sqrt(200 * 1e-3 * pow(10, -60 / 10))}
.param burst = {sqrt(200 * 1e-3 * pow(10, burst_dbm / 10))}
Vdd vdd 0 {vdd}
Xtop rfp rfn lop lon vdd wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Xlo lop lon bench_lo_source
Xrf rfp rfn env bench_rf_source

* Play 10110010 at 1 Mbit/s after 1 us of residual carrier
Venv env 0 PWL(0 {quiet} 1u {quiet} 1.002u {burst} 2u {burst} 2.002u {quiet}
+ 3u {quiet} 3.002u {burst} 4u {burst} 5u {burst} 5.002u {quiet}
+ 6u {quiet} 7u {quiet} 7.002u {burst} 8u {burst} 8.002u {quiet} 9u {quiet})

.option interp
.control
save wake env vdd
op
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
* Limit the step to 40 ps, 27 points an LO period
* On the wake testbench a 20 ps limit gave the same latency and bits at tt and
* ss_cold in twice the time.
tran 1n 9u 0 40p
let half = v(vdd)[0] / 2
wrdata pattern_wave.txt v(env) v(wake)

* Decide each bit 0.8 us into it
meas tran bit_1 FIND v(wake) AT=1.8u
meas tran bit_2 FIND v(wake) AT=2.8u
meas tran bit_3 FIND v(wake) AT=3.8u
meas tran bit_4 FIND v(wake) AT=4.8u
meas tran bit_5 FIND v(wake) AT=5.8u
meas tran bit_6 FIND v(wake) AT=6.8u
meas tran bit_7 FIND v(wake) AT=7.8u
meas tran bit_8 FIND v(wake) AT=8.8u
let received = vector(8)
let received[0] = bit_1 gt half
let received[1] = bit_2 gt half
let received[2] = bit_3 gt half
let received[3] = bit_4 gt half
let received[4] = bit_5 gt half
let received[5] = bit_6 gt half
let received[6] = bit_7 gt half
let received[7] = bit_8 gt half
let sent = vector(8)
let sent[0] = 1
let sent[1] = 0
let sent[2] = 1
let sent[3] = 1
let sent[4] = 0
let sent[5] = 0
let sent[6] = 1
let sent[7] = 0
let bit_errors = 8 * mean(abs(received - sent))
echo "pattern: sent     $&sent"
echo "pattern: received $&received"
echo "bit_errors = $&bit_errors"
.endc
.end
