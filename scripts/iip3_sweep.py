#!/usr/bin/env python3
# Two-tone IIP3 against tone power
import re
import sys
from pathlib import Path

from rst_table import simple_table
from spice_deck import SimulationError, read_figures

CORNERS = ["tt", "ss_cold", "ff_hot"]
FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_power_dbm_(?P<power>-?[0-9.]+)$")
FIGURES = ["power_in_dbm", "fund_low_dbv", "im3_low_dbv", "fund_high_dbv", "im3_high_dbv",
           "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"]
SIDES = ["low", "high"]
REFERENCE_DBM = -20.0
COMMAND = "make iip3-sweep"

SweepError = SimulationError


def intercept(power_dbm, fund_dbv, im3_dbv):
    """Input intercept of one side, from its fundamental and IM3 lines at one power."""
    return power_dbm + (fund_dbv - im3_dbv) / 2.0


def local_slopes(points):
    """Slope of a line at each of its (power, level) points, from the neighbours."""
    ordered = sorted(points)
    if len(ordered) < 2:
        raise SweepError("a slope needs two points")
    slopes = []
    for index in range(len(ordered)):
        before = ordered[max(index - 1, 0)]
        after = ordered[min(index + 1, len(ordered) - 1)]
        if after[0] == before[0]:
            raise SweepError(f"two points at {after[0]} dBm")
        slopes.append((after[1] - before[1]) / (after[0] - before[0]))
    return {power: slope for (power, _), slope in zip(ordered, slopes)}


def lower_side(point):
    """Side with the lower IIP3, and that IIP3; the low side on a tie."""
    low, high = point["iip3"]["low"], point["iip3"]["high"]
    return ("low", low) if low <= high else ("high", high)


def read_point(log):
    """Line levels and intercepts of one run, checked against the bench's own figures."""
    if not log.is_file():
        raise SweepError(f"{log} is missing")
    figures = read_figures(log.read_text(errors="replace"), FIGURES)
    power = figures["power_in_dbm"]
    point = {"power_in": power, "fund": {}, "im3": {}, "iip3": {}}
    for side in SIDES:
        point["fund"][side] = figures[f"fund_{side}_dbv"]
        point["im3"][side] = figures[f"im3_{side}_dbv"]
        point["iip3"][side] = intercept(power, point["fund"][side], point["im3"][side])

        # Catch a log whose lines and intercepts disagree
        if abs(point["iip3"][side] - figures[f"iip3_{side}_dbm"]) > 0.01:
            raise SweepError(f"{log}: the {side} side's lines give {point['iip3'][side]:.3f} dBm "
                             f"against the bench's {figures[f'iip3_{side}_dbm']:.3f} dBm")
    if abs(lower_side(point)[1] - figures["iip3_dbm"]) > 0.01:
        raise SweepError(f"{log}: the lower side disagrees with the bench's iip3_dbm")
    return point


