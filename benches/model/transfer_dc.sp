* aldwake model fit transconductor transfer

* Power the bias
Vdd vdd 0 {vdd}
* Drive the mode control's always-on levels
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias

* Sweep the gates around their bias
* The auxiliary gates are AC-coupled in the chain, so they get the share of
* the pin voltage that their coupling passes at the RF.
Vd vd 0 0
Brfp rfp 0 V = v(vgm) + v(vd) / 2
Brfn rfn 0 V = v(vgm) - v(vd) / 2
Bauxp auxp 0 V = v(vaux) + {aux_share} * v(vd) / 2
Bauxn auxn 0 V = v(vaux) - {aux_share} * v(vd) / 2

* Hold the quad at the LO plateau, LOGP side on
Blogp logp 0 V = v(vlob) + {lo_gate}
Blogn logn 0 V = v(vlob) - {lo_gate}
Xcore rfp rfn auxp auxn logp logn ifp ifn vocm ibcm lg lg vdd 0 aldwake_mixer_core

* Load with the IF amplifier and short the outputs differentially
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp
Vshort ifp ifn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vshort)
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
dc vd -0.2 0.2 0.01
wrdata transfer_dc.txt i(vshort)
.endc
.end
