# Model fit measurement tests
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
IF_HZ = 10e6


def record(count, step, start=0.0):
    return [start + index * step for index in range(count)]


def sine(times, amplitude, hz, phase=0.0, offset=0.0):
    return [offset + amplitude * math.sin(2 * math.pi * hz * time + phase) for time in times]


# Tables

def test_reads_real_table():
    times, columns = model_fit.read_table_file(CASES / "model_load_good.txt", "time", ["v(ifp)", "v(ifn)"])
    assert len(times) == 200
    assert times[0] == pytest.approx(200e-9)
    assert columns["v(ifn)"][0] == pytest.approx(0.99684 - 6.445e-3 * math.sin(2 * math.pi * 10e6 * 200e-9 + 0.3))


def test_reads_complex_table():
    frequencies, columns = model_fit.read_table_file(CASES / "model_ac_good.txt", "frequency",
                                                     ["v(inp)-v(inn)", "v(ap)-v(an)"], complex_values=True)
    assert frequencies[0] == pytest.approx(1e4)
    assert columns["v(inp)-v(inn)"][0] == pytest.approx(0.998 - 0.002j)


@pytest.mark.parametrize("case", ["model_table_garbled.txt", "model_table_missing.txt", "model_table_short.txt",
                                  "model_no_such_table.txt"])
def test_bad_table_fails(case):
    with pytest.raises(model_fit.FitError):
        model_fit.read_table_file(CASES / case, "time", ["v(ifp)", "v(ifn)"])


def test_header_only_table_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(" time v(ifp) v(ifn)\n", "time", ["v(ifp)", "v(ifn)"])


def test_real_table_read_as_complex_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.read_table_file(CASES / "model_load_good.txt", "time", ["v(ifp)", "v(ifn)"], complex_values=True)


# Fourier lines, load and commutation

def test_fourier_line_amplitude():
    # 3 mV at 10 MHz beside 50 mV at 915 MHz, two IF periods at 12.2 ps
    times = record(16384, 200e-9 / 16384, 200e-9)
    values = [a + b for a, b in zip(sine(times, 3e-3, IF_HZ, 0.7, 1.0), sine(times, 50e-3, 915e6))]
    assert model_fit.fourier_line(times, values, IF_HZ) == pytest.approx(3e-3, rel=1e-6)
    assert model_fit.fourier_line(times, values, 915e6) == pytest.approx(50e-3, rel=1e-6)