def collect(runs):
    """Points of every corner found in the run folder, keyed by nominal tone power."""
    if not runs.is_dir():
        raise SweepError(f"no sweep runs in {runs}")
    table = {}
    failures = []
    for folder in sorted(runs.iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        corner, power = match.group("corner"), float(match.group("power"))
        try:
            table.setdefault(corner, {})[power] = read_point(folder / "run.log")
        except SweepError as error:
            failures.append(f"{corner} at {power:+.1f} dBm: {error}")
    if not table and not failures:
        raise SweepError(f"{runs} holds no power sweep runs")
    return table, failures


def add_slopes(points):
    """Local IM3 slope of each side at every point of one corner."""
    for side in SIDES:
        slopes = local_slopes([(point["power_in"], point["im3"][side]) for point in points.values()])
        for point in points.values():
            point.setdefault("slope", {})[side] = slopes[point["power_in"]]


def span_slope(points, side, start, stop):
    """IM3 slope of one side between two nominal powers of the sweep."""
    if start not in points or stop not in points:
        return None
    first, last = points[start], points[stop]
    return (last["im3"][side] - first["im3"][side]) / (last["power_in"] - first["power_in"])


def corner_table(points):
    header = ["tone (dBm)", "fundamental (dBV)", "IM3 (dBV)", "IIP3 (dBm)", "side", "IM3 slope (dB/dB)"]
    rows = []
    for power in sorted(points):
        point = points[power]
        side, iip3 = lower_side(point)
        rows.append([f"{power:.1f}", f"{point['fund'][side]:.2f}", f"{point['im3'][side]:.2f}",
                     f"{iip3:.2f}", side, f"{point['slope'][side]:.2f}"])
    return simple_table(header, rows)


def summary_row(corner, points):
    def figure(power):
        return f"{lower_side(points[power])[1]:.2f}" if power in points else "missing"

    row = [corner, figure(REFERENCE_DBM), figure(-30.0)]
    if REFERENCE_DBM in points:
        side = lower_side(points[REFERENCE_DBM])[0]
        row.append(f"{points[REFERENCE_DBM]['slope'][side]:.2f}")
        spanned = span_slope(points, side, -25.0, -15.0)
        row.append("missing" if spanned is None else f"{spanned:.2f}")
    else:
        row += ["missing", "missing"]
    return row


def reading(table):
    """Sentences on the slope and the power dependence at the reference, from the figures."""
    slopes, moves = [], []
    for points in table.values():
        if REFERENCE_DBM in points:
            side, iip3 = lower_side(points[REFERENCE_DBM])
            slopes.append(points[REFERENCE_DBM]["slope"][side])
            if -30.0 in points:
                moves.append(abs(lower_side(points[-30.0])[1] - iip3))
    if not slopes:
        return []
    text = [f"At -20 dBm the IM3 slope lies between {min(slopes):.2f} and {max(slopes):.2f} dB/dB over the corners"]
    if moves:
        text[0] += ","
        text.append(f"and the IIP3 at -30 dBm is within {max(moves):.2f} dB of the figure at -20 dBm.")
    else:
        text[0] += "."
    return text


def write_document(table, failures, run_folder, path):
    lines = ["IIP3 against tone power", "=======================", "",
             f"Generated by ``{COMMAND}`` (scripts/iip3_sweep.py over the run folder {run_folder}).",
             "The two-tone testbench is run with its own step, reltol, settling and record",
             "at every tone power, with tones at 915 and 920 MHz against the 905 MHz LO.",
             "Fundamentals and IM3 products are differential IF amplitudes in dBV (peak).",
             "Each IIP3 is extrapolated from one point, and the table gives the side",
             "(IM3 at 5 MHz for low, 20 MHz for high) with the lower figure.",
             "The local IM3 slope is taken from the neighbouring points of the same side.", "",
             "The testbench's step, reltol and record were shown converged at -20 dBm.",
             "At -30 dBm and below, the IM3 products lie more than 90 dB under the fundamentals.",
             "There a tenfold tighter reltol moved the typical IIP3 by 0.15 dB at -30 dBm and by",
             "0.75 dB at -35 dBm, so you should read the low end of the sweep as an estimate.", "",
             "The specification's IIP3 is read at -20 dBm per tone.",
             "Where the IM3 slope there is well below 3, the extrapolated figure depends on",
             "the tone power, so you should compare IIP3 figures only at the same power."]
    lines += reading(table) + ["", "Summary", "-------", ""]
    lines += simple_table(["corner", "IIP3 at -20 dBm (dBm)", "IIP3 at -30 dBm (dBm)",
                           "IM3 slope at -20 dBm", "IM3 slope -25 to -15 dBm"],
                          [summary_row(corner, table[corner]) for corner in CORNERS if corner in table])
    for corner in CORNERS:
        if corner not in table:
            continue
        title = f"Corner {corner}"
        lines += ["", title, "-" * len(title), ""] + corner_table(table[corner])
    lines.append("")
    if failures:
        lines += ["Runs that gave no figures:", ""] + [f"- {failure}" for failure in failures] + [""]
    Path(path).write_text("\n".join(lines))


def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = [corner for corner in CORNERS if corner in table]
    figure, axes = plt.subplots(1, len(corners), sharex=True, sharey=True, figsize=(8, 3.6), dpi=100,
                                squeeze=False)
    for axis, corner in zip(axes[0], corners):
        points = table[corner]
        powers = sorted(points)
        tones = [points[power]["power_in"] for power in powers]
        for side, style, marker in (("low", "-", "o"), ("high", "--", "x")):
            axis.plot(tones, [points[power]["fund"][side] for power in powers], style, marker=marker,
                      markersize=3, linewidth=1, color="tab:blue", label=f"fundamental, {side} side")
            axis.plot(tones, [points[power]["im3"][side] for power in powers], style, marker=marker,
                      markersize=3, linewidth=1, color="tab:red", label=f"IM3, {side} side")

        # Draw slope 1 and slope 3 through the reference point
        if REFERENCE_DBM in points:
            point = points[REFERENCE_DBM]
            side, iip3 = lower_side(point)
            reach = [point["power_in"] - 17.0, max(iip3, tones[-1]) + 2.0]
            axis.plot(reach, [point["fund"][side] + (x - point["power_in"]) for x in reach], ":", color="0.4")
            axis.plot(reach, [point["im3"][side] + 3 * (x - point["power_in"]) for x in reach], ":", color="0.4",
                      label="slopes 1 and 3 through -20 dBm")
            axis.plot([iip3], [point["fund"][side] + iip3 - point["power_in"]], "o", color="0.2")
            axis.annotate(f"{iip3:.1f} dBm", (iip3, point["fund"][side] + iip3 - point["power_in"]),
                          textcoords="offset points", xytext=(-58, 4), fontsize=8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("tone power (dBm)", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("IF amplitude (dBV)", fontsize=8)
    axes[0][0].set_ylim(bottom=-150)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="lower center", ncol=5, frameon=False)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path)


def main():
    if len(sys.argv) != 4:
        print("usage: iip3_sweep.py RUN_FOLDER RESULTS_FILE PLOT_FILE", file=sys.stderr)
        return 2
    run_folder = Path(sys.argv[1])
    runs = run_folder / "spec" / "iip3"
    print(f"iip3_sweep: reading {runs}", flush=True)
    try:
        table, failures = collect(runs)
    except SweepError as error:
        print(f"iip3_sweep: {error}", file=sys.stderr)
        return 1

    # Drop a corner too short for a slope
    for corner in list(table):
        if len(table[corner]) < 2:
            failures.append(f"{corner} has {len(table[corner])} good runs, too few for a slope")
            del table[corner]
            continue
        add_slopes(table[corner])

    # Report each corner's figures at the reference
    for corner in CORNERS:
        points = table.get(corner, {})
        if REFERENCE_DBM not in points:
            failures.append(f"{corner} has no run at {REFERENCE_DBM:.1f} dBm")
            continue
        side, iip3 = lower_side(points[REFERENCE_DBM])
        print(f"iip3_sweep: {corner} IIP3 {iip3:.2f} dBm at -20 dBm ({side} side), "
              f"IM3 slope {points[REFERENCE_DBM]['slope'][side]:.2f}", flush=True)

    write_document(table, failures, run_folder, sys.argv[2])
    print(f"iip3_sweep: wrote {sys.argv[2]}", flush=True)
    plot(table, sys.argv[3])
    print(f"iip3_sweep: wrote {sys.argv[3]}", flush=True)
    for failure in failures:
        print(f"iip3_sweep: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
