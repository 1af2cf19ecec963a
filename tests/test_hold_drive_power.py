import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import hold_drive_power as hdp  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# Numerical example of Sato and Kobayashi, Section 3
A, C_H, VDD, F = 1.0, 2e-12, 3.3, 100e6


def track_hold(amplitude, f_in, f_s, duty, periods, points_per_period=4000, offset=0.0):
    """Ideal track/hold of a sine: follows it for duty/f_s, then holds the last value.
    The gate is a 0 to 1.2 V square wave, high while tracking."""
    time = np.arange(periods * points_per_period + 1) / (points_per_period * f_s)
    source = offset + amplitude * np.sin(2 * math.pi * f_in * time)
    phase = (time * f_s) % 1.0
    hold = source.copy()
    for index in range(1, len(time)):
        if phase[index] >= duty:
            hold[index] = hold[index - 1]
    gate = np.where(phase < duty, 1.2, 0.0)
    return time, source, hold, gate


# CLOSED FORM

def test_closed_form_full_track_is_1p32_mw():
    assert hdp.closed_form_power(A, C_H, VDD, F, F, 1.0) == pytest.approx(1.32e-3, rel=1e-9)


def test_closed_form_impulse_sampling_at_integer_ratio_is_zero():
    for ratio in (1, 2, 54):
        assert hdp.closed_form_power(A, C_H, VDD, ratio * F, F, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_closed_form_impulse_sampling_at_half_ratio_is_full():
    # at f_in/f_s = 1/2 the r = 0 power is 2/pi of the full-track power
    expected = 2 * A * C_H * VDD * 0.5 * F * 2 / math.pi
    assert hdp.closed_form_power(A, C_H, VDD, 0.5 * F, F, 0.0) == pytest.approx(expected, rel=1e-9)


def test_closed_form_rejects_duty_outside_range():
    with pytest.raises(ValueError):
        hdp.closed_form_power(A, C_H, VDD, F, F, 1.5)


# MEASUREMENT ON SYNTHETIC WAVEFORMS

def test_measured_full_track_is_1p32_mw():
    time, _, hold, gate = track_hold(A, F, F, 1.0, periods=20)
    assert hdp.measured_power(time, hold, gate, 0.6, C_H, VDD) == pytest.approx(1.32e-3, rel=2e-3)


def test_measured_impulse_sampling_at_integer_ratio_is_zero():
    time, _, hold, gate = track_hold(A, 3 * F, F, 0.0, periods=20)
    assert hdp.measured_power(time, hold, gate, 0.6, C_H, VDD) == pytest.approx(0.0, abs=1e-9)


def test_measured_matches_closed_form_for_incoherent_half_duty():
    ratio = 1 / (2 * math.pi)  # the irrational ratio of the letter's appendix
    time, _, hold, gate = track_hold(A, ratio * F, F, 0.5, periods=400, points_per_period=400)
    expected = hdp.closed_form_power(A, C_H, VDD, ratio * F, F, 0.5)
    assert hdp.measured_power(time, hold, gate, 0.6, C_H, VDD) == pytest.approx(expected, rel=0.02)


def test_subsampling_record_matches_closed_form():
    # the receiver's own plan: 433.92 MHz sampled at 8 MHz for 25 samples, 1 ns aperture
    time, _, hold, gate = track_hold(0.1, 433.92e6, 8e6, 0.008, periods=25, points_per_period=50000)
    expected = hdp.closed_form_power(0.1, 150e-15, 1.2, 433.92e6, 8e6, 0.008)
    assert hdp.measured_power(time, hold, gate, 0.6, 150e-15, 1.2) == pytest.approx(expected, rel=0.03)


def test_hold_mode_feedthrough_is_not_counted():
    time, source, hold, gate = track_hold(0.1, 433.92e6, 8e6, 0.008, periods=25, points_per_period=50000)
    ripple = np.where(gate > 0.6, 0.0, 0.003 * np.sin(2 * math.pi * 433.92e6 * time))
    clean = hdp.measured_power(time, hold, gate, 0.6, 150e-15, 1.2)
    assert hdp.measured_power(time, hold + ripple, gate, 0.6, 150e-15, 1.2) == pytest.approx(clean, rel=0.05)
    assert hdp.charge_drawn(hold + ripple, 150e-15) > 3 * hdp.charge_drawn(hold, 150e-15)


def test_factor_of_two_in_amplitude_is_seen():
    time, _, hold, gate = track_hold(A, F, F, 1.0, periods=20)
    measured = hdp.measured_power(time, hold, gate, 0.6, C_H, VDD)
    assert measured / hdp.closed_form_power(2 * A, C_H, VDD, F, F, 1.0) == pytest.approx(0.5, rel=1e-2)


def test_charge_of_synthetic_current_pulse():
    # 1 mA for 1 ns into 2 pF, then 0.4 mA out for 1 ns: 1 pC is drawn, the discharge costs nothing
    time = np.linspace(0.0, 3e-9, 3001)
    current = np.where(time < 1e-9, 1e-3, np.where(time < 2e-9, -0.4e-3, 0.0))
    charge = np.concatenate(([0.0], np.cumsum(current[:-1] * np.diff(time))))
    voltage = charge / C_H
    assert hdp.charge_drawn(voltage, C_H) == pytest.approx(1e-12, rel=1e-3)


def test_charge_sign_matters():
    time = np.linspace(0.0, 3e-9, 3001)
    voltage = np.where(time < 1e-9, time / 1e-9, 1.0) * 0.25
    assert hdp.charge_drawn(voltage, C_H) == pytest.approx(0.5e-12, rel=1e-6)
    assert hdp.charge_drawn(-voltage, C_H) == pytest.approx(0.0, abs=1e-18)


# DUTY CYCLE AND AMPLITUDE

def test_duty_cycle_of_short_aperture():
    time, _, _, gate = track_hold(A, 433.92e6, 8e6, 0.004, periods=25, points_per_period=20000)
    assert hdp.duty_cycle(time, gate, 0.6) == pytest.approx(0.004, rel=0.02)


def test_swapped_gate_edge_is_seen():
    time, _, _, gate = track_hold(A, 433.92e6, 8e6, 0.004, periods=25, points_per_period=20000)
    assert hdp.duty_cycle(time, 1.2 - gate, 0.6) == pytest.approx(0.996, rel=1e-3)


def test_duty_cycle_interpolates_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    gate = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert hdp.duty_cycle(time, gate, 0.6) == pytest.approx(0.5, rel=1e-9)


def test_tone_amplitude_of_coherent_record():
    time = np.linspace(0.0, 3.125e-6, 200001)
    voltage = 0.3 + 0.1 * np.sin(2 * math.pi * 433.92e6 * time + 0.7) + 0.02 * np.sin(2 * math.pi * 1.92e6 * time)
    assert hdp.tone_amplitude(time, voltage, 433.92e6) == pytest.approx(0.1, rel=1e-3)
    assert hdp.tone_amplitude(time, voltage, 1.92e6) == pytest.approx(0.02, rel=1e-3)


# WAVEFORM FILES

def write_waveform(path, time, tank, hold, gate):
    with open(path, "w") as handle:
        handle.write("time tank hold ap\n")
        for row in zip(time, tank, hold, gate):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_command_prints_error_near_zero_for_ideal_sampler(tmp_path, capsys):
    ratio = 1 / (2 * math.pi)
    time, source, hold, gate = track_hold(0.1, ratio * 8e6, 8e6, 0.25, periods=300, points_per_period=400)
    path = tmp_path / "hdp.dat"
    write_waveform(path, time, source, hold, gate)
    # the record holds 47.7 tone cycles, so the single DFT bin leaks about 1%
    assert hdp.main(["--data", str(path), "--fin", str(ratio * 8e6), "--fs", "8e6", "--ch", "150e-15", "--vdd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert abs(float(printed["error_pct"])) < 5.0
    assert float(printed["duty_measured"]) == pytest.approx(0.25, rel=0.01)


@pytest.mark.parametrize("name", ["hdp_garbled.dat", "hdp_empty.dat", "hdp_no_gate.dat", "hdp_time_backwards.dat"])
def test_bad_waveform_fails(name, capsys):
    path = os.path.join(CASES, name)
    assert hdp.main(["--data", path, "--fin", "433.92e6", "--fs", "8e6", "--ch", "150e-15", "--vdd", "1.2"]) == 1
    assert "hold_drive_power:" in capsys.readouterr().err


def test_missing_waveform_fails(tmp_path, capsys):
    assert hdp.main(["--data", str(tmp_path / "none.dat"), "--fin", "433.92e6", "--fs", "8e6", "--ch", "150e-15", "--vdd", "1.2"]) == 1
    assert "no such waveform file" in capsys.readouterr().err
