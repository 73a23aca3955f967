aldwake datasheet
=================

aldwake is a 915 MHz wake-up receiver front end, delivered as a hard IP block
on SKY130 for an always-on PMIC. It holds a sensor node's rails off until an
on-off-keyed wake burst at 1 Mbit/s arrives, and raises WAKE while the burst
is above threshold. Its main figure is a two-tone input IP3 of 11.9 dBm or
more at every corner, so nearby transmitters do not false-trigger it through
intermodulation.

A double-balanced Gilbert mixer converts the burst to a 10 MHz IF against a
905 MHz LO. Its transconductor is a degenerated nfet_01v8 pair linearized by
modified derivative superposition: an auxiliary pair in weak inversion, with
its gates AC-coupled to the RF inputs and its sources on a tap a quarter of
the way up the degeneration resistor, cancels the main pair's third-order
transconductance. A replica sets the auxiliary gate bias. Current-source
loads held at VOCM by a common-mode loop set the mixer's output, and the
sense resistors set its differential gain. An IF amplifier of three
AC-coupled stages, a full-wave envelope detector and a continuous-time
comparator with hysteresis turn the envelope into WAKE. A beta-multiplier
bias with start-up feeds every block, and holds WAKE low through READY until
the bias and the comparator are up. EN turns the chain off between listening
windows: a PMIC can raise it for a few microseconds every millisecond and
read WAKE once READY is high. Test logic counts wake decisions over a fixed
window and shifts the count out serially.

::

   aldwake_top, the hard block:

   RFP/RFN --> rfin --> mixer_core --> IFP/IFN --> ifamp --> AP/AN --> envdet --> DET, DREF --> comparator --> WAKE
   LOP/LON --> loin --'  (gm + aux, quad,          3 AC-coupled      full-wave,        I_TH*R_TH threshold,
                          PMOS load + CMFB)         stages, links     RC to DET,        hysteresis, READY gate
                                                    held by HOLD_N    links held
   bias: beta multiplier with start-up, replicas --> VGM, VAUX, VLOB, VOCM, VIFCM, VDCM, bias currents
   EN --> mode: BGOOD latch, headroom sense, wake-up delay --> RUN, OFF to the bias; HOLD_N, OFF, READY --> READY

   aldwake_testmode, the test logic:

   aldwake_top's WAKE, READY --> aldwake_testmode --> TDO, TDO_VALID
   TCLK, TRST_N, TESTEN -------'

The mixer core (transconductor, auxiliary pair, quad and load) is drawn in
common-centroid rows from the PDK's device generators. Every other analog
block is a schematic with estimated wire loads.

Pins
----

==========  =========  ==============================================================
pin         direction  function
==========  =========  ==============================================================
RFP, RFN    input      RF input, 100 ohm differential termination on chip, DC at VGM
                       (about 0.8 V), so the source must be DC-blocked
LOP, LON    input      905 MHz LO, AC-coupled on chip through 1 pF to the quad gates
WAKE        output     CMOS, high while the burst envelope is above threshold, low
                       while READY is low, drives 1 pF
EN          input      CMOS, VDD domain: high runs the chain, low turns every current
                       off; tie it high for the always-on mode
READY       output     CMOS, high once the bias, the headroom check and the wake-up
                       delay agree after EN's rise; WAKE is valid while it is high
VDD, VSS    supply     1.62 to 1.98 V
TCLK        input      test logic clock, 10 MHz
TRST_N      input      test logic reset, asynchronous, active low
TESTEN      input      test enable
TDO         output     serial wake count, MSB first
TDO_VALID   output     high for the 8 bits of the count
==========  =========  ==============================================================

TCLK, TRST_N, TESTEN, TDO and TDO_VALID are pins of the test logic
(aldwake_testmode), a separate block routed on sky130hd that aldwake_top does
not contain. Connect its WAKE and READY inputs to aldwake_top's WAKE and READY.

Operating conditions
--------------------

