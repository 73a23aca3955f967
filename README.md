# aldwake

aldwake is a 915 MHz wake-up receiver front end, a hard IP block on SKY130 for
an always-on PMIC. It holds a sensor node's rails off until an on-off-keyed wake
burst at 1 Mbit/s arrives, and raises WAKE while the burst is above threshold.
A double-balanced Gilbert mixer converts the burst to a 10 MHz IF against a
905 MHz LO. Its transconductor is a degenerated nfet_01v8 pair linearized by
modified derivative superposition: an auxiliary pair in weak inversion, with its
gates on the RF inputs and its sources on a tap of the degeneration resistor,
cancels the main pair's third-order transconductance. An AC-coupled IF
amplifier, a full-wave envelope detector and a comparator with hysteresis turn
the envelope into WAKE. It works from 1.62 to 1.98 V and from -40 to 105 C.

```
 RFP/RFN --> rfin --> mixer_core --> IFP/IFN --> ifamp --> AP/AN --> envdet --> DET, DREF --> comparator --> WAKE
 LOP/LON --> loin --'  (gm + aux, quad,          2 AC-coupled      full-wave,        I_TH*R_TH threshold,
                        PMOS load + CMFB)         stages            RC to DET         hysteresis, BGOOD gate
 bias: beta multiplier with start-up, full-size replicas --> VGM, VAUX, VLOB, VOCM, VIFCM, VDCM, BGOOD, bias currents
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated
with estimated wire loads, from `make test` in a clean clone of commit
90af810, whose `signoff run signoff/aldwake.toml` ended SIGNOFF OPEN. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V,
105 C, low R and C). The specification asks for most rows on the extracted
core, which does not exist yet.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| conversion gain | at least 8 dB | 9.95 dB | 10.63 dB | 8.30 dB | met |
| IIP3 | at least 0 dBm | 19.9 dBm | 13.0 dBm | 18.7 dBm | met |
| IIP3, stretch | at least 6 dBm | 19.9 dBm | 13.0 dBm | 18.7 dBm | met |
| IIP3 improvement by the auxiliary pair | at least 6 dB at tt | 8.9 dB | | | met |
| IIP3 over 15 mismatch samples | at least 0 dBm | 15.9 to 25.0 dBm | 11.4 to 14.6 dBm | | met |
| DSB noise figure estimate, stretch | at most 20 dB | 31.4 dB | 30.1 dB | 32.9 dB | missed |
| WAKE peak in -60 dBm | at most 10% of VDD | 0.00001% | 0.00000% | 0.006% | met |
| wake latency at -40 dBm | at most 0.5 us | 0.132 us | 0.165 us | 0.130 us | met |
| bit errors after the step | 0 | 0 | 0 | 0 | met |
| bit errors in the 8-bit pattern | 0 at tt | 0 | | | met |
| composed threshold, mean and 3 sigma of 30 samples | -56 to -44 dBm | -53.0 to -47.4 dBm | -54.9 to -46.5 dBm | -49.1 to -45.6 dBm | met |
| bias settling after a 10 us ramp | at most 20 us | 0.38 us | 2.42 us | 0.41 us | met |
| supply current | at most 2.8 mA at tt | 2.06 mA | | | met |
| CMFB loop phase margin | at least 60 deg | 79.1 deg | 79.5 deg | 79.7 deg | met |
| model gain agreement | within 1 dB at tt | | | | not built |
| test logic bench, reset, slack, violations | | | | | not built |

The project's own rows, from the same run, hold the review cases:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comparator tail V_DS - V_DSAT | at least 50 mV | 544 mV | 407 mV | 653 mV |
| comparator trip less I_TH*R_TH | within 1 mV at tt | 0.72 mV | | |
| least mixer V_DS - V_DSAT over the two-tone run | at least 50 mV | 77.6 mV | 88.7 mV | 52.8 mV |
| auxiliary V_GS less its replica's | within 2 mV | -0.08 mV | -0.005 mV | -0.38 mV |
| trip less no-RF DET - DREF, least of 30 samples | at least 0 mV | 11.9 mV | 7.7 mV | 18.3 mV |
| WAKE peak through the supply ramp, no RF | at most 10% of VDD | 0.07% | 0.09% | 0.57% |
| I_REF in every transistor bench | at least 4 uA | 20.4 uA | 13.3 uA | 32.2 uA |
| IF amplifier gain at 10 MHz | at least 29 dB | 32.6 dB | 29.9 dB | 34.2 dB |
| bench source power into 100 ohm, less -40 dBm | within 0.1 dB at tt | -0.004 dB | | |

## Use

You need the machine's EDA tools (ngspice, the sky130A PDK under `$PDK_ROOT`)
and `signoff`, the project's sign-off command. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

To see the whole chain follow an 8-bit wake pattern at typical, with each bit's
decision and a plot in `build/typ_pattern.png`:

    make typ RF=-40dBm

To run the tests (unit tests of the measurement code, then `signoff run` on
every configuration in `signoff/`):

    make test

`make corners` runs every bench at every corner with the mismatch samples.
`make layout extract`, `make model` and `make testmode` stop with a message,
because those parts are not built yet.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the levels above (`aldwake_mixer`, `aldwake_top`) |
| `benches/` | ngspice testbenches, one a figure group, and the bench sources |
| `scripts/` | the composed threshold and the pattern plot |
| `signoff/` | the sign-off configuration, the specification's limits and the open items |
| `doc/` | design review cases and design failures |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
