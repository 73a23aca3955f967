# Threshold distribution reader tests
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import plot_threshold  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_spread_of_known_samples():
    # sample standard deviation 2 dB, so the bounds sit 6 dB either side of the mean
    mean, low, high = plot_threshold.spread([-50.0, -48.0, -52.0])
    assert mean == pytest.approx(-50.0)
    assert low == pytest.approx(-56.0)
    assert high == pytest.approx(-44.0)


def test_spread_needs_two_samples():
    with pytest.raises(plot_threshold.ThresholdRunError):
        plot_threshold.spread([-50.0])


@pytest.mark.parametrize("low, high, room, side", [(-55.0, -46.0, 1.0, "low"), (-54.0, -45.5, 1.5, "high"),
                                                   (-53.0, -43.0, -1.0, "high"), (-57.0, -50.0, -1.0, "low")])
def test_margin_takes_the_nearer_limit(low, high, room, side):
    assert plot_threshold.margin(low, high, (-56.0, -44.0)) == (pytest.approx(room), side)


def test_limits_of_the_specification():
    assert plot_threshold.row_limits() == (-56.0, -44.0)


def test_reads_good_run():
    result = plot_threshold.read_run(CASES / "threshold_run_good")
    assert sorted(result) == ["ss_cold", "tt"]
    assert result["tt"]["samples"] == [-50.0, -48.0, -52.0]
    assert result["ss_cold"]["mean"] == pytest.approx(-46.0)
    assert (result["ss_cold"]["low"], result["ss_cold"]["high"]) == (pytest.approx(-49.0), pytest.approx(-43.0))


@pytest.mark.parametrize("case", ["threshold_run_no_table", "threshold_run_disagrees", "threshold_run_garbled",
                                  "threshold_run_twice", "threshold_run_missing_log", "no_such_run"])
def test_bad_run_fails(case):
    with pytest.raises(plot_threshold.ThresholdRunError):
        plot_threshold.read_run(CASES / case)


@pytest.mark.parametrize("case, status", [("threshold_run_good", 0), ("threshold_run_garbled", 1), ("no_such_run", 1)])
def test_script_status(case, status, tmp_path):
    plot = tmp_path / "threshold.png"
    result = subprocess.run([sys.executable, str(SCRIPTS / "plot_threshold.py"), str(CASES / case), str(plot)],
                            capture_output=True, text=True, check=False)
    assert result.returncode == status
    assert plot.exists() == (status == 0)
