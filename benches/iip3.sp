* aldwake bench two-tone IIP3
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
* The drawn core's own configuration supplies only the core
.include $ROOT/cells/aldwake_bias.spice
.include $ROOT/cells/aldwake_rfin.spice
.include $ROOT/cells/aldwake_loin.spice
.include $ROOT/cells/aldwake_ifamp.spice

* Power the bias
Vdd vdd 0 {vdd}
* Drive the mode control's always-on levels
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias vdd 0 vdd 0 vdd vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias

* Drive two tones of -20 dBm at 915 and 920 MHz
.param power_dbm = -20
.param tone_dbm = {power_dbm}
.param emf = {sqrt(200 * 1e-3 * pow(10, tone_dbm / 10))}
Xrf rfp rfn bench_rf_two_tone emf={emf}
Xlo lop lon bench_lo_source

* Load the mixer with the IF amplifier
Xmixer rfp rfn lop lon ifp ifn vgm vaux vlob vocm ibcm vdd 0 aldwake_mixer
Xifamp ifp ifn ap an vifcm ibif vdd 0 vdd 0 aldwake_ifamp

* Copy each core device's terminals onto a shadow device
* The drawn core is simulated extracted, with its devices renumbered, so the
* headroom is read from shadow copies outside it. Each copy has the core
* device's size and sees its terminal voltages through an E source, so it
* has the same V_DSAT, apart from its own draw in a mismatch sample, and
* loads nothing.
Edp sdp 0 xmixer.xcore.dp 0 1
Edn sdn 0 xmixer.xcore.dn 0 1
Esp ssp 0 xmixer.xcore.sp 0 1
Esn ssn 0 xmixer.xcore.sn 0 1
Erfp srfp 0 rfp 0 1
Erfn srfn 0 rfn 0 1
Elogp slogp 0 xmixer.logp 0 1
Elogn slogn 0 xmixer.logn 0 1
Eifp sifp 0 ifp 0 1
Eifn sifn 0 ifn 0 1
Elg slg 0 xmixer.lg 0 1
XSM1 sdp srfp ssp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XSM2 sdn srfn ssn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XSQ1 sifp slogp sdp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XSQ2 sifn slogn sdp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XSQ3 sifp slogn sdn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XSQ4 sifn slogp sdn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XSL1 sifp slg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XSL2 sifn slg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* Tighten the step and reltol for the IM3 lines
* They lie about 75 dB below the tones. At a 2.5 ps step and reltol 1e-4,
* halving the step, doubling the record or tightening reltol tenfold moves
* the figure by less than 0.1 dB.
.options reltol=1e-4

.control
set num_threads=1
set specwindow=none
save v(ifp) v(ifn) v(xrf.emfp)
save @m.xsm1.msky130_fd_pr__nfet_01v8[vds] @m.xsm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsm2.msky130_fd_pr__nfet_01v8[vds] @m.xsm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsq1.msky130_fd_pr__nfet_01v8[vds] @m.xsq1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsq2.msky130_fd_pr__nfet_01v8[vds] @m.xsq2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsq3.msky130_fd_pr__nfet_01v8[vds] @m.xsq3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsq4.msky130_fd_pr__nfet_01v8[vds] @m.xsq4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsl1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsl1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsl2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsl2.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* Check the bias at the operating point
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Record one 5 MHz period after 200 ns of settling
* Two periods moved each side by 0.2 dB or less at every corner, and 400 ns
* of settling by 0.05 dB or less.
tran 12.20703125p 399.987793n 200n 2.5p

* Take the least headroom over the record
let m1 = abs(@m.xsm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(@m.xsm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsm2.msky130_fd_pr__nfet_01v8[vdsat])
let q1 = abs(@m.xsq1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsq1.msky130_fd_pr__nfet_01v8[vdsat])
let q2 = abs(@m.xsq2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsq2.msky130_fd_pr__nfet_01v8[vdsat])
let q3 = abs(@m.xsq3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsq3.msky130_fd_pr__nfet_01v8[vdsat])
let q4 = abs(@m.xsq4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsq4.msky130_fd_pr__nfet_01v8[vdsat])
let l1 = abs(@m.xsl1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsl1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let l2 = abs(@m.xsl2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsl2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let main_mv = 1e3 * min(vecmin(m1), vecmin(m2))
let quad_mv = 1e3 * min(min(vecmin(q1), vecmin(q2)), min(vecmin(q3), vecmin(q4)))
let load_mv = 1e3 * min(vecmin(l1), vecmin(l2))
let headroom = min(min(main_mv, quad_mv), load_mv)
echo "headroom_main_mv = $&main_mv"
echo "headroom_quad_mv = $&quad_mv"
echo "headroom_load_mv = $&load_mv"
echo "headroom_min_mv = $&headroom"

* Take the IF lines by FFT
* 16384 points at a fixed step put the bins on multiples of 5 MHz: IM3 at
* 5 and 20 MHz (bins 1 and 4), fundamentals at 10 and 15 MHz (bins 2 and 3).
linearize v(ifp) v(ifn) v(xrf.emfp)
let vif = v(ifp) - v(ifn)
let vemf = v(xrf.emfp)
fft vif vemf
let im3_low = db(mag(vif[1]))
let fund_low = db(mag(vif[2]))
let fund_high = db(mag(vif[3]))
let im3_high = db(mag(vif[4]))
echo "im3_low_dbv = $&im3_low"
echo "fund_low_dbv = $&fund_low"
echo "fund_high_dbv = $&fund_high"
echo "im3_high_dbv = $&im3_high"

* Extrapolate each side and keep the lower
* The tone power is taken from the source's own 915 MHz line.
let emf_peak = mag(vemf[183])
let power_in = 10 * log10(emf_peak^2 / 200 / 1e-3)
let iip3_low = power_in + (fund_low - im3_low) / 2
let iip3_high = power_in + (fund_high - im3_high) / 2
let iip3 = min(iip3_low, iip3_high)
echo "power_in_dbm = $&power_in"
echo "iip3_low_dbm = $&iip3_low"
echo "iip3_high_dbm = $&iip3_high"
echo "iip3_dbm = $&iip3"
.endc
.end
