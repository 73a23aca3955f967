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

EN turns the chain off between listening windows, so that a PMIC can listen
for a few microseconds every millisecond. At EN's rise the bias restarts, the
IF and detector links are held at their bias while the LO starts, and READY
rises once the bias, the comparator's headroom and an on-chip wake-up delay
agree; WAKE is valid while READY is high. Tie EN high for the always-on mode.

```
 RFP/RFN --> rfin --> mixer_core --> IFP/IFN --> ifamp --> AP/AN --> envdet --> DET, DREF --> comparator --> WAKE
 LOP/LON --> loin --'  (gm + aux, quad,          3 AC-coupled      full-wave,        I_TH*R_TH threshold,
                        PMOS load + CMFB)         stages, links     RC to DET,        hysteresis, READY gate
                                                  held by HOLD_N    links held
 bias: beta multiplier with start-up, full-size replicas --> VGM, VAUX, VLOB, VOCM, VIFCM, VDCM, bias currents
 EN --> mode: BGOOD latch, headroom sense, wake-up delay --> RUN, OFF to the bias; HOLD_N, OFF, READY --> READY
```

## Results

The mixer core is drawn (`layout/aldwake_mixer_core.tcl`), and every row whose
testbench instantiates it simulates its extracted netlist, with the units of each
transistor merged (`make netlist`). The other blocks are schematics with
estimated wire loads. Every figure below, unless a footnote names another run,
is from `.ci/run` (`make test`) in a
clean clone of commit c761ec2 with an empty HOME (run ``ci-c761ec2``, 7259 s
on 8 cores), where `signoff run signoff/aldwake_core.toml` ended SIGNOFF PASS
and `signoff run signoff/aldwake.toml` SIGNOFF OPEN, with every planted fault
caught and only the row marked out of reach unmet. CI took longer than the 45
minutes it is allowed, which stays listed in `signoff/pending` (footnote 6).
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 105 C, low R and C). The datasheet
(`doc/datasheet.rst`) gives every row at each corner, with its curves.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| conversion gain | at least 8 dB | 10.30 dB | 10.96 dB | 8.67 dB | extracted core | met |
| IIP3 | at least 0 dBm | 16.29 dBm | 11.90 dBm | 15.72 dBm | extracted core | met |
| IIP3, stretch | at least 6 dBm | 16.29 dBm | 11.90 dBm | 15.72 dBm | extracted core | met |
| IIP3 over 15 mismatch samples | at least 0 dBm | 13.81 to 18.04 dBm | 10.07 to 13.11 dBm | | extracted core | met |
| IIP3 improvement by the auxiliary pair | at least 6 dB at tt, schematic | 6.05 dB extracted, 7.45 dB schematic (1) | | | both | met |
| the same over 15 mismatch samples | at least 6 dB | 3.80 to 8.01 dB (12 below) | | | extracted core | out of reach (3) |
| DSB noise figure estimate, stretch | at most 20 dB | 22.2 dB | 21.2 dB | 23.6 dB | extracted core (2) | missed |
| wake latency at -40 dBm | at most 0.5 us | 0.071 us | 0.083 us | 0.072 us | extracted core | met |
| WAKE peak in -60 dBm | at most 10% of VDD | 9e-7 % | 4e-8 % | 2e-7 % | extracted core | met |
| bit errors after the step, and in the 8-bit pattern | 0 | 0 | 0 | 0 | extracted core | met |
| composed threshold, mean and 3 sigma of 30 samples | -56 to -44 dBm | -52.6 to -48.9 dBm | -54.3 to -48.8 dBm | -48.8 to -46.5 dBm | extracted core | met |
| supply current | at most 2.8 mA at tt | 2.07 mA | | | extracted core | met |
| mixer headroom, least V_DS - V_DSAT | at least 50 mV | 117 mV | 71 mV | 98 mV | extracted core | met |
| model conversion gain less the transistors' | within 1 dB at tt | +0.02 dB | | | model and extracted core | met |
| test logic testbench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL in Icarus | met |
| test logic worst setup and hold slack, slow and fast corners | at least 0 ns | 75.99 ns, 0.21 ns | | | routed on sky130hd | met |
| test logic routing, antenna and DRC violations | 0 | 0 | | | routed on sky130hd | met |
| wake-up time, EN's rise to READY (4) | at most 5 us | 2.93 us | 3.83 us | 2.32 us | extracted core | met |
| READY after the links' release | at least 0.3 us | 0.53 us | 0.64 us | 0.43 us | extracted core | met |
| WAKE peak from EN's rise to READY | at most 10% of VDD | 2e-05 % | 4e-05 % | 2e-05 % | extracted core | met |
| WAKE after a -40 dBm burst starting at READY | at most 0.5 us | 0.068 us | 0.082 us | 0.076 us | extracted core | met |
| WAKE low after EN falls | at most 100 ns | 4.2 ns | 5.5 ns | 3.6 ns | extracted core | met |
| off current, EN low | at most 1 uA at tt, 5 uA at ff_hot | 8.1 nA | 0.17 nA | 2.26 uA | extracted core | met |
| average current, one window every 1 ms | at most 20 uA at tt | 15.4 uA | | | extracted core | met |
| DET - DREF at READY from an LO-start step, 30 samples | at most 0.2 of the trip | 0.080 | 0.061 | 0.094 | schematic blocks | met |
| first READY after a supply ramp with EN low, 30 samples (5) | at most 5 us | 3.07 us | 4.05 us | 2.45 us | extracted core | met |

