# Parallel-device reduction tests
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import reduce_extracted  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def reduced_lines():
    text, before, after = reduce_extracted.reduce_netlist((CASES / "extracted_units.spice").read_text())
    return text.splitlines(), before, after


def device(lines, nets, width=None):
    found = [line for line in lines if line.split()[1:5] == nets
             and (width is None or f" w={width} " in line)]
    assert len(found) == 1, found
    return dict(word.split("=") for word in found[0].split()[6:])


def test_counts_units_and_devices():
    # Seven transistors: three units merge, one dummy goes, three stay apart
    _, before, after = reduced_lines()
    assert (before, after) == (7, 4)


def test_sums_units_in_their_first_orientation():
    # The swapped unit's drain is A, so its source area counts as drain area
    lines, _, _ = reduced_lines()
    merged = device(lines, ["OUT", "G", "A", "VSS"], width=15)
    assert float(merged["w"]) == pytest.approx(15)
    assert merged["nf"] == "3"
    assert float(merged["ad"]) == pytest.approx(1.45 + 1 + 1.45)
    assert float(merged["as"]) == pytest.approx(1.45 + 2 + 1.45)
    assert float(merged["ps"]) == pytest.approx(10.58 + 12 + 10.58)
    assert float(merged["l"]) == pytest.approx(0.15)


def test_keeps_other_widths_and_nets_apart():
    lines, _, _ = reduced_lines()
    assert float(device(lines, ["OUT", "G", "B", "VSS"])["w"]) == pytest.approx(5)
    narrow = [line for line in lines if " w=2 " in line]
    assert len(narrow) == 1


def test_reads_suffixes_and_continuations():
    lines, _, _ = reduced_lines()
    assert float(device(lines, ["OUT", "VDD", "VDD", "VDD"])["ps"]) == pytest.approx(1047.6)


def test_drops_only_the_dummy():
    lines, _, _ = reduced_lines()
    assert not any(line.split()[1:5] == ["VSS"] * 4 for line in lines if line.startswith("X"))


def test_copies_other_elements_unchanged():
    lines, _, _ = reduced_lines()
    for kept in ("X7 A VSS sky130_fd_pr__res_high_po_5p73 l=1.36",
                 "X8 OUT A sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66",
                 "C0 A OUT 1.5e-15", "C1 OUT VSS 2.25e-15", ".ends core"):
        assert kept in lines


def test_garbled_parameter_fails():
    with pytest.raises(reduce_extracted.ReductionError):
        reduce_extracted.reduce_netlist((CASES / "extracted_garbled.spice").read_text())


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "reduce_extracted.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
