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
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias
Xrfin rfp rfn vgm vaux auxp auxn 0 aldwake_rfin
Xcore rfp rfn auxp auxn logp logn ifp ifn vocm ibcm cmo cmo vdd 0 aldwake_mixer_core
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp
Xenvdet ap an det dref vdcm ibdet vdd 0 vdd 0 aldwake_envdet

* Short the outputs for the transfer runs only
* The capacitors are negligible until they are altered to 1 F.
Vshortp ifp shortp 0
Vshortn ifn shortn 0
Cshortp shortp 0 1e-18
Cshortn shortn 0 1e-18

.control
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Take noise and transfer in each static state
* The output density comes from .noise at the 10 MHz IF, each device's terms
* printed for the estimate. The transfer is the 10 MHz gain scaled by the
* output short-circuit current at 915 MHz over that at 10 MHz, so the path
* through the DC blocks and the auxiliary links is taken at RF, where the
* signal passes it. At the IF they would attenuate the signal but not the
* circuit's own noise.
set plot_number = 1
foreach name first second
  noise v(ifp, ifn) vsrc lin 1 10e6 10e6 1
  setplot noise{$plot_number}
  print all > noise_{$name}.txt
  ac lin 1 10e6 10e6
  let gain_if = mag(v(ifp) - v(ifn))
  set gain_if_text = "$&gain_if"
  alter cshortp = 1
  alter cshortn = 1
  ac lin 1 10e6 10e6
  let short_if = mag(i(vshortp) - i(vshortn))
  set short_if_text = "$&short_if"
  ac lin 1 915e6 915e6
  let gain = $gain_if_text * mag(i(vshortp) - i(vshortn)) / $short_if_text
  echo "gain_$name = $&gain"

  * Flip the quad for the second state
  alterparam state = -1
  reset
  set plot_number = 3
end
.endc
.end
