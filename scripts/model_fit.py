#!/usr/bin/env python3
# Real-number model fit
import math
import os
import resource
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import threshold
from spice_deck import SimulationError, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIT_BENCHES = BENCHES / "model"
MODEL = ROOT / "model" / "aldwake_model.sv"
TESTBENCH = FIT_BENCHES / "model_tb.sv"
CELLS = ROOT / "cells"
LEAF_CELLS = ("aldwake_bias", "aldwake_mode", "aldwake_rfin", "aldwake_loin", "aldwake_mixer_core",
              "aldwake_ifamp", "aldwake_envdet", "aldwake_comparator")
IF_HZ = 10e6
QUIET_DBM = -60.0
BURST_DBM = -40.0
TONE_DBM = -20.0
PARAMETERS = "model_parameters.svh"
TABLE = "model_parameters.csv"

# Block simulation behind each parameter
SOURCES = {
    "GM_S": "model/transconductor.sp",
    "LOAD_OHM": "model/load.sp",
    "SWITCH_FACTOR": "model/switching.sp and model/transconductor.sp",
    "IIP3_DBM": "model/transfer_dc.sp",
    "THIRD_ORDER_SIGN": "model/transfer_dc.sp",
    "IF_GAIN_DB": "model/ifamp.sp",
    "IF_LOW_HZ": "model/ifamp.sp",
    "IF_HIGH_HZ": "model/ifamp.sp",
    "IF_SWING_V": "model/ifamp.sp",
    "IF_DELAY_NS": "model/load.sp and model/ifamp.sp",
    "DETECTOR_GAIN_PER_V": "model/detector.sp",
    "DETECTOR_REST_V": "model/detector.sp",
    "DETECTOR_TAU_NS": "model/detector.sp",
    "DETECTOR_DELAY_NS": "model/detector.sp",
    "TRIP_V": "comparator.sp",
    "HYSTERESIS_V": "comparator.sp",
    "COMPARATOR_DELAY_NS": "model/detector.sp",
    "WAKEUP_NS": "model/wakeup.sp",
}

FitError = SimulationError


# Simulator tables