===================  ==================================================================
condition            value
===================  ==================================================================
supply               1.62 to 1.98 V
temperature          -40 to 105 C
RF source            100 ohm differential, DC-blocked (the testbenches use 100 pF a
                     side), power given as available power per tone
LO drive             two antiphase 50 ohm sources of 0.6 V open-circuit amplitude at
                     905 MHz, 100 ps edges (about 0.32 V reaches the quad gates)
WAKE load            1 pF
test clock           10 MHz
===================  ==================================================================

A dBm figure is the power available from the 100 ohm source, per tone, so
each 50 ohm half of the source has an EMF amplitude of sqrt(200 ohm * P)
(4.47 mV at -40 dBm).

Electrical characteristics
--------------------------

The figures are from ``make test`` in a clean clone of commit c761ec2 (run
``ci-c761ec2``), unless a row names another run. A figure marked extracted
comes from a testbench that holds the drawn core as extracted (capacitance
only, with the other blocks as schematics), schematic from one that holds no
core, and model from the real-number model. Rows that the specification
holds at typical only show the other corners where the testbench prints them.

.. list-table::
   :header-rows: 1
   :widths: 22 26 12 10 10 10 10

   * - Parameter
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Conversion gain
     - -40 dBm at 915 MHz, LO at 905 MHz, 10 MHz IF, loaded by the IF
       amplifier
     - at least 8 dB
     - 10.30 dB
     - 10.96 dB
     - 8.67 dB
     - extracted
   * - IIP3
     - two tones of -20 dBm at 915 and 920 MHz, IM3 at 5 and 20 MHz, lower
       side
     - at least 0 dBm (6 dBm stretch)
     - 16.29 dBm
     - 11.90 dBm
     - 15.72 dBm
     - extracted
   * - IIP3 over 15 mismatch samples
     - as above, fixed seeds
     - at least 0 dBm
     - 13.81 to 18.04 dBm
     - 10.07 to 13.11 dBm
     - not run
     - extracted
   * - IIP3 improvement by the auxiliary pair
     - against the auxiliary gates held at VSS
     - at least 6 dB at tt
     - 6.05 dB (7.45 dB on the schematic, run ``aux_sch_final`` on 2703cf5)
     - not run
     - not run
     - extracted
   * - The same over 15 mismatch samples
     - fixed seeds
     - at least 6 dB
     - 3.80 to 8.01 dB, 12 samples below 6 dB (unmet, out of reach; best
       4.55 to 8.10 dB on the cells before the duty-cycled mode)
     - not run
     - not run
     - extracted
   * - DSB noise figure, estimate
     - .noise with the quad held in each static state, transfer at 915 MHz
     - at most 20 dB (stretch)
     - 22.2 dB
     - 21.2 dB
     - 23.6 dB
     - extracted
   * - Mixer headroom
     - least V_DS - V_DSAT of main, quad and load devices over the two-tone
       record
     - at least 50 mV
     - 117 mV
     - 71 mV
     - 98 mV
     - extracted
   * - Load common-mode loop phase margin
     - two-injection loop gain, IF amplifier as load
     - at least 60 deg
     - 83.4 deg
     - 83.8 deg
     - 84.0 deg
     - extracted
   * - IF amplifier gain
     - 10 MHz, driven like the mixer output, loaded by the detector
     - at least 29 dB
     - 32.66 dB
     - 30.19 dB
     - 34.25 dB
     - schematic
   * - Wake latency
     - step from -60 to -40 dBm to WAKE at VDD/2, whole chain
     - at most 0.5 us
     - 0.071 us
     - 0.083 us
     - 0.072 us
     - extracted
   * - WAKE in a -60 dBm carrier
     - peak through 0.6 us, whole chain
     - at most 10% of VDD
     - 8.5e-7 %
     - 3.9e-8 %
     - 2.2e-7 %
     - extracted
   * - Bit errors
     - 1 Mbit/s burst at -40 dBm after the step (every corner), 8-bit
       pattern (tt)
     - 0
     - 0 and 0
     - 0
     - 0
     - extracted
   * - Bit errors in a strong burst
     - isolated ones at -10 dBm, release after the last burst
     - 0
     - 0 (0.43 us)
     - 0 (0.49 us)
     - 0 (0.34 us)
     - extracted
   * - Wake threshold, untrimmed
     - composed from block testbenches, mean and 3 sigma of 30 fixed-seed
       samples
     - -56 to -44 dBm
     - -50.70 (-52.55 to -48.85) dBm
     - -51.51 (-54.27 to -48.76) dBm
     - -47.65 (-48.83 to -46.47) dBm
     - extracted
   * - Threshold margin with no RF
     - comparator trip less DET - DREF through the mismatched IF amplifier,
       least of 30 samples
     - at least 0 mV
     - 13.9 mV
     - 9.6 mV
     - 20.5 mV
     - extracted
   * - Bias settling
     - every bias output within 1%, counted from the end of a 10 us supply
       ramp
     - at most 20 us
     - 6.90 us
     - 17.49 us
     - 2.64 us
     - schematic
   * - WAKE during start-up
     - peak through a 10 us and a 500 us supply ramp, 30 samples each
     - at most 10% of VDD
     - 0.070 %
     - 0.097 %
     - 0.048 %
     - schematic
   * - Supply at which BGOOD rises
     - 500 us ramp, 30 samples
     - at most 1.52 V
     - 1.18 V
     - 1.17 V
     - 1.41 V
     - schematic
   * - Supply step
     - DET excursion against the trip, VDD stepped by 0.1 V in 100 ns and
       back under a -60 dBm carrier, whole chain
     - at most 0.5
     - 0.14
     - 0.19
     - 0.10
     - extracted
   * - Supply current
     - whole chain, bench LO drive excluded
     - at most 2.8 mA at tt
     - 2.07 mA
     - 1.69 mA
     - 2.73 mA
     - extracted
   * - Model conversion gain against the transistors
     - model fitted from block simulations at the same corner
     - within 1 dB at tt
     - +0.02 dB
     - not run
     - not run
     - model
   * - Test logic slack
     - routed on sky130hd, worst of the slow and fast corners, 5% derate,
       100 ns period
     - at least 0 ns
     - setup 75.99 ns, hold 0.21 ns
     -
     -
     - routed
   * - Test logic violations
     - routing DRC, antenna and the PDK's DRC of the routed block
     - 0
     - 0
     -
     -
     - routed

