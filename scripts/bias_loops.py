#!/usr/bin/env python3
# Bias loop phase margins
import os
import re
import sys
from pathlib import Path

from spice_deck import SimulationError, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias_loops.sp"

# Each loop is opened at one device's gate: (name, device, net the gate sits on,
# deck node that carries that net)
LOOPS = [
    ("falling", "XMF2", "FD", "loop_ret"),
    ("vgm", "XMM", "VGM", "vgm"),
    ("vaux", "XMA", "VAUX", "vaux"),
]
GATE = 2


LoopError = SimulationError


def bias_cell(netlist):
    """Lines of the aldwake_bias subcircuit, with continuations joined."""
    lines = []
    for raw in netlist.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "aldwake_bias":
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise LoopError(f"no complete subcircuit aldwake_bias in {netlist}")


def open_loop(cell, device, net):
    """Copy of the bias cell with the device's gate moved from net to LOOP_FWD."""
    header = cell[0].split()
    if header[1].lower() != "aldwake_bias":
        raise LoopError("the bias cell does not start with its .subckt line")
    out = [" ".join([header[0], "aldwake_bias_open"] + header[2:] + ["LOOP_RET", "LOOP_FWD"])]
    moved = 0
    for line in cell[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            out.append(line)
            continue
        if words[0].upper() == device:
            if len(words) <= GATE or words[GATE].upper() != net:
                raise LoopError(f"{device}'s gate is not on {net}: {line}")
            words[GATE] = "LOOP_FWD"
            moved += 1
        words = ["LOOP_RET" if word.upper() == net else word for word in words]
        out.append(" ".join(words))
    if moved != 1:
        raise LoopError(f"found {device} {moved} times in the bias cell")
    return "\n".join(out) + "\n"


def run_loop(name, device, net, node, header, netlist, workdir):
    cell = workdir / f"bias_open_{name}.spice"
    cell.write_text(open_loop(bias_cell(netlist), device, net))
    body = DECK.read_text().replace("$ROOT", str(ROOT))
    body = re.sub(r"\bloop_ret\b", node, body)
    title, _, rest = body.partition("\n")
    deck = workdir / f"bias_loop_{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n.include {cell}\n{rest}")
    text = run_ngspice(deck, workdir)
    figures = read_figures(text, ["iref_ua", "dc_loop_gain_db", "dc_loop_phase_deg",
                                  "unity_gain_mhz", "phase_margin_deg"])
    # Reject a loop whose return ratio is not negative feedback at DC
    if abs(figures["dc_loop_phase_deg"]) > 45:
        raise LoopError(f"{name} loop has {figures['dc_loop_phase_deg']:.1f} deg at DC, "
                        "so it is not the negative-feedback loop expected")
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"bias_loops: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    iref_ua = []
    try:
        for name, device, net, node in LOOPS:
            print(f"bias_loops: {name} loop opened at the gate of {device}", flush=True)
            figures = run_loop(name, device, net, node, header, netlist, workdir)
            iref_ua.append(figures["iref_ua"])
            print(f"{name}_dc_gain_db = {figures['dc_loop_gain_db']:.2f}")
            print(f"{name}_unity_mhz = {figures['unity_gain_mhz']:.3f}")
            print(f"{name}_phase_margin_deg = {figures['phase_margin_deg']:.2f}", flush=True)
    except LoopError as error:
        print(f"bias_loops: {error}", file=sys.stderr)
        return 1
    print(f"iref_ua = {min(iref_ua):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