(1) signoff holds the row on the extracted core, where it is met by 0.05 dB.
The schematic figure is from `signoff sim signoff/aldwake.toml iip3_aux
--corner tt --schematic` on commit 2703cf5 (run ``aux_sch_final``), whose 15
mismatch samples give 5.52 to 9.07 dB. The quad's source nodes carry about
21 fF of wiring each in the drawn core, which costs most of the difference.
(2) An estimate from .noise with the quad in each static state, with the
transfer taken at 915 MHz and the transconductor's flicker terms dropped.
(3) Three recorded attempts (`doc/attempts/`) show the row out of reach, so it
carries out_of_reach and stays listed in `signoff/pending` with its best
figure (4.55 to 8.10 dB on the cells before the duty-cycled mode). The bias
cell's new devices, and then the mode control's move into a block of its
own, moved every later mismatch draw, so the same seeds now give other
samples.
(4) The duty-cycled mode's rows are the project's own (`signoff/aldwake.toml`),
with every figure of the mode in the datasheet's section on duty-cycled
listening. `make enable-mismatch` on commit 920b4f7 (30 fixed-seed samples of
the whole chain at tt and at ss_cold, recorded in `doc/enable_mismatch_tt.rst`
and `doc/enable_mismatch_ss_cold.rst`) met every enable row on every sample
at both corners; the datasheet's section gives the ranges.
(5) In runs ``ci-5b4c5e7`` and ``ci-7d10afc`` one of the 180 runs of this
testbench missed (READY 6.06 us after EN on an ff_hot sample, and no READY on
an ss_cold sample, both on the 500 us ramp). The cause was numerical: the
testbench's 100 ns largest step on the 500 us ramp let the wake-up delay's
edge and the BGOOD latch move within one step, and Newton settled the latch
on its cleared side. The testbench now puts a time point every 20 ns through
the first EN window (commit 04b8be3), and all 180 runs meet the row (design
failures, "BGOOD falling in the first EN window").
(6) CI took 7259 s (121 min) in run ``ci-c761ec2`` (specification check 6178 s,
planted faults 1025 s), against the 45 minutes allowed on 8 cores and past
the 7200 s at which the CI run of commit a5ea5a1 had been stopped. The
planted detector-replica fault, which ran 90 samples one after another,
now aims at a row with nominal devices (three short runs); no full CI run
of that change has been made. The mode
control is now a block of its own, which the always-on block testbenches
tie to its always-on levels; what remains, and why no testbench is cut, is
in the design review's AS6. The item stays listed in `signoff/pending` as
`ci_time`.

