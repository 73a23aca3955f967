# Pattern decision reader tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_pattern  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_decisions():
    sent, received = plot_pattern.read_decisions((CASES / "pattern_one_error.log").read_text())
    assert sent == [1, 0, 1, 1, 0, 0, 1, 0]
    assert received == [1, 0, 1, 0, 0, 0, 1, 0]


def test_truncated_log_fails():
    text = (CASES / "pattern_one_error.log").read_text()
    truncated = "\n".join(line for line in text.splitlines() if "received" not in line)
    with pytest.raises(ValueError):
        plot_pattern.read_decisions(truncated)


def test_short_received_line_fails():
    text = "pattern: sent     1 0 1 1\npattern: received 1 0 1\n"
    with pytest.raises(ValueError):
        plot_pattern.read_decisions(text)
