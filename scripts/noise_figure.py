#!/usr/bin/env python3
# Static-state noise figure estimate
import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 100.0
STATES = ("first", "second")

# Drop the core's nfet flicker terms
# The transconductor's flicker noise is commutated to the LO harmonics and does
# not reach the IF of a balanced mixer, but a static quad passes it straight
# through. The quad's own terms go too, because a static state passes them at
# well under 1% of the output noise. The pfet loads' flicker stays.
TRANSCONDUCTOR_FLICKER = re.compile(r"^onoise\.m\.xcore\.[^=\s]*\.msky130_fd_pr__nfet_01v8\.1overf$")
VECTOR = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


def read_vectors(text):
    """Take every 'name = value' line of an ngspice print, each name once."""
    found = {}
    for line in text.splitlines():
        match = VECTOR.match(line)
        if not match:
            continue
        name, raw = match.groups()
        value = raw.split(",")[0]
        if name in found:
            raise NoiseError(f"vector {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise NoiseError(f"vector {name} is not a number: {raw!r}") from None
        if not math.isfinite(number):
            raise NoiseError(f"vector {name} is not finite: {raw!r}")
        found[name] = number
    return found


def read_gains(log_text):
    """Static-state transfer of each state, referred to the RF frequency."""
    gains = {}
    for state in STATES:
        values = re.findall(rf"^\s*gain_{state}\s*=\s*(\S+)\s*$", log_text, re.M)
        if len(values) != 1:
            raise NoiseError(f"gain_{state} is printed {len(values)} times, not once")
        try:
            gains[state] = float(values[0])
        except ValueError:
            raise NoiseError(f"gain_{state} is not a number: {values[0]!r}") from None
        if not gains[state] > 0:
            raise NoiseError(f"gain_{state} is not positive: {values[0]!r}")
    return gains


def output_density(vectors):
    """Output noise density in V/rtHz less the transconductor's flicker terms."""
    if "onoise_spectrum" not in vectors:
        raise NoiseError("the noise print has no onoise_spectrum")
    total = vectors["onoise_spectrum"] ** 2
    dropped = [name for name in vectors if TRANSCONDUCTOR_FLICKER.match(name)]
    if not dropped:
        raise NoiseError("the noise print has no flicker terms of the core's nfet_01v8 devices")
    flicker = sum(vectors[name] ** 2 for name in dropped)
    if flicker >= total:
        raise NoiseError("the dropped flicker terms exceed the total output noise")
    return math.sqrt(total - flicker), len(dropped)


def noise_figure(densities, gains):
    """DSB noise figure in dB from the two static states.

    A hard-switched quad passes the source noise of every LO harmonic, while
    the DSB signal sees (2/pi)^2 of the static gain in each sideband, hence
    pi^2/8 over the static figure.
    """
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS
    out_mean = sum(density ** 2 for density in densities) / len(densities)
    gain_mean = sum(gains) / len(gains)
    static = 10 * math.log10(out_mean / gain_mean ** 2 / source)
    return static, static + 10 * math.log10(math.pi ** 2 / 8)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print("noise: reading the static-state prints", flush=True)
        log = folder / "run.log"
        if not log.exists():
            raise NoiseError(f"{log} is missing")
        gains = read_gains(log.read_text(errors="replace"))
        densities = []
        for state in STATES:
            path = folder / f"noise_{state}.txt"
            if not path.exists():
                raise NoiseError(f"{path} is missing")
            density, count = output_density(read_vectors(path.read_text(errors="replace")))
            print(f"noise: {state} state, {count} flicker terms dropped, {density:.4g} V/rtHz", flush=True)
            densities.append(density)
        static, dsb = noise_figure(densities, [gains[state] for state in STATES])
        print(f"nf_static_db = {static:.3f}")
        print(f"nf_dsb_db = {dsb:.3f}")
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
