* aldwake bench RF source power check
.include $ROOT/benches/include/sources.spice

* Set -40 dBm per tone
.param power_dbm = -40
.param emf = {sqrt(200 * 1e-3 * pow(10, power_dbm / 10))}
Venv env 0 {emf}
Xsource rfp rfn env bench_rf_source

* Load with 100 ohm centred on ground
Rloadp rfp 0 50
Rloadn rfn 0 50

.control
set num_threads=1
tran 10p 220n 0 10p
linearize v(rfp) v(rfn)

* Measure delivered power over whole periods
let vdiff = v(rfp) - v(rfn)
meas tran vrms RMS vdiff from=109.2896n to=218.5792n
let delivered = 10 * log10(vrms^2 / 100 / 1e-3)
let error = delivered - (-40)
echo "delivered_dbm = $&delivered"
echo "error_db = $&error"
.endc
.end