The noise figure is an estimate from .noise with the quad held in each
static state, because ngspice has no periodic noise analysis. The stretch
row is missed at every corner.

Duty-cycled listening
---------------------

Raise EN to listen and lower it to turn the chain off. While EN is low the
beta multiplier with its start-up path, the falling-current branch, every
replica and every mirrored sink are off, the dividers are cut, and the bias
voltages on large capacitors (VGM with its 10 pF, VAUX) rest on them. At EN's
rise the bias restarts from zero current, the IF amplifier's and detector's
links are held at their bias by pfet switches against stiff references
switched on only for the hold, and an on-chip delay runs: a current mixed
from I_REF and the falling current, as the main pair's is, charges a MIM
capacitor. Once BGOOD, the comparator's headroom check and the delay agree,
the links are released, and READY rises at least 0.3 us later. WAKE is held
low while READY is low, so read WAKE only while READY is high. EN low takes
WAKE and READY low at once.

BGOOD is a power-on flag. The bias runs while EN is high or BGOOD is low, so
BGOOD rises after the supply ramp whatever EN does, and is then latched;
EN never clears it. A PMIC may hold EN low through the supply ramp and open
its first window at any time after BGOOD has risen (about 10 us of running
bias after the ramp). The LO and RF may start at EN's rise: the hold keeps
the LO-start step out of the detector.

