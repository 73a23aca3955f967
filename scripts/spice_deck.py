#!/usr/bin/env python3
# Deck runs for command benches
import math
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


def read_figures(text, names):
    """Take each named figure exactly once from simulator output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        if name in found:
            raise SimulationError(f"figure {name} printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise SimulationError(f"figure {name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is not finite: {raw!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing figures: " + ", ".join(missing))
    return found


def run_ngspice(deck, workdir):
    """Run one deck in batch and return its log, failing on any ngspice error."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=workdir, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck.name}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "no such vector" in lowered:
            raise SimulationError(f"{deck.name}: {line.strip()}")
    return text
