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

RESULTS_TABLE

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
