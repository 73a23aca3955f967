* Whole-chain wake stimulus shared by the wake bench and the model's latency bench
* The deck includes sources.spice, the mixer and the top cell, then this file,
* and drives env with a PWL that steps from quiet to burst at step_at over
* step_edge. A change here reaches both benches.

* A -60 dBm residual carrier and a -40 dBm burst, as source EMF
.param quiet = {sqrt(200 * 1e-3 * pow(10, -60 / 10))}
.param burst = {sqrt(200 * 1e-3 * pow(10, -40 / 10))}
* The burst starts at 0.6 us with a 2 ns edge
.param step_at = 0.6u
.param step_edge = 2n
* Hand the step time to the latency measure in .control
.csparam step_at_s = {step_at}

* Chain with EN tied high, as in the always-on mode, and a 1 pF load on WAKE
Vdd vdd 0 {vdd}
Xtop rfp rfn lop lon vdd wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Xlo lop lon bench_lo_source
Xrf rfp rfn env bench_rf_source