The figures are from run ``ci-8053523``, the nominal chain with the core
extracted, unless the row says otherwise. EN rises after BGOOD under a -60
dBm carrier with the LO starting at EN, a -40 dBm burst starts at READY,
and EN falls during the burst.

.. list-table::
   :header-rows: 1
   :widths: 24 26 12 10 10 10

   * - Parameter
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Wake-up time T_WU, EN's rise to READY
     - EN after BGOOD, 0.5 us off before
     - at most 5 us
     - 2.92 us
     - 3.81 us
     - 2.31 us
   * - Same, after 1 ms with EN low
     - off-current testbench
     - at most 5 us
     - 2.91 us
     - 3.82 us
     - 2.33 us
   * - First READY after the supply ramp with EN low
     - 10 and 500 us ramps, EN rising 40 us after the ramp, 30 mismatch
       samples, largest (run ``ci-c761ec2``)
     - at most 5 us
     - 3.07 us
     - 4.05 us
     - 2.45 us
   * - Links released to READY
     - whole chain
     - at least 0.3 us
     - 0.53 us
     - 0.64 us
     - 0.43 us
   * - Bias at READY against its settled value
     - worst of VGM, VAUX, VLOB, VOCM, VIFCM, VDCM and I_REF
     - at most 1%
     - 0.12%
     - 0.05%
     - 0.26%
   * - DET - DREF at READY over the trip
     - -60 dBm carrier
     - at most 0.3
     - 0.123
     - 0.138
     - 0.060
   * - WAKE from EN's rise to READY
     - peak
     - at most 10% of VDD
     - 2.6e-05%
     - 5.5e-05%
     - 2.1e-05%
   * - READY to WAKE
     - -40 dBm burst starting at READY
     - at most 0.5 us
     - 0.076 us
     - 0.088 us
     - 0.076 us
   * - EN's fall to WAKE low
     - during the burst, WAKE through VDD/2
     - at most 100 ns
     - 4.2 ns
     - 5.5 ns
     - 3.6 ns
   * - WAKE after EN's fall
     - peak from 10 ns after its fall to 1 us after EN fell
     - at most 10% of VDD
     - 4.3e-07%
     - 6.7e-08%
     - 1.7e-06%
   * - I_REF 1 us after EN's fall
     - mean from 0.9 to 1 us
     - at most 100 nA
     - 3.9e-08 nA
     - 5.5e-11 nA
     - 2e-05 nA
   * - Supply current 1 us after EN's fall
     - mean from 0.9 to 1 us
     -
     - 5.66 uA
     - 4.75 uA
     - 9.36 uA
   * - Off current
     - EN low, the last 100 us of 1 ms, from a transient
     - at most 1 uA at tt, 5 uA at ff_hot
     - 0.0081 uA
     - 0.000173 uA
     - 2.26 uA
   * - Charge of one window
     - EN's rise to READY + 2 us (4.92, 5.81 and 4.31 us), and the
       first 1 us after EN's fall
     -
     - 9743 pC
     - 8668 pC
     - 11490 pC
   * - Average current, 1 ms period
     - one window a period, the rest at the current 1 us after EN's fall,
       an upper bound
     - at most 20 uA at tt
     - 15.4 uA
     - 13.4 uA
     - 20.8 uA
   * - DET - DREF at READY over the trip, block testbench
     - IF amplifier, detector and comparator, a 100 mV step and a 10 MHz
       tone at the level of a -56 dBm carrier at EN's rise, four phases of
       the release, 30 mismatch samples, worst (run ``ci-c761ec2``)
     - at most 0.2
     - 0.080
     - 0.061
     - 0.094
   * - Links released to READY, block testbench
     - the same samples, least (run ``ci-c761ec2``)
     - at least 0.3 us
     - 0.500 us
     - 0.599 us
     - 0.415 us

