import math
import os

import pytest

from tcl_call import call

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "measure", "tone_fit.tcl")


def fit(angles, values):
    """Runs tone_fit::fit and returns a and b, or raises with its message."""
    listed = [" ".join(repr(x) for x in series) for series in (angles, values)]
    return [float(x) for x in call(SCRIPT, f"tone_fit::fit {{{listed[0]}}} {{{listed[1]}}}").split()]


def sampler_angles(count, first=8):
    """Carrier phase at the model bench's held samples, 0.24 of a turn apart."""
    angles = []
    for n in range(first, first + count):
        turns = 433.92e6 * (20.1e-9 + n * 125e-9)
        angles.append(2 * math.pi * (turns - math.floor(turns)))
    return angles


def test_known_tone_with_offset():
    angles = sampler_angles(13)
    a, b, c = 0.031, -0.072, 0.0047
    values = [a * math.cos(x) + b * math.sin(x) + c for x in angles]
    fitted = fit(angles, values)
    assert fitted == pytest.approx([a, b], abs=1e-12)


def test_sine_and_cosine_not_swapped():
    angles = sampler_angles(13)
    values = [0.05 * math.sin(x) for x in angles]
    a, b = fit(angles, values)
    assert a == pytest.approx(0.0, abs=1e-12)
    assert b == pytest.approx(0.05, abs=1e-12)


def test_agrees_with_whole_cycle_dft():
    # 25 samples hold six whole IF cycles, where the DFT is exact; an offset is orthogonal there too
    angles = sampler_angles(25)
    values = [0.02 * math.cos(x + 0.7) - 0.003 + 0.001 * math.cos(3 * x) for x in angles]
    dft_a = 2 * sum(v * math.cos(x) for v, x in zip(values, angles)) / 25
    dft_b = 2 * sum(v * math.sin(x) for v, x in zip(values, angles)) / 25
    a, b = fit(angles, values)
    assert a == pytest.approx(dft_a, abs=2e-4)
    assert b == pytest.approx(dft_b, abs=2e-4)
    assert a == pytest.approx(0.02 * math.cos(0.7), abs=2e-4)
    assert b == pytest.approx(-0.02 * math.sin(0.7), abs=2e-4)


def test_one_phase_fails():
    with pytest.raises(RuntimeError, match="do not determine a tone"):
        fit([0.4] * 13, [0.1] * 13)


def test_unequal_lists_fail():
    with pytest.raises(RuntimeError, match="angles against"):
        fit([0.1, 0.2, 0.3], [1.0, 2.0])