def read_table(text, scale, names, complex_values=False):
    """Scale and named columns of a wrdata table written with its vector names.

    A complex vector takes two columns, real and imaginary, under one name.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise FitError("the table has no data rows")
    header = lines[0].split()
    width = 2 if complex_values else 1
    expected = [scale] + [name for name in names for _ in range(width)]
    if header != expected:
        raise FitError(f"table columns {header} are not {expected}")
    scale_values = []
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise FitError(f"table line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"table line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"table line {number} is not finite: {line.strip()!r}")
        scale_values.append(values[0])
        for index, name in enumerate(names):
            if complex_values:
                columns[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
            else:
                columns[name].append(values[1 + index])
    return scale_values, columns


def read_table_file(path, scale, names, complex_values=False):
    if not path.is_file():
        raise FitError(f"the simulator wrote no {path.name}")
    try:
        return read_table(path.read_text(), scale, names, complex_values)
    except FitError as error:
        raise FitError(f"{path.name}: {error}") from None


# Measurements

def fourier_phasor(times, values, hz):
    """Line at hz as a phasor against sin(2 pi hz t), over whole periods at a fixed step."""
    count = len(times)
    if count < 16 or len(values) != count:
        raise FitError(f"a Fourier line needs at least 16 matching samples, not {count} and {len(values)}")
    step = (times[-1] - times[0]) / (count - 1)
    if not step > 0:
        raise FitError("the record's time does not advance")
    for earlier, later in zip(times, times[1:]):
        if abs(later - earlier - step) > 1e-3 * step:
            raise FitError("the record is not at a fixed step")
    periods = hz * step * count
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise FitError(f"the record holds {periods:.4f} periods of {hz:g} Hz, not a whole number")
    omega = 2 * math.pi * hz
    in_phase = 2 * sum(value * math.sin(omega * time) for time, value in zip(times, values)) / count
    quadrature = 2 * sum(value * math.cos(omega * time) for time, value in zip(times, values)) / count
    return complex(in_phase, quadrature)


def fourier_line(times, values, hz):
    """Amplitude of the line at hz over a record of whole periods at a fixed step."""
    return abs(fourier_phasor(times, values, hz))


def lo_plateau(times, gate_p, gate_n):
    """Gate drive of each quad side at the LO plateau, the median of |LOGP - LOGN| / 2."""
    if len(gate_p) != len(gate_n) or len(gate_p) < 16:
        raise FitError("the LO gate record is too short")
    return statistics.median(abs(p - n) / 2 for p, n in zip(gate_p, gate_n))


def switching_factor(times, short_current, test_current, static_share):
    """IF output current against ideal commutation of the same test current.

    The output short carries half of the differential output current and the
    test current is half of the differential drive, so the halves cancel.
    static_share is the part of the test current that reaches the outputs with
    the quad held still, which the transconductance already carries.
    """
    if not test_current > 0 or not static_share > 0:
        raise FitError("the test current and its static share must be positive")
    return fourier_line(times, short_current, IF_HZ) / ((2 / math.pi) * test_current * static_share)


def load_impedance(times, ifp, ifn, test_current):
    """Half the differential impedance at the IF, as a phasor, for a test current I sin(wt).

    The test current enters IFP and leaves IFN, so the impedance is the
    differential voltage over twice the current on each side.
    """
    if not test_current > 0:
        raise FitError("the test current must be positive")
    difference = [p - n for p, n in zip(ifp, ifn)]
    return fourier_phasor(times, difference, IF_HZ) / test_current / 2


def load_ohms(times, ifp, ifn, test_current):
    return abs(load_impedance(times, ifp, ifn, test_current))


def pole_delay(impedance, hz):
    """Group delay at hz of a single-pole impedance R / (1 + j w tau) with this phase."""
    phase = math.atan2(impedance.imag, impedance.real)
    if not -math.pi / 2 < phase <= 0:
        raise FitError(f"the load's phase {math.degrees(phase):.1f} deg is not that of a single pole")
    return math.sin(-2 * phase) / (4 * math.pi * hz)


def group_delay(frequencies, responses, hz):
    """Group delay -d(phase)/d(omega) at hz, from the two points around it."""
    for index in range(1, len(frequencies)):
        if frequencies[index - 1] <= hz <= frequencies[index]:
            turn = responses[index] / responses[index - 1]
            return -math.atan2(turn.imag, turn.real) / (2 * math.pi * (frequencies[index] - frequencies[index - 1]))
    raise FitError(f"{hz:g} Hz is outside the response")


def _solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise FitError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def odd_fit(points, terms=3):
    """Least-squares a1, a3, a5 ... of the odd part of a sweep symmetric about zero."""
    by_input = {round(x, 12): y for x, y in points}
    odd = []
    for x, y in points:
        if x > 0:
            mirror = by_input.get(round(-x, 12))
            if mirror is None:
                raise FitError(f"the sweep has no point at {-x:g} to mirror {x:g}")
            odd.append((x, (y - mirror) / 2))
    if len(odd) < terms + 1:
        raise FitError(f"an odd fit of {terms} terms needs more than {len(odd)} positive points")

    # Fit on the sweep normalised to its largest input, which keeps the
    # normal equations well conditioned
    largest = max(x for x, _ in odd)
    powers = [2 * index + 1 for index in range(terms)]
    matrix = [[sum((x / largest) ** (a + b) for x, _ in odd) for b in powers] for a in powers]
    vector = [sum(y * (x / largest) ** a for x, y in odd) for a in powers]
    scaled = _solve(matrix, vector)
    return [coefficient / largest ** power for coefficient, power in zip(scaled, powers)]


def odd_polynomial(coefficients, x):
    return sum(coefficient * x ** (2 * index + 1) for index, coefficient in enumerate(coefficients))


def two_tone_iip3(coefficients, tone_amplitude, tone_dbm):
    """IIP3 in dBm of an odd polynomial driven by two equal tones, lower side.

    The tones sit on bins 4 and 5 of one common period and IM3 on 3 and 6,
    and each side is extrapolated from the tone level as the two-tone bench does.
    """
    count = 256
    times = [index / count for index in range(count)]
    output = [odd_polynomial(coefficients, tone_amplitude * (math.cos(8 * math.pi * time)
                                                             + math.cos(10 * math.pi * time)))
              for time in times]
    fundamental = [fourier_line(times, output, bin_) for bin_ in (4, 5)]
    im3 = [fourier_line(times, output, bin_) for bin_ in (3, 6)]
    if min(im3) <= 1e-15 * max(fundamental):
        raise FitError("the transfer has no third-order term to extrapolate")
    return min(tone_dbm + 10 * math.log10(line / product) for line, product in zip(fundamental, im3))


def third_order_sign(coefficients, amplitude):
    """1 if a single tone of this amplitude gains, -1 if it loses."""
    count = 64
    times = [index / count for index in range(count)]
    output = [odd_polynomial(coefficients, amplitude * math.cos(2 * math.pi * time)) for time in times]
    return 1 if fourier_line(times, output, 1) > abs(coefficients[0]) * amplitude else -1


def compression_iip3(quiet_emf, quiet_gain, tone_emf, tone_gain):
    """IIP3 in dBm from the gain of a single tone at two levels.

    The gain follows g0 * (1 + s * A^2 / A_IIP3^2) for an EMF amplitude A.
    """
    if not quiet_gain > 0 or not tone_gain > 0 or not tone_emf > quiet_emf > 0:
        raise FitError("the two levels need positive gains and a larger tone")
    ratio = tone_gain / quiet_gain
    per_square = (ratio - 1) / (tone_emf ** 2 - ratio * quiet_emf ** 2)
    if per_square == 0:
        raise FitError("the model's gain does not change with level")
    return threshold.emf_to_dbm(1 / math.sqrt(abs(per_square)))


def band_edges(frequencies, gains):
    """Peak gain and the lower and upper -3 dB frequencies of a band-pass response.

    Each edge is interpolated on log frequency and gain in dB.
    """
    if len(frequencies) != len(gains) or len(gains) < 3:
        raise FitError("the response needs at least three points")
    decibels = [20 * math.log10(gain) for gain in gains]
    peak = max(range(len(decibels)), key=lambda index: decibels[index])
    level = decibels[peak] - 3.0103

    def crossing(indices):
        previous = peak
        for index in indices:
            if decibels[index] < level:
                share = (decibels[previous] - level) / (decibels[previous] - decibels[index])
                low, high = math.log(frequencies[previous]), math.log(frequencies[index])
                return math.exp(low + share * (high - low))
            previous = index
        return None

    lower = crossing(range(peak - 1, -1, -1))
    upper = crossing(range(peak + 1, len(decibels)))
    if lower is None or upper is None:
        raise FitError("the response does not fall 3 dB on both sides of its peak")
    return gains[peak], lower, upper


def midband_gain_db(gain, lower, upper):
    """Midband gain whose single-pole band edges give back this gain at the IF."""
    return 20 * math.log10(gain) + 10 * math.log10((1 + (IF_HZ / upper) ** 2) * (1 + (lower / IF_HZ) ** 2))


def limiter_swing(linear, limited):
    """Swing S of a limiter S * tanh(x / S) that turns a linear output into the limited one."""
    if not 0 < limited < linear:
        raise FitError(f"the overdriven output {limited:g} V is not below its linear {linear:g} V")
    low, high = limited, 1e3 * linear
    for _ in range(200):
        middle = (low + high) / 2
        if middle * math.tanh(linear / middle) < limited:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def gain_at(frequencies, gains, hz):
    """Gain at hz, interpolated on log frequency."""
    for index in range(1, len(frequencies)):
        if frequencies[index - 1] <= hz <= frequencies[index]:
            share = math.log(hz / frequencies[index - 1]) / math.log(frequencies[index] / frequencies[index - 1])
            return gains[index - 1] * (gains[index] / gains[index - 1]) ** share
    raise FitError(f"{hz:g} Hz is outside the response")


def square_law(points, rest, trip):
    """Detector gain per V^2 that puts the trip level at the measured amplitude.

    points are (amplitude, output) pairs in V. The measured law falls slowly
    below a square law as the amplitude grows, so it is matched where the
    threshold is decided. The rise above rest is interpolated on log-log
    scales, where a power law is straight.
    """
    if not trip > rest:
        raise FitError(f"the trip level {trip:g} V is not above the rest level {rest:g} V")
    rises = sorted((amplitude, output - rest) for amplitude, output in points if amplitude > 0)
    for (low, low_rise), (high, high_rise) in zip(rises, rises[1:]):
        if 0 < low_rise < trip - rest <= high_rise:
            share = math.log((trip - rest) / low_rise) / math.log(high_rise / low_rise)
            amplitude = low * (high / low) ** share
            return (trip - rest) / amplitude ** 2
    raise FitError(f"the detector transfer does not rise through the trip level {trip:g} V")


def crossing_time(times, values, level, after):
    """First time after `after` at which values rise through level, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise FitError(f"the record never rises through {level:g} after {after:g}")