The average current is an upper bound: the window is counted to READY plus
2 us, as a PMIC that reads WAKE for 2 us would leave it, and the rest of the
period at the off current. Over 30 fixed-seed mismatch samples of the whole
chain (``make enable-mismatch``, recorded in ``doc/enable_mismatch_tt.rst``
and ``doc/enable_mismatch_ss_cold.rst``, commit 920b4f7, run alone on the machine), every sample met every enable row at both corners: at tt wake-up 2.68 to 3.13 us, WAKE before READY at most 2.9e-05 % of VDD, DET - DREF at READY -0.013 to 0.228 of the trip, WAKE 0.064 to 0.086 us after READY, READY 0.511 to 0.543 us after the release and an average current of 14.7 to 16.0 uA; at ss_cold wake-up 3.45 to 4.12 us, WAKE before READY at most 6.6e-05 % of VDD, DET - DREF at READY -0.045 to 0.238 of the trip, WAKE 0.072 to 0.108 us after READY and READY 0.616 to 0.661 us after the release. At tt the nominal deck and samples 7, 10, 18, 19, 21 and 25 solved their operating point only through ngspice's transient fallback, and each landed on the settled power-on state (READY rose and every row was met). The earlier run on commit 8053523 lost sample 1 at ss_cold to an operating point that fell back to the transient with BGOOD low (design failures, "No operating point with the latch at ss_cold, again", mended in the testbench) and samples 24 to 30 at both corners to signoff sim's time-out beside a CI run (design failures, "Mismatch runs cut off beside CI").

.. image:: listen_current.png

The average current against the EN period, from 100 us to 100 ms, with one
window a period, computed by ``scripts/listen_current.py`` (``make
listen-plot``) from the window, tail and off charges of run ``ci-8053523``.
The plot takes the rest of each period at the settled off current of the
off-current testbench, so at a 1 ms period it reads 9.81, 8.72 and 14.03 uA
at tt, ss_cold and ff_hot, below the table's row, which takes the rest at
the current 1 us after EN fell, where the chain has not yet reached its
off current.

Off-current budget
~~~~~~~~~~~~~~~~~~

Every path left on while EN is low is leakage of an off device. The table
splits the off current by path, from scratch operating points of the whole
chain with EN low, each block on its own supply source, at tt and at ff_hot
(the cells of commit 8bee9b6, not kept). An operating point finds
the held nodes where leakage alone would leave them, so its total differs a
little from the off-current testbench's transient.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Path
     - tt
     - ff_hot
   * - top switches of the VOCM, VIFCM and VDCM dividers (XSO, XSI, XSD), off pfets into the divider strings
     - 1.36 nA
     - 720 nA
   * - inverters of BSET, DONE, RUN_D and CLEAR in the mode control
     - 1.28 nA
     - 464 nA
   * - hold inverters of the IF amplifier and the detector (XHI)
     - 0.85 nA
     - 395 nA
   * - EN gate of RUN (XRN)
     - 0.64 nA
     - 232 nA
   * - BGOOD latch (XLB)
     - 0.43 nA
     - 196 nA
   * - VLOB pull-down against the quad-bias mirror (XOLB, XPQF)
     - 0.15 nA
     - 93 nA
   * - start-up pull-up XMS1, cut by XSS1, into XSS2
     - 0.09 nA
     - 30 nA
   * - the rest (mixer core, comparator, detector, other bias devices)
     - 0.44 nA
     - 130 nA
   * - total, operating point
     - 5.2 nA
     - 2259 nA
   * - off-current testbench, transient (run ``ci-8053523``)
     - 8.1 nA
     - 2261 nA

Typical characteristics
-----------------------

IIP3 against tone power
~~~~~~~~~~~~~~~~~~~~~~~

.. image:: iip3_sweep.png

