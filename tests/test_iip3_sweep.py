# IIP3 sweep arithmetic and run folder tests
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import iip3_sweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def runs(case):
    return CASES / case / "spec" / "iip3"


def test_intercept_of_known_lines():
    # fundamental 70 dB over IM3 at -20 dBm puts the intercept 35 dB higher
    assert iip3_sweep.intercept(-20.0, -33.0, -103.0) == pytest.approx(15.0, abs=1e-9)
    assert iip3_sweep.intercept(-30.0, -43.0, -133.0) == pytest.approx(15.0, abs=1e-9)


def test_intercept_follows_the_ratio_sign():
    # IM3 above the fundamental must give an intercept below the tone power
    assert iip3_sweep.intercept(-20.0, -40.0, -30.0) == pytest.approx(-25.0, abs=1e-9)


def test_slopes_of_straight_lines():
    line = [(power, 3 * power - 43) for power in (-25.0, -22.5, -20.0, -17.5, -15.0)]
    slopes = iip3_sweep.local_slopes(line)
    assert all(slope == pytest.approx(3.0, abs=1e-9) for slope in slopes.values())
    fundamental = [(power, power - 13) for power in (-15.0, -25.0, -20.0)]
    assert all(slope == pytest.approx(1.0, abs=1e-9) for slope in iip3_sweep.local_slopes(fundamental).values())


def test_slope_is_local():
    # a line that bends from slope 1 to slope 3 at -20 dBm
    line = [(-25.0, -80.0), (-20.0, -75.0), (-15.0, -60.0)]
    slopes = iip3_sweep.local_slopes(line)
    assert slopes[-25.0] == pytest.approx(1.0)
    assert slopes[-20.0] == pytest.approx(2.0)
    assert slopes[-15.0] == pytest.approx(3.0)


def test_slope_needs_two_points():
    with pytest.raises(iip3_sweep.SweepError):
        iip3_sweep.local_slopes([(-20.0, -100.0)])


@pytest.mark.parametrize("low, high, side, value", [(12.0, 15.0, "low", 12.0), (15.0, 12.0, "high", 12.0)])
def test_lower_side_in_both_orders(low, high, side, value):
    assert iip3_sweep.lower_side({"iip3": {"low": low, "high": high}}) == (side, value)


def test_reads_good_sweep():
    table, failures = iip3_sweep.collect(runs("sweep_good"))
    assert failures == []
    assert sorted(table) == ["ss_cold", "tt"]
    assert sorted(table["tt"]) == [-25.0, -20.0, -15.0]
    for corner in table:
        iip3_sweep.add_slopes(table[corner])

    # High side lower at tt, low side lower at ss_cold
    assert iip3_sweep.lower_side(table["tt"][-20.0]) == ("high", pytest.approx(12.0, abs=1e-6))
    assert iip3_sweep.lower_side(table["ss_cold"][-20.0]) == ("low", pytest.approx(12.0, abs=1e-6))
    assert table["tt"][-20.0]["iip3"]["low"] == pytest.approx(15.0, abs=1e-6)
    assert table["tt"][-20.0]["slope"]["high"] == pytest.approx(3.0, abs=1e-6)
    assert iip3_sweep.span_slope(table["tt"], "low", -25.0, -15.0) == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("case", ["sweep_garbled", "sweep_mismatched", "sweep_missing"])
def test_bad_runs_are_failures(case):
    table, failures = iip3_sweep.collect(runs(case))
    assert failures
    assert all(not points for points in table.values())


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(iip3_sweep.SweepError):
        iip3_sweep.collect(tmp_path / "spec" / "iip3")
    (tmp_path / "spec" / "iip3").mkdir(parents=True)
    with pytest.raises(iip3_sweep.SweepError):
        iip3_sweep.collect(tmp_path / "spec" / "iip3")


@pytest.mark.parametrize("case", ["sweep_garbled", "sweep_missing", "no_such_run"])
def test_script_exits_non_zero(case, tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "iip3_sweep.py"), str(CASES / case),
                             str(tmp_path / "sweep.rst"), str(tmp_path / "sweep.png")],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