def test_fourier_line_needs_whole_periods():
    times = record(1000, 0.13e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.fourier_line(times, sine(times, 1.0, IF_HZ), IF_HZ)


def test_fourier_line_needs_fixed_step():
    times = record(400, 0.25e-9)
    times[100] += 0.1e-9
    with pytest.raises(model_fit.FitError):
        model_fit.fourier_line(times, sine(times, 1.0, IF_HZ), IF_HZ)


def test_load_from_recorded_case():
    # 12.89 mV differential for 2.5 uA is 5156 ohm, 2578 ohm a side
    times, columns = model_fit.read_table_file(CASES / "model_load_good.txt", "time", ["v(ifp)", "v(ifn)"])
    load = model_fit.load_ohms(times, columns["v(ifp)"], columns["v(ifn)"], 2.5e-6)
    assert load == pytest.approx(2578.0, rel=1e-4)


def test_load_swapped_outputs_same_magnitude():
    times = record(400, 0.25e-9)
    ifp = sine(times, 5e-3, IF_HZ, offset=1.0)
    ifn = sine(times, -5e-3, IF_HZ, offset=1.0)
    assert model_fit.load_ohms(times, ifp, ifn, 2e-6) == pytest.approx(2500.0, rel=1e-6)
    assert model_fit.load_ohms(times, ifn, ifp, 2e-6) == pytest.approx(2500.0, rel=1e-6)


def test_load_phase_gives_pole_delay():
    # 2578 ohm a side with a 3.67 ns pole: the voltage lags the test current
    tau = 3.67e-9
    omega = 2 * math.pi * IF_HZ
    impedance = 2578.0 / complex(1, omega * tau)
    times = record(400, 0.25e-9)
    current = 2.5e-6
    half = [abs(impedance) * current * math.sin(omega * time + math.atan2(impedance.imag, impedance.real))
            for time in times]
    measured = model_fit.load_impedance(times, half, [-value for value in half], current)
    assert measured == pytest.approx(impedance, rel=1e-6)
    assert model_fit.pole_delay(measured, IF_HZ) == pytest.approx(tau / (1 + (omega * tau) ** 2), rel=1e-6)


def test_leading_load_phase_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.pole_delay(complex(2578.0, 300.0), IF_HZ)


def test_group_delay_of_two_poles():
    # two 3 ns poles delay by 2 tau / (1 + (w tau)^2) at low frequency
    tau = 3e-9
    frequencies = [1e6 * 10 ** (index / 40) for index in range(120)]
    responses = [40 / complex(1, 2 * math.pi * f * tau) ** 2 for f in frequencies]
    omega = 2 * math.pi * IF_HZ
    assert model_fit.group_delay(frequencies, responses, IF_HZ) == pytest.approx(
        2 * tau / (1 + (omega * tau) ** 2), rel=0.01)


def test_limiter_swing():
    # 1.0 V * tanh(2.6) is 0.989 V
    assert model_fit.limiter_swing(2.6, math.tanh(2.6)) == pytest.approx(1.0, rel=1e-9)
    assert model_fit.limiter_swing(2.6, 2 * math.tanh(1.3)) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.limiter_swing(1.0, 1.2)


def test_ideal_commutation_is_unity():
    # A quad that passes every test current gives (2/pi) of it at the IF
    times = record(16384, 200e-9 / 16384)
    current = sine(times, (2 / math.pi) * 5e-6, IF_HZ, 1.1)
    assert model_fit.switching_factor(times, current, 5e-6, 1.0) == pytest.approx(1.0, rel=1e-6)
    assert model_fit.switching_factor(times, current, 5e-6, 0.5) == pytest.approx(2.0, rel=1e-6)


def test_lo_plateau_of_trapezoid():
    times = record(1100, 1e-12)
    gate = []
    for time in times:
        phase = (time * 905e6) % 1.0
        gate.append(0.317 if phase < 0.45 else (-0.317 if 0.5 <= phase < 0.95 else 0.0))
    plateau = model_fit.lo_plateau(times, [1.17 + g for g in gate], [1.17 - g for g in gate])
    assert plateau == pytest.approx(0.317, rel=1e-6)


# Third-order term

def test_odd_fit_recovers_coefficients():
    # Even terms and an offset must not leak into the odd coefficients
    sweep = [index * 0.01 for index in range(-20, 21)]
    points = [(x, 1e-4 + 0.02 * x ** 2 - 2e-3 * x + 0.7e-3 * x ** 3 + 0.9e-3 * x ** 5) for x in sweep]
    a1, a3, a5 = model_fit.odd_fit(points)
    assert a1 == pytest.approx(-2e-3, rel=1e-6)
    assert a3 == pytest.approx(0.7e-3, rel=1e-5)
    assert a5 == pytest.approx(0.9e-3, rel=1e-4)


def test_odd_fit_needs_symmetric_sweep():
    points = [(index * 0.01, index * 1e-3) for index in range(-10, 21)]
    with pytest.raises(model_fit.FitError):
        model_fit.odd_fit(points)


def extrapolated_iip3(a1, a3, amplitude, tone_dbm):
    # Two tones of amplitude A through a1 x + a3 x^3: each tone is
    # a1 A + 9/4 a3 A^3 and each IM3 product 3/4 a3 A^3
    tone = abs(a1 * amplitude + 2.25 * a3 * amplitude ** 3)
    product = abs(0.75 * a3 * amplitude ** 3)
    return tone_dbm + 10 * math.log10(tone / product)


def test_two_tone_iip3_of_cubic():
    coefficients = [2e-3, -0.7e-3, 0.0]
    expected = extrapolated_iip3(2e-3, -0.7e-3, 0.0447, -20)
    # near sqrt(4/3 |a1/a3|) at small tones
    assert expected == pytest.approx(10 * math.log10(4 / 3 * 2e-3 / 0.7e-3 / 0.2), abs=0.01)
    assert model_fit.two_tone_iip3(coefficients, 0.0447, -20) == pytest.approx(expected, abs=1e-6)
    # the tone level is the source's, so a smaller pin share raises the IIP3
    half = extrapolated_iip3(2e-3, -0.7e-3, 0.0447 / 2, -20)
    assert model_fit.two_tone_iip3(coefficients, 0.0447 / 2, -20) == pytest.approx(half, abs=1e-6)
    assert half - expected == pytest.approx(6.02, abs=0.01)


def test_two_tone_iip3_expansive_and_compressive_differ():
    expansive = model_fit.two_tone_iip3([2e-3, 0.7e-3, 0.0], 0.0447, -20)
    compressive = model_fit.two_tone_iip3([2e-3, -0.7e-3, 0.0], 0.0447, -20)
    assert expansive == pytest.approx(extrapolated_iip3(2e-3, 0.7e-3, 0.0447, -20), abs=1e-6)
    assert expansive > compressive


def test_two_tone_iip3_factor_of_two():
    low = model_fit.two_tone_iip3([2e-3, 1e-3, 0.0], 0.0447, -20)
    high = model_fit.two_tone_iip3([2e-3, 0.5e-3, 0.0], 0.0447, -20)
    assert high - low == pytest.approx(10 * math.log10(2), abs=0.01)


def test_two_tone_iip3_without_third_order_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.two_tone_iip3([2e-3, 0.0, 0.0], 0.0447, -20)


def test_third_order_sign():
    assert model_fit.third_order_sign([-2e-3, -0.7e-3, 0.0], 0.0447) == 1
    assert model_fit.third_order_sign([2e-3, 0.7e-3, 0.0], 0.0447) == 1
    assert model_fit.third_order_sign([-2e-3, 0.7e-3, 0.0], 0.0447) == -1
    assert model_fit.third_order_sign([2e-3, -0.7e-3, 0.0], 0.0447) == -1


@pytest.mark.parametrize("sign", [1, -1])
def test_compression_iip3(sign):
    # gain 3.3 * (1 + s A^2 / A_IIP3^2) with A_IIP3 at 12 dBm
    iip3_emf = math.sqrt(0.2 * 10 ** 1.2)
    quiet, tone = 0.447e-3, 44.7e-3

    def gain(emf):
        return 3.3 * (1 + sign * emf ** 2 / iip3_emf ** 2)

    assert model_fit.compression_iip3(quiet, gain(quiet), tone, gain(tone)) == pytest.approx(12.0, abs=1e-6)


def test_compression_iip3_needs_a_change():
    with pytest.raises(model_fit.FitError):
        model_fit.compression_iip3(0.447e-3, 3.3, 44.7e-3, 3.3)


# IF amplifier

def test_band_edges_of_recorded_response():
    frequencies, columns = model_fit.read_table_file(CASES / "model_ac_good.txt", "frequency",
                                                     ["v(inp)-v(inn)", "v(ap)-v(an)"], complex_values=True)
    gains = [abs(out / into) for out, into in zip(columns["v(ap)-v(an)"], columns["v(inp)-v(inn)"])]
    peak, lower, upper = model_fit.band_edges(frequencies, gains)
    # 40 with one pole each side at 0.25 and 50 MHz
    assert peak == pytest.approx(40 / math.sqrt((1 + (0.25 / 3.55) ** 2) * (1 + (3.55 / 50) ** 2)), rel=1e-2)
    assert lower == pytest.approx(0.25e6, rel=0.03)
    assert upper == pytest.approx(50e6, rel=0.03)
    assert model_fit.gain_at(frequencies, gains, 10e6) == pytest.approx(40 / math.sqrt(1 + 0.2 ** 2), rel=1e-3)


def test_band_edges_need_both_sides():
    frequencies = [1e4 * 10 ** (index / 10) for index in range(40)]
    low_pass = [40 / math.sqrt(1 + (f / 50e6) ** 2) for f in frequencies]
    with pytest.raises(model_fit.FitError):
        model_fit.band_edges(frequencies, low_pass)


# Detector

def test_square_law_fit():
    points = [(0.0, 0.1e-3)] + [(amplitude, 0.1e-3 + 0.5 * amplitude ** 2) for amplitude in (0.04, 0.08, 0.12, 0.16)]
    # compressed points above the trip must not pull the law down
    points += [(0.4, 0.06), (0.5, 0.085)]
    assert model_fit.square_law(points, 0.1e-3, 0.1e-3 + 0.5 * 0.14 ** 2) == pytest.approx(0.5, rel=1e-3)
    assert model_fit.square_law(list(reversed(points)), 0.1e-3, 0.1e-3 + 0.5 * 0.14 ** 2) == pytest.approx(0.5, rel=1e-3)


def test_square_law_factor_of_two():
    points = [(amplitude, amplitude ** 2) for amplitude in (0.05, 0.1, 0.15, 0.2, 0.25)]
    doubled = [(amplitude, 2 * output) for amplitude, output in points]
    assert model_fit.square_law(doubled, 0.0, 0.018) / model_fit.square_law(points, 0.0, 0.018) == pytest.approx(
        2.0, rel=1e-3)


def test_square_law_needs_the_trip_inside():
    points = [(0.0, 0.0), (0.04, 0.8e-3), (0.08, 3.2e-3)]
    with pytest.raises(model_fit.FitError):
        model_fit.square_law(points, 0.0, 0.018)
    with pytest.raises(model_fit.FitError):
        model_fit.square_law(points, 0.0, -0.018)


def test_midband_gain_gives_back_the_if_gain():
    midband = model_fit.midband_gain_db(43.0, 0.26e6, 51.8e6)
    at_if = midband - 10 * math.log10((1 + (10 / 51.8) ** 2) * (1 + (0.26 / 10) ** 2))
    assert at_if == pytest.approx(20 * math.log10(43.0), abs=1e-9)
    assert midband > 20 * math.log10(43.0)


def test_crossing_takes_rising_edge():
    times = [0, 1, 2, 3, 4, 5]
    values = [5, 3, 1, 2, 4, 6]
    # falling through 2.5 near t = 1.25 is not taken
    assert model_fit.crossing_time(times, values, 2.5, 0) == pytest.approx(3.25)
    with pytest.raises(model_fit.FitError):
        model_fit.crossing_time(times, values, 7, 0)


def step_response(tau, dead, ripple, step_at=0.6e-6, final=0.04):
    times = record(1601, 0.5e-9, 0.4e-6)
    values = []
    for time in times:
        if time < step_at + dead:
            values.append(0.0)
        else:
            rise = 1 - math.exp(-(time - step_at - dead) / tau)
            values.append(final * rise * (1 + ripple * math.cos(2 * math.pi * 20e6 * time)))
    return times, values


def test_step_time_constant_and_delay():
    times, values = step_response(54e-9, 12e-9, 0.05)
    tau, delay = model_fit.step_response_fit(times, values, 0.6e-6, 50e-9)
    assert tau == pytest.approx(54e-9, rel=0.03)
    assert delay == pytest.approx(12e-9, abs=2e-9)
    slow, _ = model_fit.step_response_fit(*step_response(108e-9, 12e-9, 0.05), 0.6e-6, 50e-9)
    assert slow / tau == pytest.approx(2.0, rel=0.05)


def test_falling_step_fails():
    times, values = step_response(54e-9, 12e-9, 0.0)
    with pytest.raises(model_fit.FitError):
        model_fit.step_response_fit(times, [-value for value in values], 0.6e-6, 50e-9)


# Decks and the model

def test_deck_drops_leaf_includes_only(tmp_path):
    body = ("* title\n.include $ROOT/benches/include/sources.spice\n.include $ROOT/cells/aldwake_mixer.spice\n"
            ".include $ROOT/cells/aldwake_bias.spice\n.include $ROOT/cells/aldwake_ifamp.spice\nR1 a 0 1k\n")
    text = model_fit.deck_text(body, "/h/header.spice", "/n/cells.spice", {"lo_gate": 0.3})
    lines = text.splitlines()
    assert lines[:4] == ["* title", ".include /h/header.spice", ".include /n/cells.spice", ".param lo_gate = 0.3"]
    assert any(line.endswith("cells/aldwake_mixer.spice") for line in lines)
    assert any(line.endswith("benches/include/sources.spice") for line in lines)
    assert not any("aldwake_bias" in line or "aldwake_ifamp" in line for line in lines)


def model_log(**changes):
    figures = {"quiet_gain": 3.28, "burst_gain": 3.2801, "tone_gain": 3.2818, "tone_emf_v": 0.0447214,
               "trip_dbm": -50.5, "latency_ns": 62.0}
    figures.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None)