The specification reads IIP3 with two tones of -20 dBm at 915 and 920 MHz,
extrapolated from the IM3 products at 5 and 20 MHz. Because the auxiliary
pair nulls the third-order term, an extrapolated IIP3 depends on the tone
power, so you should compare figures only at the same power. On the drawn
core the IM3 lines grow 3.44, 3.50 and 3.15 dB per dB at -20 dBm at tt,
ss_cold and ff_hot, and the extrapolation at -30 dBm gives 16.70, 12.32 and
15.75 dBm, within 0.42 dB of the figure at -20 dBm. Above -20 dBm the slope
rises past 3 as the mixer runs out of headroom, and at -10 dBm the figure
falls to 9.09, 5.90 and 13.16 dBm. Below -30 dBm the IM3 products lie more
than 90 dB under the tones, at the edge of transient accuracy (a tenfold
tighter reltol moved the IIP3 at -35 dBm by 0.75 dB). The first cut of the
mixer, before the core was drawn, had shown a slope near 1.1 around -20 dBm
and about 12 dBm at -30 dBm at tt. That is not seen on the current design.
The full table is in ``doc/iip3_sweep.rst``, which names the recorded run
of ``make iip3-sweep`` (33 runs on the cells of ec7391a).

Conversion gain and IIP3 against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: temperature_sweep.png

At the typical process and 1.8 V the conversion gain moves by 0.17 dB from
-40 to 105 C. The IIP3 peaks near -10 C (17.11 dBm) and is least at 105 C
(11.54 dBm), below its figure at every corner of the specification (11.93
dBm at ss_cold). Note that the corners pair heat with fast devices and a
high supply, and the typical process at 105 C is not among them. The table
is in ``doc/temperature_sweep.rst``, which names the recorded run of ``make
temperature-sweep`` on the cells of ec7391a.

Wake threshold over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: threshold_distribution.png

The untrimmed threshold is composed for each of 30 fixed-seed mismatch
samples from the mixer gain, the detector transfer through the mismatched IF
amplifier and the comparator trip, each with its own offsets. The mean and
3 sigma of the samples lie inside the specification's window of -56 to -44
dBm at every corner, closest at ss_cold (1.67 dB inside the low edge). The
composition interpolates the detector transfer on log-log scales, where its
power law is straight, and run ``ci-8053523`` gives nominal thresholds of
-50.60, -51.37 and -47.56 dBm at tt, ss_cold and ff_hot, about 0.1 dB above
the linear interpolation's. The plot shows the samples of run
``ci-8053523`` (``make threshold-plot``).

Wake pattern
~~~~~~~~~~~~

.. image:: typ_pattern.png

The whole chain, every block as transistors and the core extracted, follows
the pattern 10110010 at 1 Mbit/s and -40 dBm against a -60 dBm residual
carrier at typical, with no bit error. Each bit is decided 0.8 us into it.
The plot is from ``make typ RF=-40dBm`` in a clean clone of commit 8053523
(run ``typ-8053523``, copied here as ``make typ-doc`` does), and the same
testbench gives no bit error in run ``ci-8053523``.

Layout
~~~~~~

.. image:: aldwake_mixer_core_layout.png

The mixer core as drawn by ``layout/aldwake_mixer_core.tcl``, 9881 um2 in
area. In run ``ci-8053523`` its own configuration (``signoff/aldwake_core.toml``)
ended SIGNOFF PASS, with zero DRC errors, an LVS match, and the core's IIP3
on the extracted netlist at the three corners.

Test mode
---------

While TESTEN is high, the test logic counts the assertions of WAKE over a
window of 1024 TCLK cycles (102.4 us) and then shifts the count out on TDO.
WAKE passes a two-flop synchroniser in the TCLK domain, and an assertion is a
rising edge of the synchronised WAKE. The counter has 8 bits and saturates at
255. A WAKE that is already high when the window opens is not counted until
it has fallen and risen again. The window opens at the first TCLK rise at
which TESTEN and the synchronised READY are both seen high, and TESTEN must
have been seen low at an earlier rise. READY passes its own two-flop
synchroniser. READY falling during the window clears it as TESTEN does, but
without a frame, and the window opens again from zero once READY is back
high with TESTEN still high; a shift that has started completes, because
its count is whole. After the 8 bits the logic waits, with TDO and TDO_VALID low, until
TESTEN falls and rises again. TESTEN low clears the window or the shift at
the next TCLK rise, and TRST_N low clears everything at once. The release of
TRST_N passes its own two-flop synchroniser.

