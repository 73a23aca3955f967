# Average listening current tests
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import listen_current  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_window_charge_over_the_period():
    # 10 nC every 1 ms is 10 uA, and every 2 ms half of it
    assert listen_current.average_current(10000.0, 0.0, 0.0, 1e-3) == pytest.approx(10e-6)
    assert listen_current.average_current(10000.0, 0.0, 0.0, 2e-3) == pytest.approx(5e-6)


def test_off_charge_adds_its_mean_at_any_period():
    # 1 nC over 1 ms with EN low is 1 uA, whatever the period
    for period in (0.5e-3, 1e-3, 4e-3):
        with_off = listen_current.average_current(10000.0, 100.0, 1000.0, period)
        without = listen_current.average_current(10000.0, 100.0, 0.0, period)
        assert with_off - without == pytest.approx(1e-6)


def test_tail_and_window_add():
    assert listen_current.average_current(9000.0, 1000.0, 0.0, 1e-3) == pytest.approx(10e-6)


@pytest.mark.parametrize("window, tail, off, period", [(-1.0, 0.0, 0.0, 1e-3), (1.0, -1.0, 0.0, 1e-3),
                                                       (1.0, 0.0, -1.0, 1e-3), (1.0, 0.0, 0.0, 0.0)])
def test_bad_inputs_fail(window, tail, off, period):
    with pytest.raises(listen_current.ListenError):
        listen_current.average_current(window, tail, off, period)


def test_reads_a_run():
    charges = listen_current.read_corner(CASES / "listen_run", "tt")
    assert charges == {"window_charge_pc": 9700.0, "tail_charge_pc": 30.0, "window_us": 4.9, "off_charge_pc": 60.0}


def test_missing_corner_fails():
    with pytest.raises(listen_current.ListenError):
        listen_current.read_corner(CASES / "listen_run", "ff_hot")


def test_garbled_log_fails(tmp_path):
    enable = tmp_path / "spec" / "enable" / "tt"
    off = tmp_path / "spec" / "off_current" / "tt"
    enable.mkdir(parents=True)
    off.mkdir(parents=True)
    (enable / "run.log").write_text("window_charge_pc = nan\ntail_charge_pc = 30\nwindow_us = 4.9\n")
    (off / "run.log").write_text("off_charge_pc = 60\n")
    with pytest.raises(listen_current.ListenError):
        listen_current.read_corner(tmp_path, "tt")