The start-up, slow-ramp, loop-stability, common-mode step, supply-step,
strong-burst and mismatch rows are printed by the same run, and what it
leaves unmet is listed in `signoff/pending`. `doc/crossings.rst` holds one run
of the shortest block benches at the crossing corners.

## Use

You need the machine's EDA tools (ngspice, Magic, netgen, KLayout, Icarus
Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the
sky130A PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off command.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

To see the whole chain follow an 8-bit wake pattern at typical, with each bit's
decision and a plot in `build/typ_pattern.png`:

    make typ RF=-40dBm

To run the tests (unit tests of the measurement code, the drawn core, then
`signoff run` on every configuration in `signoff/`):

    make test

`make layout` draws the mixer core into `build/layout/` from
`layout/aldwake_mixer_core.tcl`. `make netlist` extracts it with Magic and
merges the units of each transistor into one multi-finger device in
`build/reduced/`, keeping every extracted capacitor, and both configurations
simulate that netlist. `make extract` then runs `signoff run
signoff/aldwake_core.toml` (DRC, LVS and the core's IIP3 row on the extracted
netlist). `make layout-plot` redraws `doc/aldwake_mixer_core_layout.png`.

`make corners` runs every bench at every corner with the mismatch samples.
`make crossings` runs the shortest block benches at the crossing corners
(`doc/crossings.rst` holds a recorded run). `make vaux-sweep` sweeps the
auxiliary gate bias (recorded in `doc/vaux_sweep.rst`), and `make wake-quiet`
runs the quiet whole chain over mismatch samples (recorded in
`doc/wake_quiet.rst`). `JOBS=N` sets the parallel runs of the last two.

`make enable-mismatch CORNER=tt` runs the EN window (EN rising under a -60
dBm carrier with the LO starting at EN, and a burst at READY) over 30
fixed-seed mismatch samples of the whole chain at one corner, and records
every sample in `doc/enable_mismatch_tt.rst`, misses included; pass `JOBS=N`,
as the default of 2 takes about two hours a corner, and run nothing else
beside it (design failures, "Mismatch runs cut off beside CI"). `make
listen-plot LISTEN_RUN=build/signoff/aldwake LISTEN_NAME=NAME` plots the
average current against the EN period from a sign-off run's charges into
`doc/listen_current.png`.

`make model CORNER=tt` fits the real-number model (`model/aldwake_model.sv`)
from block simulations at one corner, runs it in Icarus beside the
transistors, and leaves the fitted parameters in
`build/model/aldwake_model_tt.svh` and `.csv`. `make testmode` runs the test
logic's self-checking testbench around the model, its reset test and the
stock OpenROAD flow on sky130hd, and prints each case. `make iip3-sweep` and
`make temperature-sweep` record the datasheet's sweeps in `doc/`, and
`make threshold-plot` plots the threshold samples of a sign-off run.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the levels above (`aldwake_mixer`, `aldwake_top`); the bias (`aldwake_bias`) and its mode control (`aldwake_mode`) are two blocks |
| `model/` | the real-number model of the chain |
| `rtl/`, `flow/` | the test logic and its flow configuration on sky130hd |
| `layout/` | the Magic script that draws the mixer core |
| `benches/` | ngspice testbenches, one a figure group, the bench sources and the crossing corners; the model fit's decks and the test logic's testbenches |
| `scripts/` | the composed threshold, the noise estimate, the bias loop bench, the model fit, the test logic's runs, the extraction's reduction, the sweeps and the plots |
| `signoff/` | the sign-off configurations, the specification's limits and the open items |
| `doc/` | design review cases, design failures, recorded sweeps and the layout plot |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
