* aldwake threshold mixer gain
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice

* Set -50 dBm per tone
.param emf = {sqrt(200 * 1e-3 * pow(10, -50 / 10))}
Vdd vdd 0 {vdd}
Venv env 0 {emf}
Xrf rfp rfn env bench_rf_source
Xlo lop lon bench_lo_source

* Drive the mode control's always-on levels
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias

* Load the mixer with the IF amplifier and the top level's IF wires
* The gain stops at the IF amplifier's input, which the detector and the
* comparator behind it do not load, so they are left out.
Xmixer rfp rfn lop lon ifp ifn vgm vaux vlob vocm ibcm vdd 0 aldwake_mixer
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp
CwIFP ifp 0 15f
CwIFN ifn 0 15f

.control
set num_threads=1
save ifp ifn env
op
let source_emf = 1e3 * v(env)
set source_emf_text = "$&source_emf"
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
tran 20p 400n 200n 20p

* Take the 10 MHz line at the IF input over whole 5 MHz periods
* The mixer's output offset moves when the LO starts, and the IF amplifier's
* 1 us links carry that step far beyond this run, so the gain stops at the IF
* amplifier's input and the transfer bench takes it from there.
linearize ifp ifn
let vd = v(ifp) - v(ifn)
let phase = 6.283185307179586 * 10e6 * time
let a_sin = 2 * mean(vd * sin(phase))
let a_cos = 2 * mean(vd * cos(phase))
let if_input = 1e3 * sqrt(a_sin^2 + a_cos^2)
echo "if_input_mv = $&if_input"
echo "source_emf_mv = $source_emf_text"
.endc
.end