def test_model_figures():
    figures = model_fit.model_figures(model_log())
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(3.2801))
    assert figures["model_latency_us"] == pytest.approx(0.062)
    assert figures["model_threshold_dbm"] == pytest.approx(-50.5)


@pytest.mark.parametrize("missing", ["trip_dbm", "latency_ns", "tone_gain"])
def test_model_figures_missing_fails(missing):
    with pytest.raises(model_fit.FitError):
        model_fit.model_figures(model_log(**{missing: None}))


def test_model_run_follows_its_equations(tmp_path):
    # Run the model itself with written parameters and check its gain equation
    assert shutil.which("iverilog"), "iverilog is needed to run the model"
    parameters = {"GM_S": 2e-3, "LOAD_OHM": 2500.0, "SWITCH_FACTOR": 0.9, "IIP3_DBM": 10.0,
                  "THIRD_ORDER_SIGN": -1, "TRIP_V": 0.018}
    model_fit.write_parameters(tmp_path / model_fit.PARAMETERS, "tt", parameters)
    figures = model_fit.model_figures(model_fit.run_model(tmp_path))
    gain = (2 / math.pi) * 2e-3 * 2500.0 * 0.9
    emf = math.sqrt(0.2 * 1e-4)
    iip3_emf = math.sqrt(0.2 * 10.0)
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(gain * (1 - emf ** 2 / iip3_emf ** 2)), abs=1e-6)
    assert figures["model_iip3_dbm"] == pytest.approx(10.0, abs=1e-3)
    assert 0 < figures["model_latency_us"] < 0.5


def test_every_model_parameter_has_a_fit():
    # IF_HZ and STEP_NS are set by the chain and the testbench, not fitted
    text = (Path(__file__).resolve().parent.parent / "model" / "aldwake_model.sv").read_text()
    names = {line.split("=")[0].split()[-1] for line in text.splitlines()
             if line.strip().startswith("parameter ")}
    assert names - {"IF_HZ", "STEP_NS"} == set(model_fit.SOURCES)