def step_response_fit(times, values, step_at, window):
    """Time constant and dead time of a rising first-order step response with ripple.

    The record is averaged over the ripple period (window), and the time from
    half to nine tenths of the swing gives tau = (t90 - t50) / ln 5. Past one
    window the average of a delayed exponential is the same exponential,
    later by tau * ln(tau / window * (exp(window / tau) - 1)), which is taken
    off with tau * ln 2 to leave the dead time after the step.
    """
    count = len(times)
    if count < 16 or len(values) != count:
        raise FitError("the step record is too short")
    step = (times[-1] - times[0]) / (count - 1)
    width = round(window / step)
    if width < 1 or width * 4 > count:
        raise FitError(f"a {window:g} window does not fit the step record")
    before = [value for time, value in zip(times, values) if time < step_at]
    if len(before) < width:
        raise FitError("the record holds less than one window before the step")
    start = statistics.fmean(before[-width:])
    final = statistics.fmean(values[-width:])
    if not final > start:
        raise FitError(f"the step does not rise: {start:g} to {final:g}")
    averaged = [statistics.fmean(values[index - width + 1:index + 1]) for index in range(width - 1, count)]
    averaged_times = times[width - 1:]
    half = crossing_time(averaged_times, averaged, start + 0.5 * (final - start), step_at)
    ninety = crossing_time(averaged_times, averaged, start + 0.9 * (final - start), step_at)
    tau = (ninety - half) / math.log(5)
    lag = tau * math.log(tau / window * math.expm1(window / tau))
    dead = half - step_at - tau * math.log(2) - lag
    if half - step_at < window or dead < 0:
        raise FitError("the response is too fast for its ripple window")
    return tau, dead


