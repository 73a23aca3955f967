#!/usr/bin/env python3
# Threshold over mismatch samples
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

from spice_deck import SimulationError, read_figures

ROOT = Path(__file__).resolve().parent.parent
LIMITS_FILE = ROOT / "signoff" / "aldwake.limits.toml"
ROW = "wake_threshold"
FIGURE = "input_dbm"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_sample_(?P<sample>[0-9]+)$")
STATISTIC = re.compile(r"^(?P<corner>[a-z_]+), 3sigma of (?P<count>[0-9]+) samples$")

ThresholdRunError = SimulationError


def row_limits(path=LIMITS_FILE):
    """Least and greatest threshold of the specification's row."""
    try:
        settings = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ThresholdRunError(f"cannot read the limits in {path}: {error}") from None
    for row in settings.get("spec", []):
        if row.get("name") == ROW:
            if "min" not in row or "max" not in row:
                raise ThresholdRunError(f"the row {ROW} in {path} lacks min or max")
            return float(row["min"]), float(row["max"])
    raise ThresholdRunError(f"{path} has no row {ROW}")


def spread(values):
    """Mean and the 3-sigma bounds, with the sample standard deviation that the sign-off statistic takes."""
    if len(values) < 2:
        raise ThresholdRunError("a spread needs two samples")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, mean - 3 * sigma, mean + 3 * sigma


def margin(low, high, limits):
    """Distance of the nearer 3-sigma bound inside the limits (negative outside), and which bound it is."""
    below, above = low - limits[0], limits[1] - high
    return (below, "low") if below <= above else (above, "high")


def read_samples(run_folder):
    """Each corner's thresholds from the sample runs' command logs, in sample order."""
    runs = Path(run_folder) / "spec" / "threshold"
    if not runs.is_dir():
        raise ThresholdRunError(f"no threshold runs in {runs}")
    found = {}
    for folder in runs.iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if not match:
            continue
        log = folder / "command.log"
        if not log.is_file():
            raise ThresholdRunError(f"{log} is missing")
        try:
            value = read_figures(log.read_text(errors="replace"), [FIGURE])[FIGURE]
        except SimulationError as error:
            raise ThresholdRunError(f"{log}: {error}") from None
        found.setdefault(match.group("corner"), {})[int(match.group("sample"))] = value
    if not found:
        raise ThresholdRunError(f"{runs} holds no sample runs")
    return {corner: [samples[index] for index in sorted(samples)] for corner, samples in found.items()}


def read_statistics(run_folder):
    """Each corner's 3-sigma bounds and sample count, as the sign-off table gives them."""
    table = Path(run_folder) / "spec" / "values.csv"
    if not table.is_file():
        raise ThresholdRunError(f"{table} is missing")
    bounds = {}
    with open(table, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ThresholdRunError(f"{table} has no row, where and value columns")
        for entry in reader:
            if entry["row"] != ROW:
                continue
            match = STATISTIC.match(entry["where"])
            if not match:
                raise ThresholdRunError(f"{table}: cannot read where {entry['where']!r} of {ROW}")
            try:
                value = float(entry["value"])
            except ValueError:
                raise ThresholdRunError(f"{table}: {ROW} value {entry['value']!r} is not a number") from None
            corner = match.group("corner")
            bounds.setdefault(corner, {"count": int(match.group("count")), "values": []})["values"].append(value)
    if not bounds:
        raise ThresholdRunError(f"{table} has no {ROW} values")
    return bounds


def read_run(run_folder):
    """Samples and spread of each corner, the samples checked against the sign-off table."""
    samples = read_samples(run_folder)
    bounds = read_statistics(run_folder)
    if set(samples) != set(bounds):
        raise ThresholdRunError(f"sample runs at {sorted(samples)} but table values at {sorted(bounds)}")
    result = {}
    for corner, values in samples.items():
        mean, low, high = spread(values)
        table = bounds[corner]
        if table["count"] != len(values):
            raise ThresholdRunError(f"{corner}: {len(values)} sample logs but the table counts {table['count']}")
        if len(table["values"]) != 2 or max(abs(a - b) for a, b in zip(sorted(table["values"]), (low, high))) > 1e-6:
            raise ThresholdRunError(f"{corner}: the samples give {low:.3f} to {high:.3f} dBm, "
                                    f"the table {table['values']}")
        result[corner] = {"samples": values, "mean": mean, "low": low, "high": high}
    return result


def plot(result, limits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = [corner for corner in CORNERS if corner in result] + sorted(set(result) - set(CORNERS))
    figure, axis = plt.subplots(figsize=(8, 1.2 + 0.7 * len(corners)), dpi=100)
    for row, corner in enumerate(corners):
        entry = result[corner]
        count = len(entry["samples"])

        # Spread the samples over the row to keep them apart
        offsets = [0.25 * (((index * 7) % count) / max(count - 1, 1) - 0.5) for index in range(count)]
        axis.plot(entry["samples"], [row + offset for offset in offsets], "o", markersize=3.5,
                  color="tab:blue", alpha=0.7, label="sample" if row == 0 else None)
        axis.plot([entry["mean"]] * 2, [row - 0.3, row + 0.3], color="black", linewidth=2,
                  label="mean" if row == 0 else None)
        for bound in (entry["low"], entry["high"]):
            axis.plot([bound] * 2, [row - 0.3, row + 0.3], color="tab:orange", linewidth=2,
                      label="mean ± 3 sigma" if row == 0 and bound == entry["low"] else None)
        axis.plot([entry["low"], entry["high"]], [row, row], color="tab:orange", linewidth=0.8)
    for limit in limits:
        axis.axvline(limit, color="tab:red", linestyle="--", linewidth=1.2,
                     label="limits" if limit == limits[0] else None)
    axis.set_yticks(range(len(corners)), corners)
    axis.set_ylim(-0.6, len(corners) - 0.4)
    everything = [value for entry in result.values() for value in entry["samples"] + [entry["low"], entry["high"]]]
    axis.set_xlim(min(limits[0], *everything) - 2, max(limits[1], *everything) + 2)
    axis.set_xlabel("wake threshold (dBm at the RF input)")
    axis.grid(True, axis="x", alpha=0.3)
    axis.legend(fontsize=7, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=4, frameon=False)
    figure.tight_layout()
    figure.savefig(path)


def main():
    if len(sys.argv) != 3:
        print("usage: plot_threshold.py RUN_FOLDER PLOT_FILE", file=sys.stderr)
        return 2
    run_folder = Path(sys.argv[1])
    print(f"plot_threshold: reading {run_folder / 'spec'}", flush=True)
    try:
        limits = row_limits()
        result = read_run(run_folder)
    except ThresholdRunError as error:
        print(f"plot_threshold: {error}", file=sys.stderr)
        return 1

    # Report each corner against the limits
    for corner, entry in result.items():
        room, side = margin(entry["low"], entry["high"], limits)
        print(f"plot_threshold: {corner} {len(entry['samples'])} samples, mean {entry['mean']:.2f} dBm, "
              f"3 sigma {entry['low']:.2f} to {entry['high']:.2f} dBm, {room:.2f} dB inside on the {side} side",
              flush=True)

    plot(result, limits, sys.argv[2])
    print(f"plot_threshold: wrote {sys.argv[2]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
