#!/usr/bin/env python3
# Average current of duty-cycled listening
import sys
from pathlib import Path

from spice_deck import SimulationError, read_figures

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
OFF_SPAN_S = 1e-3
# EN periods from 100 us to 100 ms, ten a decade
PERIODS_S = [1e-4 * 10 ** (step / 10) for step in range(31)]

ListenError = SimulationError


def average_current(window_pc, tail_pc, off_pc, period_s):
    """Average supply current in A over one period.

    window_pc is the charge from EN's rise to READY plus 2 us, tail_pc that of
    the first microsecond after EN falls, and off_pc that of 1 ms with EN low,
    which is spread evenly over the rest of the period.
    """
    if period_s <= 0:
        raise ListenError("the period must be positive")
    if min(window_pc, tail_pc, off_pc) < 0:
        raise ListenError("a charge is negative")
    return ((window_pc + tail_pc) * 1e-12 + off_pc * 1e-12 / OFF_SPAN_S * period_s) / period_s


def read_corner(run, corner):
    """Charges of one corner from a sign-off run's enable and off-current logs."""
    enable = run / "spec" / "enable" / corner / "run.log"
    off = run / "spec" / "off_current" / corner / "run.log"
    for path in (enable, off):
        if not path.exists():
            raise ListenError(f"{path} is missing")
    charges = read_figures(enable.read_text(errors="replace"), ["window_charge_pc", "tail_charge_pc", "window_us"])
    charges.update(read_figures(off.read_text(errors="replace"), ["off_charge_pc"]))
    return charges


def main():
    if len(sys.argv) not in (3, 4):
        print("usage: listen_current.py SIGNOFF_RUN PLOT [RUN_NAME]", file=sys.stderr)
        return 2
    run, plot = Path(sys.argv[1]), Path(sys.argv[2])
    title = f", run {sys.argv[3]}" if len(sys.argv) == 4 else ""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot

        figure, axes = pyplot.subplots(figsize=(6.0, 3.8))
        for corner in CORNERS:
            charges = read_corner(run, corner)
            print(f"listen_current: {corner} window {charges['window_us']:.2f} us, "
                  f"{charges['window_charge_pc']:.0f} pC, tail {charges['tail_charge_pc']:.1f} pC, "
                  f"off {charges['off_charge_pc']:.1f} pC a ms", flush=True)
            currents = [1e6 * average_current(charges["window_charge_pc"], charges["tail_charge_pc"],
                                              charges["off_charge_pc"], period) for period in PERIODS_S]
            at_1ms = 1e6 * average_current(charges["window_charge_pc"], charges["tail_charge_pc"],
                                           charges["off_charge_pc"], 1e-3)
            print(f"listen_current: {corner} average {at_1ms:.2f} uA at a 1 ms period", flush=True)
            axes.loglog([1e3 * period for period in PERIODS_S], currents, label=f"{corner} ({at_1ms:.1f} uA at 1 ms)")
        axes.set_title(f"one EN window (to READY + 2 us) a period{title}", fontsize=8)
        axes.set_xlabel("EN period (ms)")
        axes.set_ylabel("average supply current (uA)")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(plot, dpi=110)
    except (ListenError, OSError) as error:
        print(f"listen_current: {error}", file=sys.stderr)
        return 1
    print(f"listen_current: plot written to {plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
