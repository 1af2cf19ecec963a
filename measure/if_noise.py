#!/usr/bin/env python3
"""IF noise density of the noise transient against the folded term of the noise figure estimate."""

import argparse
import math
import os
import re
import sys

import numpy as np


class RecordError(ValueError):
    pass


# RAW FILE

def read_raw(path):
    """Reads a real ngspice raw file written with filetype binary."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise RecordError(f"{path}: not a binary raw file")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise RecordError(f"{path}: complex data")
    count = points = None
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise RecordError(f"{path}: unreadable header")
    data = np.frombuffer(content[marker + len("Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise RecordError(f"{path}: {data.size} values for {count} variables and {points} points")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_figures(path, names):
    """Figures the deck printed as 'name = number' in its log."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in names:
                figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)} printed")
    return figures


# SPECTRUM

def one_sided_psd(time, voltage):
    """Periodogram of the record with its mean and slope removed, rectangular window."""
    step = np.diff(time)
    if np.ptp(step) > 1e-6 * step.mean():
        raise RecordError("record is not on a uniform grid")
    count = len(time) - 1
    span = count * step.mean()
    samples = voltage[:count] - np.polyval(np.polyfit(time[:count], voltage[:count], 1), time[:count])
    spectrum = np.fft.rfft(samples) * step.mean()
    return span, 2.0 * np.abs(spectrum) ** 2 / span


def band_bins(span, low, high, clock):
    """Bins from low to high, both ends included, less those on a harmonic of the clock."""
    index = np.arange(math.ceil(low * span - 1e-6), math.floor(high * span + 1e-6) + 1)

    # The clock's kickback puts a line on each of its harmonics, far above the noise.
    period = clock * span
    harmonic = np.abs(index - np.round(index / period) * period) < 0.5
    index = index[~harmonic]
    if index.size < 2:
        raise RecordError(f"fewer than two bins from {low:g} to {high:g} Hz")
    return index, int(harmonic.sum())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--data", default=os.path.join(folder, "noise_transient.raw"))
    parser.add_argument("--log", default=os.path.join(folder, "run.log"))
    parser.add_argument("--fs", type=float, required=True, help="sampling clock, Hz")
    parser.add_argument("--fif", type=float, required=True, help="IF of the estimate, Hz")
    parser.add_argument("--band", type=float, nargs=2, default=(1e6, 3e6), help="IF band averaged, Hz")
    parser.add_argument("--tank-band", type=float, nargs=2, default=(424e6, 444e6),
                        help="band of the tank check, Hz; the deck's tank_band_nv must use the same")
    args = parser.parse_args(argv)

    try:
        figures = read_figures(args.log, ("if_predicted_nv", "tank_band_nv"))
        wave = read_raw(args.data)
        for name in ("time", "v(tank)", "v(ifout)"):
            if name not in wave:
                raise RecordError(f"{args.data}: no vector {name}")
        span, if_psd = one_sided_psd(wave["time"], wave["v(ifout)"])
        _, tank_psd = one_sided_psd(wave["time"], wave["v(tank)"])
        index, _ = band_bins(span, *args.band, args.fs)
        tank_index, tank_lines = band_bins(span, *args.tank_band, args.fs)
    except (RecordError, OSError) as error:
        print(f"if_noise: {error}", file=sys.stderr)
        return 1

    # hold droop over the band
    # The estimate's gain is taken at the IF alone, so the zero-order hold's droop across the band is
    # carried to each bin before the prediction is averaged.
    droop = np.sinc(index / span / args.fs) ** 2 / np.sinc(args.fif / args.fs) ** 2
    predicted = (figures["if_predicted_nv"] * 1e-9) ** 2 * droop.mean()
    values = if_psd[index]
    measured = values.mean()

    # scatter of single bins and one sigma of their mean
    scatter_db = float(np.std(10.0 * np.log10(values / measured)))
    uncertainty_db = 10.0 * math.log10(1.0 + np.std(values) / measured / math.sqrt(values.size))

    tank_values = tank_psd[tank_index]
    tank_measured = tank_values.mean()
    tank_predicted = (figures["tank_band_nv"] * 1e-9) ** 2

    print(f"record_us = {span * 1e6:.4f}")
    print(f"bins = {values.size}")
    print(f"if_measured_nv = {math.sqrt(measured) * 1e9:.4f}")
    print(f"if_band_predicted_nv = {math.sqrt(predicted) * 1e9:.4f}")
    print(f"droop_db = {10.0 * math.log10(droop.mean()):.4f}")
    print(f"ratio_db = {10.0 * math.log10(measured / predicted):.4f}")
    print(f"bin_scatter_db = {scatter_db:.4f}")
    print(f"mean_uncertainty_db = {uncertainty_db:.4f}")
    print(f"tank_bins = {tank_values.size}")
    print(f"tank_lines_left_out = {tank_lines}")
    print(f"tank_measured_nv = {math.sqrt(tank_measured) * 1e9:.4f}")
    print(f"tank_ratio_db = {10.0 * math.log10(tank_measured / tank_predicted):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
