#!/usr/bin/env python3
# Composed wake threshold
import math
import os
import sys
from pathlib import Path

from spice_deck import SimulationError, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCE_OHMS = 200.0

ThresholdError = SimulationError


def emf_to_dbm(emf_volts):
    if not emf_volts > 0:
        raise ThresholdError(f"source amplitude {emf_volts!r} is not positive")
    return 10.0 * math.log10(emf_volts ** 2 / SOURCE_OHMS / 1e-3)


def dbm_to_emf(dbm):
    return math.sqrt(SOURCE_OHMS * 1e-3 * 10.0 ** (dbm / 10.0))


def read_transfer(text, count):
    names = [f"amp_mv_{index}" for index in range(count)]
    names += [f"det_mv_{index}" for index in range(count)]
    figures = read_figures(text, names)
    return [(figures[f"amp_mv_{index}"], figures[f"det_mv_{index}"]) for index in range(count)]


def trip_amplitude(points, trip_mv):
    """IF input amplitude at which DET - DREF first reaches the trip level.

    points are (amplitude, DET - DREF) pairs in any order. The crossing is
    interpolated on log-log scales, where the detector's power law (square
    law at small signal) is a straight line, so that a pure power law gives
    its exact crossing. Both outputs of the segment that holds the crossing
    must be positive for their logarithms.
    """
    signal = sorted((amp, det) for amp, det in points if amp > 0)
    if len(signal) < 2:
        raise ThresholdError("the detector transfer needs two points with signal")
    if trip_mv <= signal[0][1]:
        raise ThresholdError(
            f"trip level {trip_mv:.3f} mV is at or below the smallest measured output {signal[0][1]:.3f} mV")
    for (amp_low, det_low), (amp_high, det_high) in zip(signal, signal[1:]):
        if det_low < trip_mv <= det_high:
            if det_low <= 0:
                raise ThresholdError(
                    f"the transfer point below the trip level has DET - DREF {det_low:.3f} mV, "
                    "not positive, so it can't be interpolated on a log scale")
            share = (math.log(trip_mv) - math.log(det_low)) / (math.log(det_high) - math.log(det_low))
            return math.exp(math.log(amp_low) + share * (math.log(amp_high) - math.log(amp_low)))
    raise ThresholdError(
        f"trip level {trip_mv:.3f} mV is above the largest measured output {signal[-1][1]:.3f} mV")


def compose(gain, points, trip_mv, quiet_mv):
    """Input-referred threshold in dBm and the no-signal margin in mV.

    gain is the IF input amplitude per volt of source EMF, points the
    transfer from the IF input to DET - DREF, trip_mv the comparator trip
    (DET - DREF) and quiet_mv DET - DREF with no signal.
    """
    if not gain > 0:
        raise ThresholdError(f"chain gain {gain!r} is not positive")
    margin = trip_mv - quiet_mv
    amplitude = trip_amplitude(points, trip_mv)
    return {"input_dbm": emf_to_dbm(amplitude / 1e3 / gain), "quiet_margin_mv": margin}


def run_deck(path, header, netlist, workdir):
    name = Path(path).stem
    body = (BENCHES / path).read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    deck = workdir / f"threshold_{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    return run_ngspice(deck, workdir)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"threshold: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        print("threshold: mixer gain to the IF input", flush=True)
        gain_figures = read_figures(run_deck("threshold/gain.sp", header, netlist, workdir),
                                    ["if_input_mv", "source_emf_mv", "iref_ua"])
        gain = gain_figures["if_input_mv"] / gain_figures["source_emf_mv"]

        print("threshold: detector transfer through the IF amplifier", flush=True)
        transfer_text = run_deck("threshold/transfer.sp", header, netlist, workdir)
        count = int(read_figures(transfer_text, ["points"])["points"])
        points = read_transfer(transfer_text, count)
        transfer_figures = read_figures(transfer_text, ["quiet_det_mv", "iref_ua"])
        quiet_mv = transfer_figures["quiet_det_mv"]

        print("threshold: comparator trip", flush=True)
        trip_text = run_deck("comparator.sp", header, netlist, workdir)
        trip_figures = read_figures(trip_text, ["trip_rise_mv", "iref1_ua", "iref2_ua"])
        trip_mv = trip_figures["trip_rise_mv"]

        # Report the least I_REF of the three decks
        iref_ua = min(gain_figures["iref_ua"], transfer_figures["iref_ua"],
                      trip_figures["iref1_ua"], trip_figures["iref2_ua"])

        print(f"mixer_gain_db = {20 * math.log10(gain):.3f}")
        print(f"iref_ua = {iref_ua:.3f}")
        print(f"quiet_det_mv = {quiet_mv:.3f}")
        print(f"trip_mv = {trip_mv:.3f}")
        print(f"quiet_margin_mv = {trip_mv - quiet_mv:.3f}", flush=True)
        result = compose(gain, points, trip_mv, quiet_mv)
        print(f"input_dbm = {result['input_dbm']:.3f}")
    except ThresholdError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
