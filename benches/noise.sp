* aldwake bench mixer noise estimate
.option sparse

* Hold the quad in one static state
* The LO pins are replaced by DC gate drive at VLOB +- 0.32 V, the swing that the
* LO puts on the quad gates. state = 1 or -1 picks the state.
.param state = 1
Vdd vdd 0 {vdd}
Vgatep logp vlob {0.32 * state}
Vgaten logn vlob {-0.32 * state}

* Drive the RF pins from one 100 ohm differential source
Vsrc srcp 0 DC 0 AC 1
Rsrcp srcp blockp 50
Rsrcn 0 blockn 50
Cblockp blockp rfp 100p
Cblockn blockn rfn 100p

* Mixer loaded by the IF amplifier
Xbias vdd 0 vgm vaux vlob vocm vifcm vdcm bgood ibcm ibif ibdet ibcmp ibth aldwake_bias
Xrfin rfp rfn vgm vaux auxp auxn 0 aldwake_rfin
Xcore rfp rfn auxp auxn logp logn ifp ifn vocm ibcm cmo cmo vdd 0 aldwake_mixer_core
Xifamp ifp ifn ap an vifcm ibif vdd 0 aldwake_ifamp
Xenvdet ap an det dref vdcm ibdet vdd 0 aldwake_envdet

.control
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Run .noise at 10 MHz in both states
noise v(ifp, ifn) vsrc lin 1 10e6 10e6
let out_first = noise1.onoise_spectrum
let in_first = noise1.inoise_spectrum
set out_first_text = "$&out_first"
set in_first_text = "$&in_first"
alterparam state = -1
reset
noise v(ifp, ifn) vsrc lin 1 10e6 10e6
let out_second = noise2.onoise_spectrum
let in_second = noise2.inoise_spectrum

* Estimate DSB noise figure
* A hard-switched quad passes the source noise of every LO harmonic, while the
* DSB signal sees (2/pi)^2 of the static gain in each sideband, hence pi^2/8.
let out_first = $out_first_text
let in_first = $in_first_text
let gain_first = out_first / in_first
let gain_second = out_second / in_second
let source_density = 4 * 1.380649e-23 * 290 * 100
let out_mean = (out_first^2 + out_second^2) / 2
let gain_mean = (gain_first + gain_second) / 2
echo "noise: output density $&out_first and $&out_second V/rtHz, gain $&gain_first and $&gain_second"
let nf_static = 10 * log10(out_mean / gain_mean^2 / source_density)
let nf_dsb = nf_static + 10 * log10(3.141592653589793^2 / 8)
echo "nf_static_db = $&nf_static"
echo "nf_dsb_db = $&nf_dsb"
.endc
.end