def first_order_crossing(start, target, level, tau, dead):
    """Time after the step at which a delayed first-order response reaches level."""
    if not start < level < target:
        raise FitError(f"{level:g} is not between the start {start:g} and the target {target:g}")
    return dead + tau * math.log((target - start) / (target - level))


def amplifier_amplitude(parameters, dbm):
    """IF amplifier output amplitude that the model's equations give at dbm."""
    emf = threshold.dbm_to_emf(dbm)
    iip3_emf = threshold.dbm_to_emf(parameters["IIP3_DBM"])
    conversion = (2 / math.pi) * parameters["GM_S"] * parameters["LOAD_OHM"] * parameters["SWITCH_FACTOR"]
    mixer = conversion * emf * (1 + parameters["THIRD_ORDER_SIGN"] * emf ** 2 / iip3_emf ** 2)
    if_gain = (10 ** (parameters["IF_GAIN_DB"] / 20) / math.sqrt(1 + (IF_HZ / parameters["IF_HIGH_HZ"]) ** 2)
               / math.sqrt(1 + (parameters["IF_LOW_HZ"] / IF_HZ) ** 2))
    return parameters["IF_SWING_V"] * math.tanh(if_gain * mixer / parameters["IF_SWING_V"])


# Deck and model runs

def deck_text(body, header, netlist, params=None):
    """Deck with the supplied models and cells, less its own leaf-cell includes.

    The supplied netlist already holds every leaf cell, with the drawn core
    extracted, so a deck written for a configuration that lists the core alone
    must not bring in the schematics again.
    """
    title, _, rest = body.replace("$ROOT", str(ROOT)).partition("\n")
    kept = []
    for line in rest.splitlines():
        words = line.split()
        if (len(words) == 2 and words[0].lower() == ".include"
                and Path(words[1]).parent == CELLS and Path(words[1]).stem in LEAF_CELLS):
            continue
        kept.append(line)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name} = {value:.9g}" for name, value in (params or {}).items()]
    return "\n".join(lines + kept) + "\n"