To measure the chain, play bursts of isolated ones at 1 Mbit/s (10 TCLK
cycles a bit), so each dropped bit removes exactly one count. A window holds
up to 51 isolated ones. A dropped bit at the end of a run of ones leaves the
count unchanged, and a dropped bit inside a run splits the run and adds one,
so patterns with runs of ones cannot measure dropped bits.

===========================================  ========================================================
parameter                                    value
===========================================  ========================================================
TCLK period                                  100 ns (10 MHz)
window                                       1024 TCLK cycles (102.4 us)
TESTEN rise to the window's opening          the first TCLK rise at which TESTEN and the
                                             synchronised READY are seen high
READY low                                    clears the window at the next rise after two
                                             synchroniser stages; the window reopens with READY
WAKE to the count                            two TCLK cycles, through the synchroniser
window's end to the first TDO bit            0 cycles, TDO_VALID and the MSB change at the rise that
                                             closes the window, 1024 rises after the opening
TDO framing                                  TDO_VALID high for exactly 8 cycles, MSB first, TDO low
                                             outside the frame
TESTEN low                                   clears the window or the shift at the next TCLK rise
TRST_N low                                   clears at once, release takes effect after two TCLK rises
TCLK rise to TDO and TDO_VALID               0.75 to 2.91 ns, routed, with the derate
TESTEN timing                                constrained to change 20 ns after a TCLK rise
===========================================  ========================================================

The logic is synthesisable SystemVerilog (``rtl/aldwake_testmode.sv``) and is
placed and routed by the stock OpenROAD flow on sky130hd (``make
testmode``). In run ``ci-8053523`` the routed block has a worst setup slack of
75.99 ns and a worst hold slack of 0.21 ns over the slow (ss, -40 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) libraries with a 5% derate, and no routing,
antenna or DRC violation. The clock-to-output times in the table come from
one ``report_checks`` run by hand on the block of run ``ci-ec7391a``, before
the READY input, not from CI, and were not run again. The
self-checking testbench (``benches/testmode/testmode_tb.sv``) drives the
logic with the model as the chain and checks the exact count for a clean
pattern and one with dropped bits, a WAKE high at the opening, TESTEN
falling mid-window and mid-shift, TRST_N mid-window, saturation at 255,
READY low when TESTEN rises, READY falling mid-window and mid-shift, and a
burst while READY is low.

Using the model
---------------

``model/aldwake_model.sv`` is a SystemVerilog real-number model of the whole
chain for Icarus (``iverilog -g2012``). Its inputs are a step clock (1 ns by
default), the RF envelope (``burst``), the available power per tone
(``power_dbm``) and EN (``enable``), and its outputs are WAKE and READY
(``ready``). READY rises WAKEUP_NS after EN and falls with it, and WAKE is
held low while READY is low. It also brings out the source EMF
amplitude, the mixer output and IF amplifier output amplitudes and DET -
DREF as reals. Each line reads as its equation: the conversion gain
(2/pi)*G_m*R_L with the quad's switching factor, the third-order term from
IIP3, the IF gain at 10 MHz from its mid-band gain and band edges with a
soft limit, the detector's square law filtered by its RC after a short dead
time, and the comparator's threshold and hysteresis behind its delay.

``make model CORNER=tt`` fits every parameter from block simulations at one
corner, with the core extracted, runs the model in Icarus, and writes the
parameters as an instance override list to
``build/model/aldwake_model_tt.svh`` (with a table in ``.csv``). Include that
file in the parameter list of an instance, as ``benches/model/model_tb.sv``
does. The defaults in the model are the fit at tt.

