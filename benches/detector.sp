* aldwake detector transfer

* Supply each block on its own ammeter
Vdd vdd 0 {vdd}
Vddif vdd vddif 0
Vdddet vdd vdddet 0
Vddcmp vdd vddcmp 0

* Drive the IF amplifier like the mixer output
* 1.3 kohm a side at a 1.0 V common mode
Vcm cm 0 1.0
Vtonep srcp cm SIN(0 0 10e6)
Vtonen srcn cm SIN(0 0 10e6)
Rsrcp srcp inp 1.3k
Rsrcn srcn inn 1.3k

* Bias, IF amplifier, detector and comparator load
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias
Xifamp inp inn ap an vifcm ibif vdd 0 vddif 0 aldwake_ifamp
Xenvdet ap an det dref vdcm ibdet vdd 0 vdddet 0 aldwake_envdet
Xcomparator det dref vdd 0 wake ibcmp ibth vddcmp 0 aldwake_comparator
Cwake wake 0 1p

.option num_threads=1
.save inp inn ap an det dref vifcm vdcm vddif#branch vdddet#branch vddcmp#branch @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
.control

* Check the bias started
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
let offset = 1e3 * (v(ap) - v(an))
echo "ap_an_offset_mv = $&offset"
let vifcm_v = v(vifcm)
let vdcm_v = v(vdcm)
echo "vifcm_v = $&vifcm_v"
echo "vdcm_v = $&vdcm_v"

* Step the input through none, -60, -50 and -40 dBm
* Each source carries half of the differential peak.
set names = ( 0 m60 m50 m40 )
set slot = 1
foreach half 0 0.705e-3 2.235e-3 7.05e-3
  alter @vtonep[sin] = [ 0 $half 10e6 ]
  let minus = -$half
  alter @vtonen[sin] = [ 0 $&minus 10e6 ]
  tran 0.5n 2u 1.2u 0.5n
  set name = $names[$slot]

  * Average over whole 5 MHz periods after settling
  linearize inp inn ap an det dref vddif#branch vdddet#branch vddcmp#branch
  let det_mv = 1e3 * mean(v(det) - v(dref))
  echo "det_mv_$name = $&det_mv"

  * Take the gain from the 10 MHz lines of the -60 dBm run
  if $slot = 2
    let phase = 6.283185307179586 * 10e6 * time
    let out = v(ap) - v(an)
    let in = v(inp) - v(inn)
    let out_sin = mean(out * sin(phase))
    let out_cos = mean(out * cos(phase))
    let in_sin = mean(in * sin(phase))
    let in_cos = mean(in * cos(phase))
    let gain_db = 10 * log10((out_sin^2 + out_cos^2) / (in_sin^2 + in_cos^2))
    echo "ifamp_gain_db = $&gain_db"
  end

  * Take block currents with no signal
  if $slot = 1
    let ifamp_ua = 1e6 * mean(vddif#branch)
    let envdet_ua = 1e6 * mean(vdddet#branch)
    let comparator_ua = 1e6 * mean(vddcmp#branch)
    echo "ifamp_idd_ua = $&ifamp_ua"
    echo "envdet_idd_ua = $&envdet_ua"
    echo "comparator_idd_ua = $&comparator_ua"
  end
  let next = $slot + 1
  set slot = "$&next"
  destroy all
end
.endc
.end
