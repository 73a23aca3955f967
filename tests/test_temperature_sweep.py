# Temperature sweep reader tests
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import temperature_sweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_good_sweep():
    table, failures = temperature_sweep.collect(CASES / "sweep_temperature_good")
    assert failures == []
    assert sorted(table) == [-40.0, 27.0, 105.0]
    assert temperature_sweep.gain_of(table[27.0]) == pytest.approx(9.75)
    assert temperature_sweep.iip3_of(table[-40.0]) == pytest.approx(12.0, abs=1e-6)
    assert temperature_sweep.iip3_of(table[105.0]) == pytest.approx(14.0, abs=1e-6)


@pytest.mark.parametrize("case, gain_temp, iip3_temp", [("sweep_temperature_good", 105.0, -40.0),
                                                        ("sweep_temperature_reversed", -40.0, 105.0)])
def test_least_in_both_orders(case, gain_temp, iip3_temp):
    table, _ = temperature_sweep.collect(CASES / case)
    assert temperature_sweep.least(table, temperature_sweep.gain_of) == (gain_temp, pytest.approx(8.25))
    assert temperature_sweep.least(table, temperature_sweep.iip3_of) == (iip3_temp, pytest.approx(12.0, abs=1e-6))


def test_bad_runs_are_failures():
    table, failures = temperature_sweep.collect(CASES / "sweep_temperature_bad")
    assert len(failures) == 2
    assert any(line.startswith("conv_gain at 27 C") for line in failures)
    assert any(line.startswith("iip3 at 105 C") for line in failures)
    assert "conv_gain" not in table[27.0]


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(temperature_sweep.SweepError):
        temperature_sweep.collect(tmp_path)
    (tmp_path / "spec" / "conv_gain").mkdir(parents=True)
    (tmp_path / "spec" / "iip3").mkdir(parents=True)
    with pytest.raises(temperature_sweep.SweepError):
        temperature_sweep.collect(tmp_path)


@pytest.mark.parametrize("case, status", [("sweep_temperature_good", 0), ("sweep_temperature_bad", 1),
                                          ("no_such_run", 1)])
def test_script_status(case, status, tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "temperature_sweep.py"), str(CASES / case),
                             str(tmp_path / "temperature.rst"), str(tmp_path / "temperature.png")],
                            capture_output=True, text=True, check=False)
    assert result.returncode == status
