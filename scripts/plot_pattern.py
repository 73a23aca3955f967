#!/usr/bin/env python3
# Pattern bit decisions and plot
import math
import sys
from pathlib import Path


def read_decisions(log_text):
    rows = {}
    for line in log_text.splitlines():
        line = line.strip().strip('"')
        for label in ("sent", "received"):
            prefix = f"pattern: {label}"
            if line.startswith(prefix):
                rows[label] = [int(round(float(value))) for value in line[len(prefix):].split()]
    if set(rows) != {"sent", "received"} or len(rows["sent"]) != len(rows["received"]):
        raise ValueError("the pattern log has no complete sent and received lines")
    return rows["sent"], rows["received"]


def read_wave(path):
    times, envelope, wake = [], [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4:
            continue
        times.append(float(fields[0]) * 1e6)
        envelope.append(float(fields[1]))
        wake.append(float(fields[3]))
    if not times:
        raise ValueError(f"{path} holds no samples")
    return times, envelope, wake


def main(log_path, wave_path, png_path):
    sent, received = read_decisions(Path(log_path).read_text())

    # Print each bit
    for index, (bit_sent, bit_received) in enumerate(zip(sent, received), start=1):
        verdict = "ok" if bit_sent == bit_received else "ERROR"
        print(f"bit {index}: sent {bit_sent}, WAKE {bit_received}  {verdict}")
    errors = sum(a != b for a, b in zip(sent, received))
    print(f"{errors} bit errors in {len(sent)}")

    # Plot envelope and WAKE
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times, envelope, wake = read_wave(wave_path)
    power = [10 * math.log10(max(value, 1e-9) ** 2 / 200 / 1e-3) for value in envelope]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    top.plot(times, power, color="tab:blue")
    top.set_ylabel("RF (dBm)")
    top.set_ylim(-65, -35)
    top.grid(True, alpha=0.3)
    bottom.plot(times, wake, color="tab:red")
    bottom.set_ylabel("WAKE (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("aldwake pattern 10110010 at typical", fontsize=10)
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path)
    print(f"plot written to {png_path}")
    return 1 if errors else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_pattern.py RUN_LOG WAVE_TXT PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
