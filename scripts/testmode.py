#!/usr/bin/env python3
# Test logic bench and reset test
import os
import re
import subprocess
import sys
from pathlib import Path

from spice_deck import SimulationError, read_figures

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "aldwake_testmode.sv"
MODEL = ROOT / "model" / "aldwake_model.sv"
BENCHES = ROOT / "benches" / "testmode"

CASES = (
    "clean",
    "dropped_bits",
    "dr11_drop_run_end",
    "dr11_drop_run_inside",
    "dr11_wake_high_at_open",
    "dr11_testen_fall_window",
    "dr11_testen_fall_shift",
    "dr11_trst_window",
    "dr11_saturation",
    "ready_low_at_testen",
    "ready_fall_window",
    "ready_fall_shift",
    "burst_while_not_ready",
)
PHASES = ("reset_clock_stopped", "reset_inputs_changing", "released_testen_low")

CASE_LINE = re.compile(r"^case (\S+) (pass|FAIL|blind_spot): (.+)$")
PHASE_LINE = re.compile(
    r"^phase (\S+): of (\d+) samples, TDO unknown in (\d+), TDO_VALID unknown in (\d+), an output high in (\d+)$")

LogicError = SimulationError


def read_bench(text):
    """Case statuses and the failure count of the self-checking bench."""
    if "stopped at the limit" in text:
        raise LogicError("the bench stopped at its cycle limit")
    statuses = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE_LINE.match(line)
        if not match:
            raise LogicError(f"unreadable case line: {line!r}")
        name, status, _ = match.groups()
        if name not in CASES:
            raise LogicError(f"unknown case {name}")
        if name in statuses:
            raise LogicError(f"case {name} printed twice")
        statuses[name] = status
    missing = [name for name in CASES if name not in statuses]
    if missing:
        raise LogicError("missing cases: " + ", ".join(missing))
    failures = read_figures(text, ["failures"])["failures"]
    failed = sum(status == "FAIL" for status in statuses.values())
    if failures != failed:
        raise LogicError(f"the bench counts {failures:g} failures but {failed} cases failed")
    return int(failures), statuses


def read_reset(text):
    """Outputs unknown in any phase of the reset test, summed over the phases."""
    phases = {}
    for line in text.splitlines():
        if not line.startswith("phase "):
            continue
        match = PHASE_LINE.match(line)
        if not match:
            raise LogicError(f"unreadable phase line: {line!r}")
        name = match.group(1)
        if name not in PHASES:
            raise LogicError(f"unknown phase {name}")
        if name in phases:
            raise LogicError(f"phase {name} printed twice")
        samples, tdo_unknown, valid_unknown, _ = (int(value) for value in match.groups()[1:])
        if samples == 0:
            raise LogicError(f"phase {name} took no samples")
        phases[name] = (tdo_unknown > 0) + (valid_unknown > 0)
    missing = [name for name in PHASES if name not in phases]
    if missing:
        raise LogicError("missing phases: " + ", ".join(missing))
    unknown = read_figures(text, ["reset_unknown_outputs"])["reset_unknown_outputs"]
    if unknown != sum(phases.values()):
        raise LogicError(f"the reset test counts {unknown:g} unknown outputs but its phases give {sum(phases.values())}")
    return int(unknown)


def simulate(name, sources, workdir):
    """Compile with Icarus and run, failing on any tool error."""
    image = workdir / f"{name}.vvp"
    log = workdir / f"{name}.log"
    compile_result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                                    capture_output=True, text=True, check=False)
    (workdir / f"{name}_compile.log").write_text(compile_result.stdout + compile_result.stderr)
    if compile_result.returncode != 0:
        raise LogicError(f"iverilog exited {compile_result.returncode} on {name}: {compile_result.stderr.strip()}")
    with open(log, "w") as handle:
        run_result = subprocess.run(["vvp", "-n", str(image)], stdout=handle, stderr=subprocess.STDOUT,
                                    cwd=workdir, check=False)
    text = log.read_text(errors="replace")
    if run_result.returncode != 0:
        raise LogicError(f"vvp exited {run_result.returncode} on {name}; see {log}")
    if "$finish called" not in text:
        raise LogicError(f"{name} ended without $finish; see {log}")
    return text


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "testmode"))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        print("testmode: self-checking bench around the model", flush=True)
        bench_text = simulate("testmode_tb", [RTL, MODEL, BENCHES / "testmode_tb.sv"], workdir)
        failures, _ = read_bench(bench_text)
        for line in bench_text.splitlines():
            if line.startswith("case "):
                print(line)

        print("testmode: reset test", flush=True)
        reset_text = simulate("reset_tb", [RTL, BENCHES / "reset_tb.sv"], workdir)
        unknown = read_reset(reset_text)
        for line in reset_text.splitlines():
            if line.startswith("phase "):
                print(line)

        print(f"failures = {failures}")
        print(f"reset_unknown_outputs = {unknown}", flush=True)
    except (LogicError, OSError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
