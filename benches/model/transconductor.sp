* aldwake model fit transconductance

* Power the bias
Vdd vdd 0 {vdd}
* Drive the mode control's always-on levels
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias

* Drive the pins through the bench source network with a unit EMF
Vemfp emfp 0 dc 0 ac 1
Vemfn emfn 0 dc 0 ac 1 180
Rp emfp blockp 50
Rn emfn blockn 50
Cp blockp rfp 100p
Cn blockn rfn 100p
Xrfin rfp rfn vgm vaux auxp auxn 0 aldwake_rfin

* Hold the quad at the LO plateau, LOGP side on
Blogp logp 0 V = v(vlob) + {lo_gate}
Blogn logn 0 V = v(vlob) - {lo_gate}
Xcore rfp rfn auxp auxn logp logn ifp ifn vocm ibcm lg lg vdd 0 aldwake_mixer_core

* Load with the IF amplifier and short the outputs differentially
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp
Vshort ifp ifn 0

* Add a test current at the quad's sources, off in the first run
Iinj xcore.dn xcore.dp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Check the bias at the operating point
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Take the output current per volt of EMF at the RF
ac lin 1 915e6 915e6
wrdata transconductor_rf.txt i(vshort) v(rfp)-v(rfn) v(auxp)-v(auxn)

* Take the share of a test current at the quad's sources that leaves the outputs
alter vemfp acmag = 0
alter vemfn acmag = 0
alter iinj acmag = 1
ac lin 1 915e6 915e6
wrdata transconductor_share.txt i(vshort)
.endc
.end
