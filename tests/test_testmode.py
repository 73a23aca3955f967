# Test logic report tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import testmode  # noqa: E402
import testmode_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case_text(name):
    return (CASES / name).read_text()


# Bench and reset test
def test_clean_bench_log():
    failures, statuses = testmode.read_bench(case_text("testmode_bench_good.log"))
    assert failures == 0
    assert statuses["dr11_drop_run_end"] == "blind_spot"
    assert statuses["dr11_saturation"] == "pass"
    assert statuses["ready_fall_shift"] == "pass"
    assert len(statuses) == len(testmode.CASES)


def test_failed_case_is_counted():
    # the planted fault also counts the burst across READY's rise
    failures, statuses = testmode.read_bench(case_text("testmode_bench_fault.log"))
    assert failures == 2
    assert statuses["dr11_wake_high_at_open"] == "FAIL"
    assert statuses["burst_while_not_ready"] == "FAIL"
    assert statuses["clean"] == "pass"
    assert statuses["ready_fall_window"] == "pass"


@pytest.mark.parametrize("case", [
    "testmode_bench_garbled.log",
    "testmode_bench_missing.log",
    "testmode_bench_miscount.log",
    "testmode_bench_limit.log",
])
def test_bad_bench_log_fails(case):
    with pytest.raises(testmode.LogicError):
        testmode.read_bench(case_text(case))


def test_log_without_ready_cases_fails():
    ready_cases = ("ready_low_at_testen", "ready_fall_window", "ready_fall_shift", "burst_while_not_ready")
    lines = [line for line in case_text("testmode_bench_good.log").splitlines()
             if not line.startswith(tuple(f"case {name} " for name in ready_cases))]
    assert len(lines) == len(testmode.CASES) - len(ready_cases) + 2
    with pytest.raises(testmode.LogicError):
        testmode.read_bench("\n".join(lines) + "\n")


def test_bench_case_twice_fails():
    text = case_text("testmode_bench_good.log")
    first = text.splitlines()[0]
    with pytest.raises(testmode.LogicError):
        testmode.read_bench(first + "\n" + text)


def test_clean_reset_log():
    assert testmode.read_reset(case_text("testmode_reset_good.log")) == 0


def test_unknown_outputs_are_counted():
    # TDO unknown in all three phases, TDO_VALID in none
    assert testmode.read_reset(case_text("testmode_reset_unknown.log")) == 3


@pytest.mark.parametrize("case", ["testmode_reset_garbled.log", "testmode_reset_missing.log"])
def test_bad_reset_log_fails(case):
    with pytest.raises(testmode.LogicError):
        testmode.read_reset(case_text(case))


def test_reset_count_must_match_phases():
    text = case_text("testmode_reset_unknown.log").replace("reset_unknown_outputs = 3", "reset_unknown_outputs = 0")
    with pytest.raises(testmode.LogicError):
        testmode.read_reset(text)


def test_empty_logs_fail():
    with pytest.raises(testmode.LogicError):
        testmode.read_bench("")
    with pytest.raises(testmode.LogicError):
        testmode.read_reset("")


# Flow timing
def test_known_corner_timing():
    slow = testmode_flow.read_corner_timing(case_text("testmode_timing_slow.log"))
    assert slow == {"corner": "slow", "setup_ns": 75.5824, "hold_ns": 1.7259, "antenna": 0}
    fast = testmode_flow.read_corner_timing(case_text("testmode_timing_fast.log"))
    assert fast == {"corner": "fast", "setup_ns": 78.4566, "hold_ns": 0.1995, "antenna": 0}


def test_worse_corner_is_taken_in_either_order():
    # setup is worse at the slow corner, hold at the fast one
    slow = testmode_flow.read_corner_timing(case_text("testmode_timing_slow.log"))
    fast = testmode_flow.read_corner_timing(case_text("testmode_timing_fast.log"))
    for reports in ([slow, fast], [fast, slow]):
        worst = testmode_flow.worst_timing(reports)
        assert worst["setup_ns"] == pytest.approx(75.5824)
        assert worst["hold_ns"] == pytest.approx(0.1995)


