#!/usr/bin/env python3
"""Hold-drive power of the track/hold, measured from the simulated hold-node waveform.

The closed form is that of H. Sato and H. Kobayashi, "Dynamic Power Dissipation of Track/Hold
Circuit", Section 2, Eq. (1). The driver supplies every positive step of charge on the hold
capacitor from the supply and returns every negative step to ground, so the power is the supply
voltage times the charge drawn per unit time.

Only charge that passes the switch while it tracks is counted. In hold, the carrier still reaches
the hold node through the off switch's drain-source capacitance, and that ripple is no hold drive.
"""

import argparse
import math
import os
import sys

import numpy as np


class WaveformError(ValueError):
    pass


# CLOSED FORM

def sinc(x):
    return 1.0 if x == 0 else math.sin(x) / x


def closed_form_power(amplitude, hold_cap, vdd, f_in, f_s, duty):
    if not 0.0 <= duty <= 1.0:
        raise ValueError(f"duty cycle {duty} outside 0 to 1")
    bracket = duty + (1.0 - duty) * abs(sinc((1.0 - duty) * math.pi * f_in / f_s))
    return 2.0 * amplitude * hold_cap * vdd * f_in * bracket


# MEASUREMENT

def charge_drawn(voltage, hold_cap):
    """Charge taken from the supply: the sum of the positive steps of C_H times v."""
    steps = np.diff(np.asarray(voltage, dtype=float)) * hold_cap
    return float(np.sum(steps[steps > 0.0]))


def tracked_charge(time, hold_voltage, gate_voltage, threshold, hold_cap):
    """Charge drawn through the switch: every positive step while the gate is above threshold,
    plus the positive jump from the last held value to the value where the next track begins."""
    time = np.asarray(time, dtype=float)
    hold_voltage = np.asarray(hold_voltage, dtype=float)
    above = np.asarray(gate_voltage, dtype=float) > threshold

    def crossing(index):
        # gate crosses threshold between index and index + 1
        start, end = gate_voltage[index] - threshold, gate_voltage[index + 1] - threshold
        fraction = start / (start - end)
        return hold_voltage[index] + fraction * (hold_voltage[index + 1] - hold_voltage[index])

    held = hold_voltage[0]
    charge = 0.0
    index = 0
    count = len(time)
    while index < count:
        if not above[index]:
            index += 1
            continue
        window = [crossing(index - 1)] if index > 0 else [hold_voltage[0]]
        while index < count and above[index]:
            window.append(hold_voltage[index])
            index += 1
        if index < count:
            window.append(crossing(index - 1))
        charge += max(window[0] - held, 0.0) * hold_cap + charge_drawn(window, hold_cap)
        held = window[-1]
    return charge


def measured_power(time, hold_voltage, gate_voltage, threshold, hold_cap, vdd):
    span = time[-1] - time[0]
    return vdd * tracked_charge(time, hold_voltage, gate_voltage, threshold, hold_cap) / span


def duty_cycle(time, gate_voltage, threshold):
    """Share of the record in which the gate is above threshold, crossings interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(gate_voltage, dtype=float) - threshold
    high = 0.0
    for index in range(len(time) - 1):
        start, end = above[index], above[index + 1]
        width = time[index + 1] - time[index]
        if start >= 0.0 and end >= 0.0:
            high += width
        elif start > 0.0 or end > 0.0:
            high += width * max(start, end) / abs(end - start)
    return high / (time[-1] - time[0])


def tone_amplitude(time, voltage, frequency, points=2 ** 16):
    """Amplitude of one tone by a single DFT bin; the record must hold whole cycles of it."""
    uniform = np.linspace(time[0], time[-1], points, endpoint=False)
    samples = np.interp(uniform, time, voltage)
    phasor = np.exp(-2j * math.pi * frequency * uniform)
    return float(2.0 * abs(np.sum(samples * phasor)) / points)


# WAVEFORM FILE

def read_waveform(path, columns):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: empty waveform")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in ("time", *columns) if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in header {' '.join(lines[0])}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: value that is not finite")
    time = data[:, header.index("time")]
    if np.any(np.diff(time) <= 0.0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in ("time", *columns)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "hdp.dat"))
    parser.add_argument("--fin", type=float, required=True, help="carrier, Hz")
    parser.add_argument("--fs", type=float, required=True, help="sampling clock, Hz")
    parser.add_argument("--ch", type=float, required=True, help="hold capacitance, F")
    parser.add_argument("--vdd", type=float, default=None, help="supply, V (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        wave = read_waveform(args.data, ("tank", "hold", "ap"))
    except WaveformError as error:
        print(f"hold_drive_power: {error}", file=sys.stderr)
        return 1

    time = wave["time"]
    amplitude = tone_amplitude(time, wave["tank"], args.fin)
    duty = duty_cycle(time, wave["ap"], vdd / 2.0)
    measured = measured_power(time, wave["hold"], wave["ap"], vdd / 2.0, args.ch, vdd)
    expected = closed_form_power(amplitude, args.ch, vdd, args.fin, args.fs, duty)
    if expected <= 0.0:
        print("hold_drive_power: closed form is zero, no error can be taken", file=sys.stderr)
        return 1

    print(f"tank_amplitude_mv = {amplitude * 1e3:.4f}")
    print(f"duty_measured = {duty:.6f}")
    print(f"aperture_ns = {duty / args.fs * 1e9:.4f}")
    print(f"p_measured_nw = {measured * 1e9:.4f}")
    print(f"p_closed_nw = {expected * 1e9:.4f}")
    print(f"error_pct = {100.0 * (measured / expected - 1.0):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
