* aldwake bench sources

* RF source pair
* Two antiphase 50 ohm sources through 100 pF DC blocks. The EMF amplitude of
* each source follows the voltage on ENV, so sqrt(200 ohm * P) gives P per tone.
.subckt bench_rf_source RFP RFN ENV freq=915e6
Bp emfp 0 V = v(ENV) * sin(6.283185307179586 * {freq} * time)
Bn emfn 0 V = -v(ENV) * sin(6.283185307179586 * {freq} * time)
Rp emfp blockp 50
Rn emfn blockn 50
Cp blockp RFP 100p
Cn blockn RFN 100p
.ends bench_rf_source

* Two-tone RF source pair
.subckt bench_rf_two_tone RFP RFN emf=44.7m f1=915e6 f2=920e6
Vp emfp mid SIN(0 {emf} {f1})
Vp2 mid 0 SIN(0 {emf} {f2})
Vn emfn midn SIN(0 {-emf} {f1})
Vn2 midn 0 SIN(0 {-emf} {f2})
Rp emfp blockp 50
Rn emfn blockn 50
Cp blockp RFP 100p
Cn blockn RFN 100p
.ends bench_rf_two_tone

* LO source pair
* 905 MHz trapezoids of 0.6 V open-circuit amplitude with 100 ps edges.
* Each period starts halfway up its rising edge, so the operating point sees
* the LO at its average and the quad's gate links start charged. A source
* given a start time rests at 0 V until then.
.subckt bench_lo_source LOP LON freq=905e6 start=0
Vp emfp 0 PWL(0 0 50p 0.6 {0.5 / freq - 50p} 0.6 {0.5 / freq + 50p} -0.6 {1 / freq - 50p} -0.6 {1 / freq} 0) r=0 td={start}
Vn emfn 0 PWL(0 0 50p -0.6 {0.5 / freq - 50p} -0.6 {0.5 / freq + 50p} 0.6 {1 / freq - 50p} 0.6 {1 / freq} 0) r=0 td={start}
Rp emfp LOP 50
Rn emfn LON 50
.ends bench_lo_source
