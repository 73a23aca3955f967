# Threshold composition tests
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import threshold  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square_law(amplitude_mv, scale=0.05):
    return scale * amplitude_mv ** 2


def test_source_power_levels():
    # -40 dBm from a 50 ohm source pair is 4.47 mV of EMF amplitude
    assert threshold.dbm_to_emf(-40) == pytest.approx(4.472e-3, rel=1e-3)
    assert threshold.emf_to_dbm(1.414e-3) == pytest.approx(-50.0, abs=0.01)
    assert threshold.emf_to_dbm(threshold.dbm_to_emf(-56.5)) == pytest.approx(-56.5)


def test_known_threshold():
    # gain 100, square law 0.05 mV per mV^2: 20 mV trips at 20 mV input, 0.2 mV EMF
    points = [(amp, square_law(amp)) for amp in (5, 10, 15, 20, 25, 40)]
    result = threshold.compose(100.0, points, 20.0, 0.5)
    expected = threshold.emf_to_dbm(0.2e-3)
    assert result["input_dbm"] == pytest.approx(expected, abs=0.05)
    assert result["quiet_margin_mv"] == pytest.approx(19.5)


def test_power_law_crossing_is_exact():
    # points 10 and 20 mV apart bracket the trip; a square law 0.05 * a^2 reaches
    # 12 mV at sqrt(240) = 15.4919 mV, and a cube law 0.01 * a^3 reaches 40 mV at
    # 4000^(1/3) = 15.8740 mV, whatever the spacing of the points
    square = [(amp, square_law(amp)) for amp in (5, 10, 20, 40)]
    assert threshold.trip_amplitude(square, 12.0) == pytest.approx(math.sqrt(240), rel=1e-12)
    cube = [(amp, 0.01 * amp ** 3) for amp in (5, 10, 20, 40)]
    assert threshold.trip_amplitude(cube, 40.0) == pytest.approx(4000 ** (1 / 3), rel=1e-12)


def test_crossing_over_a_non_positive_point_fails():
    # a segment whose lower end is at or below zero has no logarithm
    points = [(5, -1.0), (10, 8.0), (20, 30.0)]
    with pytest.raises(threshold.ThresholdError):
        threshold.trip_amplitude(points, 4.0)


def test_gain_factor_of_two_moves_six_db():
    points = [(amp, square_law(amp)) for amp in (5, 10, 15, 20, 25, 40)]
    base = threshold.compose(100.0, points, 20.0, 0.0)["input_dbm"]
    doubled = threshold.compose(200.0, points, 20.0, 0.0)["input_dbm"]
    assert base - doubled == pytest.approx(20 * math.log10(2), abs=0.01)


def test_trip_sign_matters():
    points = [(amp, square_law(amp)) for amp in (5, 10, 15, 20, 25, 40)]
    with pytest.raises(threshold.ThresholdError):
        threshold.compose(100.0, points, -20.0, 0.0)


def test_negative_margin_is_reported():
    points = [(amp, 3.0 + square_law(amp)) for amp in (5, 10, 20, 40)]
    result = threshold.compose(100.0, points, 20.0, 25.0)
    assert result["quiet_margin_mv"] == pytest.approx(-5.0)


def test_point_order_does_not_matter():
    points = [(5, 1.25), (10, 5.0), (20, 20.0), (30, 45.0), (45, 101.25)]
    forward = threshold.trip_amplitude(points, 12.0)
    backward = threshold.trip_amplitude(list(reversed(points)), 12.0)
    assert forward == pytest.approx(backward)
    assert 10 < forward < 20


def test_first_crossing_is_taken():
    # a transfer that folds back above the trip level must give the lower crossing
    points = [(5, 2.0), (10, 8.0), (20, 30.0), (30, 9.0), (40, 50.0)]
    assert threshold.trip_amplitude(points, 10.0) < 20
    assert threshold.trip_amplitude(list(reversed(points)), 10.0) < 20


def test_trip_outside_transfer_fails():
    points = [(5, 2.0), (10, 8.0), (20, 30.0)]
    with pytest.raises(threshold.ThresholdError):
        threshold.trip_amplitude(points, 1.0)
    with pytest.raises(threshold.ThresholdError):
        threshold.trip_amplitude(points, 31.0)


def test_zero_gain_fails():
    with pytest.raises(threshold.ThresholdError):
        threshold.compose(0.0, [(5, 2.0), (10, 8.0)], 5.0, 0.0)


def test_reads_simulator_output():
    text = (CASES / "transfer_good.log").read_text()
    points = threshold.read_transfer(text, 3)
    assert points == [(1.5, 0.25), (4.7, 2.5), (15.0, 24.0)]
    assert threshold.read_figures(text, ["quiet_det_mv"])["quiet_det_mv"] == pytest.approx(0.125)


@pytest.mark.parametrize("case", ["transfer_missing.log", "transfer_garbled.log", "transfer_twice.log"])
def test_bad_simulator_output_fails(case):
    text = (CASES / case).read_text()
    with pytest.raises(threshold.ThresholdError):
        threshold.read_transfer(text, 3)


def test_empty_output_fails():
    with pytest.raises(threshold.ThresholdError):
        threshold.read_figures("", ["trip_mv"])