======================  ===========================================================  ===========  ==============================
parameter               meaning                                                      tt fit       block simulation
======================  ===========================================================  ===========  ==============================
GM_S                    G_m of the main and auxiliary pairs at 915 MHz per volt of   2.011 mS     ``model/transconductor.sp``
                        source EMF, quad held at the LO plateau, outputs shorted
LOAD_OHM                R_L, half the differential load at 10 MHz with the IF        2578 ohm     ``model/load.sp``
                        amplifier attached and the LO running
SWITCH_FACTOR           IF current from a 915 MHz test current at the quad's         0.993        ``model/switching.sp``
                        sources, against 2/pi of its static share
IIP3_DBM                odd fit of a DC sweep of the transconductor, extrapolated    12.63 dBm    ``model/transfer_dc.sp``
                        at -20 dBm tones
THIRD_ORDER_SIGN        +1 where the gain expands with level                         +1           ``model/transfer_dc.sp``
IF_GAIN_DB              mid-band gain that gives the measured gain at 10 MHz         32.84 dB     ``model/ifamp.sp``
IF_LOW_HZ, IF_HIGH_HZ   -3 dB band edges                                             0.258 MHz,   ``model/ifamp.sp``
                                                                                     51.6 MHz
IF_SWING_V              soft limit of the output amplitude                           1.021 V      ``model/ifamp.sp``
IF_DELAY_NS             group delay of the mixer load and IF amplifier at 10 MHz     7.73 ns      ``model/load.sp``,
                                                                                                  ``model/ifamp.sp``
DETECTOR_GAIN_PER_V     DET - DREF per square volt of AP - AN, matched at the trip   0.512 /V     ``model/detector.sp``
DETECTOR_REST_V         DET - DREF with no tone                                      -0.09 mV     ``model/detector.sp``
DETECTOR_TAU_NS         time constant of the step response                           56.3 ns      ``model/detector.sp``
DETECTOR_DELAY_NS       dead time of the step response                               8.95 ns      ``model/detector.sp``
TRIP_V, HYSTERESIS_V    rising trip and hysteresis of DET - DREF                     17.65 mV,    ``comparator.sp``
                                                                                     4.78 mV
COMPARATOR_DELAY_NS     WAKE delay behind the model's own detector crossing on a     45.8 ns      ``model/detector.sp``
                        -40 dBm step of the detector and comparator
WAKEUP_NS               EN's rise to READY on the bias and mode control alone,       2897 ns      ``model/wakeup.sp``
                        after 2 us with EN low
======================  ===========================================================  ===========  ==============================

The same bench compares the model with transistor simulations at the same
corner. The fit and the comparison are from the model bench of run
``ci-8053523``. Only the conversion gain is held to a limit (within 1 dB at tt).

=====================  ===========  ===========  ===========  ==============================================
figure at tt           model        transistors  difference   transistor testbench
=====================  ===========  ===========  ===========  ==============================================
conversion gain        10.31 dB     10.30 dB     +0.02 dB     ``conv_gain.sp``
IIP3 at -20 dBm        12.63 dBm    16.29 dBm    -3.66 dB     ``iip3.sp``
wake threshold         -50.48 dBm   -50.60 dBm   +0.12 dB     threshold composition, nominal sample
wake latency           0.0710 us    0.0712 us    -0.0002 us   ``model/latency.sp`` (the wake stimulus, 0.9 us)
wake-up time T_WU      2.90 us      2.92 us      -0.02 us     ``enable.sp`` (whole chain, LO starting at EN)
=====================  ===========  ===========  ===========  ==============================================

The model's IIP3 is that of the transconductor alone, fitted from a DC sweep
of the main and auxiliary pairs. On the whole mixer the output side's own
third-order term partly cancels the transconductor's, so the model reads
about 3.7 dB low. Use the transistor figures above for linearity, and the
model for gain, threshold and timing.