class Runner:
    def __init__(self, header, netlist, workdir):
        self.header = header
        self.netlist = netlist
        self.workdir = workdir

    def deck(self, path, params=None):
        deck = self.workdir / f"model_{path.parent.name}_{path.stem}.sp"
        deck.write_text(deck_text(path.read_text(), self.header, self.netlist, params))
        started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        text = run_ngspice(deck, self.workdir)
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
        print(f"model: {path.relative_to(BENCHES)} took {seconds:.0f} s", flush=True)
        return text

    def table(self, name, scale, names, complex_values=False):
        return read_table_file(self.workdir / name, scale, names, complex_values)


def write_parameters(path, corner, parameters):
    lines = [f"// aldwake model parameters fitted at {corner}"]
    items = list(parameters.items())
    for index, (name, value) in enumerate(items):
        comma = "," if index < len(items) - 1 else ""
        text = str(value) if isinstance(value, int) else f"{value:.6e}"
        lines.append(f"    .{name}({text}){comma}")
    path.write_text("\n".join(lines) + "\n")


def write_table(path, parameters):
    lines = ["parameter,value,bench"]
    lines += [f"{name},{value:.6g},{SOURCES[name]}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(workdir):
    """Compile and run the model's fit testbench with the parameters in workdir."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FitError(f"{tool} is not on the path")
    image = workdir / "model_tb.vvp"
    log = workdir / "model_tb.log"
    with open(log, "w") as handle:
        compiled = subprocess.run(["iverilog", "-g2012", "-I", str(workdir), "-o", str(image),
                                   str(TESTBENCH), str(MODEL)],
                                  stdout=handle, stderr=subprocess.STDOUT, check=False)
    if compiled.returncode != 0:
        raise FitError(f"iverilog exited {compiled.returncode}; see {log}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir, check=False)
    with open(log, "a") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"vvp exited {result.returncode}; see {log}")
    for line in result.stdout.splitlines():
        if line.startswith("model_tb:") or "error" in line.lower():
            raise FitError(line.strip())
    return result.stdout


# Fit

def fit_blocks(run):
    print("model: comparator trip, hysteresis and delay", flush=True)
    trip = read_figures(run.deck(BENCHES / "comparator.sp"),
                        ["trip_rise_mv", "hysteresis_mv", "delay_ns", "iref1_ua", "iref2_ua"])
    irefs = [trip["iref1_ua"], trip["iref2_ua"]]

    print("model: quad commutation with the bench LO", flush=True)
    figures = read_figures(run.deck(FIT_BENCHES / "switching.sp"), ["iref_ua", "test_current_ua"])
    irefs.append(figures["iref_ua"])
    times, columns = run.table("switching.txt", "time", ["i(vshort)", "v(xmixer.logp)", "v(xmixer.logn)"])
    lo_gate = lo_plateau(times, columns["v(xmixer.logp)"], columns["v(xmixer.logn)"])
    switch_current = figures["test_current_ua"] * 1e-6
    switch_record = (times, columns["i(vshort)"])

    print("model: transconductance at the RF with the quad held at the plateau", flush=True)
    figures = read_figures(run.deck(FIT_BENCHES / "transconductor.sp", {"lo_gate": lo_gate}), ["iref_ua"])
    irefs.append(figures["iref_ua"])
    _, rf = run.table("transconductor_rf.txt", "frequency",
                      ["i(vshort)", "v(rfp)-v(rfn)", "v(auxp)-v(auxn)"], complex_values=True)
    _, share = run.table("transconductor_share.txt", "frequency", ["i(vshort)"], complex_values=True)
    # The short carries half of the differential output current, per volt of EMF
    gm = 2 * abs(rf["i(vshort)"][0])
    pin_share = abs(rf["v(rfp)-v(rfn)"][0])
    aux_share = abs(rf["v(auxp)-v(auxn)"][0]) / pin_share
    static_share = abs(share["i(vshort)"][0])
    switch = switching_factor(*switch_record, switch_current, static_share)

    print("model: mixer load with the LO running", flush=True)
    figures = read_figures(run.deck(FIT_BENCHES / "load.sp"), ["iref_ua", "test_current_ua"])
    irefs.append(figures["iref_ua"])
    times, columns = run.table("load.txt", "time", ["v(ifp)", "v(ifn)"])
    impedance = load_impedance(times, columns["v(ifp)"], columns["v(ifn)"], figures["test_current_ua"] * 1e-6)
    load = abs(impedance)
    mixer_delay = pole_delay(impedance, IF_HZ)

    print("model: transconductor transfer for the third-order term", flush=True)
    figures = read_figures(run.deck(FIT_BENCHES / "transfer_dc.sp",
                                    {"lo_gate": lo_gate, "aux_share": aux_share}), ["iref_ua"])
    irefs.append(figures["iref_ua"])
    sweep, columns = run.table("transfer_dc.txt", "v-sweep", ["i(vshort)"])
    coefficients = odd_fit(list(zip(sweep, columns["i(vshort)"])))
    tone_pin = pin_share * threshold.dbm_to_emf(TONE_DBM)
    iip3 = two_tone_iip3(coefficients, tone_pin, TONE_DBM)
    sign = third_order_sign(coefficients, tone_pin)

    print("model: IF amplifier loaded by the detector", flush=True)
    figures = read_figures(run.deck(FIT_BENCHES / "ifamp.sp"), ["iref_ua"])
    irefs.append(figures["iref_ua"])
    frequencies, columns = run.table("ifamp_ac.txt", "frequency", ["v(inp)-v(inn)", "v(ap)-v(an)"],
                                     complex_values=True)
    response = [abs(out / into) for out, into in zip(columns["v(ap)-v(an)"], columns["v(inp)-v(inn)"])]
    if_peak, if_low, if_high = band_edges(frequencies, response)
    if_gain_at_if = gain_at(frequencies, response, IF_HZ)
    ifamp_delay = group_delay(frequencies, [out / into for out, into in
                                            zip(columns["v(ap)-v(an)"], columns["v(inp)-v(inn)"])], IF_HZ)
    times, columns = run.table("ifamp_limit.txt", "time", ["v(inp)", "v(inn)", "v(ap)", "v(an)"])
    overdrive = fourier_line(times, [p - n for p, n in zip(columns["v(inp)"], columns["v(inn)"])], IF_HZ)
    limited = fourier_line(times, [p - n for p, n in zip(columns["v(ap)"], columns["v(an)"])], IF_HZ)
    if_swing = limiter_swing(if_gain_at_if * overdrive, limited)

    print("model: detector law and filter, and the comparator's delay behind them", flush=True)
    mixer_parameters = {"GM_S": gm, "LOAD_OHM": load, "SWITCH_FACTOR": switch, "IIP3_DBM": iip3,
                        "THIRD_ORDER_SIGN": sign,
                        "IF_GAIN_DB": midband_gain_db(if_gain_at_if, if_low, if_high),
                        "IF_LOW_HZ": if_low, "IF_HIGH_HZ": if_high, "IF_SWING_V": if_swing,
                        "IF_DELAY_NS": 1e9 * (mixer_delay + ifamp_delay)}
    quiet_amp = amplifier_amplitude(mixer_parameters, QUIET_DBM)
    burst_amp = amplifier_amplitude(mixer_parameters, BURST_DBM)
    text = run.deck(FIT_BENCHES / "detector.sp", {"quiet_amp_mv": 1e3 * quiet_amp, "burst_amp_mv": 1e3 * burst_amp})
    count = int(read_figures(text, ["points"])["points"])
    figures = read_figures(text, ["iref_ua", "vdd_v", "step_at_us"])
    irefs.append(figures["iref_ua"])
    points = [(amplitude / 1e3, output / 1e3) for amplitude, output in threshold.read_transfer(text, count)]
    rest = [output for amplitude, output in points if amplitude == 0]
    if len(rest) != 1:
        raise FitError("the detector run has no single point without a tone")
    trip_v = trip["trip_rise_mv"] / 1e3
    detector_gain = square_law(points, rest[0], trip_v)
    times, columns = run.table("detector_step.txt", "time", ["det_step", "wake_step"])
    step_at = figures["step_at_us"] * 1e-6
    detector_tau, detector_dead = step_response_fit(times, columns["det_step"], step_at, 0.5 / IF_HZ)

    # Take the comparator's delay behind the model's own detector crossing
    # The trip is crossed on a slow rise, and the reference input is kicked
    # by the pair's tail, so the delay of a clean step is too short here.
    half_vdd = figures["vdd_v"] / 2
    if max(wake for time, wake in zip(times, columns["wake_step"]) if time < step_at) > half_vdd:
        raise FitError("WAKE was high at the quiet level before the step")
    wake_after = crossing_time(times, columns["wake_step"], half_vdd, step_at) - step_at
    model_crossing = first_order_crossing(rest[0] + detector_gain * quiet_amp ** 2,
                                          rest[0] + detector_gain * burst_amp ** 2,
                                          trip_v, detector_tau, detector_dead)
    comparator_delay = wake_after - model_crossing
    if not comparator_delay > 0:
        raise FitError(f"WAKE rose {wake_after * 1e9:.1f} ns after the step, before the model's detector crossing")

    print("model: wake-up time from EN's rise to READY", flush=True)
    wakeup = read_figures(run.deck(FIT_BENCHES / "wakeup.sp"), ["wakeup_ns", "iref_ua"])
    irefs.append(wakeup["iref_ua"])

    parameters = dict(mixer_parameters)
    parameters.update({
        "DETECTOR_GAIN_PER_V": detector_gain,
        "DETECTOR_REST_V": rest[0],
        "DETECTOR_TAU_NS": detector_tau * 1e9,
        "DETECTOR_DELAY_NS": detector_dead * 1e9,
        "TRIP_V": trip_v,
        "HYSTERESIS_V": trip["hysteresis_mv"] / 1e3,
        "COMPARATOR_DELAY_NS": comparator_delay * 1e9,
        "WAKEUP_NS": wakeup["wakeup_ns"],
    })
    details = {
        "lo_gate_mv": 1e3 * lo_gate,
        "pin_share": pin_share,
        "aux_share": aux_share,
        "static_share": static_share,
        "a3_per_a1": coefficients[1] / coefficients[0],
        "if_gain_at_if_db": 20 * math.log10(if_gain_at_if),
        "if_peak_gain_db": 20 * math.log10(if_peak),
        "if_overdrive_mv": 1e3 * overdrive,
        "if_limited_mv": 1e3 * limited,
        "mixer_delay_ns": 1e9 * mixer_delay,
        "ifamp_delay_ns": 1e9 * ifamp_delay,
        "burst_amp_mv": 1e3 * burst_amp,
        "step_wake_ns": 1e9 * wake_after,
        "comparator_step_delay_ns": trip["delay_ns"],
    }
    return parameters, details, trip, min(irefs)


def run_transistors(run, trip):
    print("model: transistor conversion gain", flush=True)
    gain = read_figures(run.deck(BENCHES / "conv_gain.sp"), ["gain_db", "iref_ua"])

    print("model: transistor two-tone IIP3", flush=True)
    iip3 = read_figures(run.deck(BENCHES / "iip3.sp"), ["iip3_dbm", "iref_ua"])

    print("model: transistor threshold, composed from the mixer gain and the detector transfer", flush=True)
    mixer = read_figures(run.deck(BENCHES / "threshold" / "gain.sp"), ["if_input_mv", "source_emf_mv", "iref_ua"])
    text = run.deck(BENCHES / "threshold" / "transfer.sp")
    count = int(read_figures(text, ["points"])["points"])
    transfer = read_figures(text, ["quiet_det_mv", "iref_ua"])
    composed = threshold.compose(mixer["if_input_mv"] / mixer["source_emf_mv"],
                                 threshold.read_transfer(text, count),
                                 trip["trip_rise_mv"], transfer["quiet_det_mv"])

    print("model: transistor wake latency", flush=True)
    wake = read_figures(run.deck(FIT_BENCHES / "latency.sp"), ["latency_us", "iref_ua"])

    figures = {
        "transistor_gain_db": gain["gain_db"],
        "transistor_iip3_dbm": iip3["iip3_dbm"],
        "transistor_threshold_dbm": composed["input_dbm"],
        "transistor_latency_us": wake["latency_us"],
        "transistor_mixer_gain_50_db": 20 * math.log10(mixer["if_input_mv"] / mixer["source_emf_mv"]),
    }
    irefs = [gain["iref_ua"], iip3["iref_ua"], mixer["iref_ua"], transfer["iref_ua"], wake["iref_ua"]]
    return figures, min(irefs)


def model_figures(text):
    raw = read_figures(text, ["quiet_gain", "burst_gain", "tone_gain", "tone_emf_v", "trip_dbm", "latency_ns"])
    quiet_emf = threshold.dbm_to_emf(QUIET_DBM)
    return {
        "model_gain_db": 20 * math.log10(raw["burst_gain"]),
        "model_iip3_dbm": compression_iip3(quiet_emf, raw["quiet_gain"], raw["tone_emf_v"], raw["tone_gain"]),
        "model_threshold_dbm": raw["trip_dbm"],
        "model_latency_us": raw["latency_ns"] / 1e3,
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model_fit: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    run = Runner(header, netlist, workdir)
    try:
        parameters, details, trip, fit_iref = fit_blocks(run)
        for name, value in details.items():
            print(f"{name} = {value:.6g}")
        for name, value in parameters.items():
            print(f"fit_{name.lower()} = {value:.6g}")

        print("model: model run in Icarus", flush=True)
        write_parameters(workdir / PARAMETERS, corner, parameters)
        write_table(workdir / TABLE, parameters)
        model = model_figures(run_model(workdir))

        transistor, transistor_iref = run_transistors(run, trip)
    except SimulationError as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1

    print(f"iref_ua = {min(fit_iref, transistor_iref):.3f}")
    for name in ("gain_db", "iip3_dbm", "threshold_dbm", "latency_us"):
        print(f"model_{name} = {model['model_' + name]:.4f}")
        print(f"transistor_{name} = {transistor['transistor_' + name]:.4f}")
    print(f"transistor_mixer_gain_50_db = {transistor['transistor_mixer_gain_50_db']:.4f}")
    print(f"gain_delta_db = {model['model_gain_db'] - transistor['transistor_gain_db']:.4f}")
    print(f"model: parameters in {workdir / PARAMETERS}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