def test_swapped_corner_slacks():
    # the same figures with the corners' slacks exchanged
    slow = {"corner": "slow", "setup_ns": 78.4566, "hold_ns": 0.1995, "antenna": 0}
    fast = {"corner": "fast", "setup_ns": 75.5824, "hold_ns": 1.7259, "antenna": 0}
    for reports in ([slow, fast], [fast, slow]):
        worst = testmode_flow.worst_timing(reports)
        assert worst["setup_ns"] == pytest.approx(75.5824)
        assert worst["hold_ns"] == pytest.approx(0.1995)


def test_negative_slack_is_worst():
    text = case_text("testmode_timing_fast.log").replace("worst slack min 0.1995", "worst slack min -0.2500")
    fast = testmode_flow.read_corner_timing(text)
    slow = testmode_flow.read_corner_timing(case_text("testmode_timing_slow.log"))
    assert testmode_flow.worst_timing([slow, fast])["hold_ns"] == pytest.approx(-0.25)


def test_antenna_violations_are_read():
    text = case_text("testmode_timing_slow.log").replace("Found 0 net violations", "Found 2 net violations")
    text = text.replace("Found 0 pin violations", "Found 3 pin violations")
    assert testmode_flow.read_corner_timing(text)["antenna"] == 5


@pytest.mark.parametrize("case", ["testmode_timing_garbled.log", "testmode_timing_missing.log"])
def test_bad_timing_report_fails(case):
    with pytest.raises(testmode_flow.FlowError):
        testmode_flow.read_corner_timing(case_text(case))


def test_timing_line_twice_fails():
    text = case_text("testmode_timing_slow.log") + "worst slack max 12.0\n"
    with pytest.raises(testmode_flow.FlowError):
        testmode_flow.read_corner_timing(text)


def test_missing_or_repeated_corner_fails():
    slow = testmode_flow.read_corner_timing(case_text("testmode_timing_slow.log"))
    fast = testmode_flow.read_corner_timing(case_text("testmode_timing_fast.log"))
    with pytest.raises(testmode_flow.FlowError):
        testmode_flow.worst_timing([slow])
    with pytest.raises(testmode_flow.FlowError):
        testmode_flow.worst_timing([slow, slow])
    with pytest.raises(testmode_flow.FlowError):
        testmode_flow.worst_timing([slow, fast, fast])


# Flow routing
def test_last_route_count_is_taken():
    # the iterations leave 68, 21, 7 and then 0 violations
    assert testmode_flow.read_route_violations(case_text("testmode_route.log"), "") == 0


def test_route_report_entries_count():
    log = case_text("testmode_route.log")
    assert testmode_flow.read_route_violations(log, case_text("testmode_route_drc.rpt")) == 2


def test_route_log_without_count_fails():
    with pytest.raises(testmode_flow.FlowError):
        testmode_flow.read_route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# Layout DRC
def test_clean_layout_report():
    assert testmode_flow.read_layout_violations(case_text("testmode_drc_clean.xml")) == 0


def test_layout_items_are_counted():
    assert testmode_flow.read_layout_violations(case_text("testmode_drc_two.xml")) == 2


@pytest.mark.parametrize("case", ["testmode_drc_garbled.xml", "testmode_drc_no_items.xml"])
def test_bad_layout_report_fails(case):
    with pytest.raises(testmode_flow.FlowError):
        testmode_flow.read_layout_violations(case_text(case))


def test_layout_report_without_rules_fails():
    text = case_text("testmode_drc_clean.xml")
    start = text.index(" <categories>")
    end = text.index(" </categories>\n <cells>") + len(" </categories>\n")
    with pytest.raises(testmode_flow.FlowError):
        testmode_flow.read_layout_violations(text[:start] + text[end:])


def test_one_thread_deck(tmp_path):
    deck = tmp_path / "kit.lydrc"
    deck.write_text("source($in_gds)\nthreads(4)\nreport($report_file)\n")
    copy = testmode_flow.one_thread_deck(deck, tmp_path / "copy.lydrc")
    assert copy.read_text() == "source($in_gds)\nthreads(1)\nreport($report_file)\n"
    deck.write_text("source($in_gds)\nthreads(8)\n")
    with pytest.raises(testmode_flow.FlowError):
        testmode_flow.one_thread_deck(deck, tmp_path / "other.lydrc")
