* aldwake threshold mixer gain
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Set -50 dBm per tone
.param emf = {sqrt(200 * 1e-3 * pow(10, -50 / 10))}
Vdd vdd 0 {vdd}
Venv env 0 {emf}
Xrf rfp rfn env bench_rf_source
Xlo lop lon bench_lo_source
Xtop rfp rfn lop lon vdd wake ready vdd 0 aldwake_top
Cwake wake 0 1p

.control
set num_threads=1
save xtop.ifp xtop.ifn env
op
let source_emf = 1e3 * v(env)
set source_emf_text = "$&source_emf"
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
tran 20p 400n 200n 20p

* Take the 10 MHz line at the IF input over whole 5 MHz periods
* The mixer's output offset moves when the LO starts, and the IF amplifier's
* 1 us links carry that step far beyond this run, so the gain stops at the IF
* amplifier's input and the transfer bench takes it from there.
linearize xtop.ifp xtop.ifn
let vd = v(xtop.ifp) - v(xtop.ifn)
let phase = 6.283185307179586 * 10e6 * time
let a_sin = 2 * mean(vd * sin(phase))
let a_cos = 2 * mean(vd * cos(phase))
let if_input = 1e3 * sqrt(a_sin^2 + a_cos^2)
echo "if_input_mv = $&if_input"
echo "source_emf_mv = $source_emf_text"
.endc
.end
