* aldwake threshold chain gain
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Set -50 dBm per tone
.param emf = {sqrt(200 * 1e-3 * pow(10, -50 / 10))}
Vdd vdd 0 {vdd}
Venv env 0 {emf}
Xrf rfp rfn env bench_rf_source
Xlo lop lon bench_lo_source
Xtop rfp rfn lop lon wake vdd 0 aldwake_top
Cwake wake 0 1p

.control
set num_threads=1
save xtop.ap xtop.an env
op
let source_emf = 1e3 * v(env)
set source_emf_text = "$&source_emf"
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
tran 20p 400n 200n 20p

* Take the 10 MHz line over whole 5 MHz periods
linearize xtop.ap xtop.an
let vd = v(xtop.ap) - v(xtop.an)
let phase = 6.283185307179586 * 10e6 * time
let a_sin = 2 * mean(vd * sin(phase))
let a_cos = 2 * mean(vd * cos(phase))
let det_input = 1e3 * sqrt(a_sin^2 + a_cos^2)
echo "det_input_mv = $&det_input"
echo "source_emf_mv = $source_emf_text"
.endc
.end
