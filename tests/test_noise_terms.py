"""Known answers for measure/noise_terms.tcl, the noise figure's referral of each term to TANK."""
import math
import os

import pytest

from tcl_call import call

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "measure", "noise_terms.tcl")
BOLTZMANN = 1.380649e-23


def refer(**inputs):
    """Runs noise_terms::refer and returns its result as a dict, or raises with its message."""
    pairs = " ".join(f"{key} {{{value}}}" for key, value in inputs.items())
    words = call(SCRIPT, f"noise_terms::refer [dict create {pairs}]").split()
    return {words[i]: float(words[i + 1]) for i in range(0, len(words), 2)}


def base(**changes):
    """Inputs where every term but the one under test is zero, source times gain of 1e-15 V^2/Hz."""
    inputs = dict(folded_psd=0.0, gain2=1.0, source_psd=1e-15, kelvin=300.0, hold_f=100e-15,
                  fs=8e6, f_if=1.92e6, buffer_psd=0.0, transfer=1.0)
    inputs.update(changes)
    return inputs


def test_ktc_through_the_transfer():
    # kT/C_H over fs/2 is 1.0355e-14 V^2/Hz at 300 K and 100 fF; a transfer of 2 divides it by 4
    got = refer(**base(transfer=2.0))
    expected = BOLTZMANN * 300 / 100e-15 / 4e6 / 4 / 1e-15
    assert got["f_ktc"] == pytest.approx(expected, rel=1e-9)
    assert got["f_ktc"] == pytest.approx(2.58871, rel=1e-5)
    assert got["f_folded"] == 0.0 and got["f_buffer"] == 0.0


def test_ktc_falls_with_more_transfer_and_rises_with_less():
    high = refer(**base(transfer=1.25))["f_ktc"]
    low = refer(**base(transfer=0.8))["f_ktc"]
    assert low / high == pytest.approx((1.25 / 0.8) ** 2, rel=1e-9)


def test_ktc_takes_the_circuit_temperature():
    cold = refer(**base(kelvin=253.15))["f_ktc"]
    hot = refer(**base(kelvin=358.15))["f_ktc"]
    assert hot / cold == pytest.approx(358.15 / 253.15, rel=1e-9)


def test_buffer_divided_by_the_hold_sinc_squared():
    # at f_IF = fs/4 the hold passes sinc(1/4)^2 = 0.81057 of the signal's power, so the buffer's
    # density referred to the samples is 1.23370 times its own
    got = refer(**base(f_if=2e6, buffer_psd=1e-15, transfer=0.5))
    sinc2 = (math.sin(math.pi / 4) / (math.pi / 4)) ** 2
    assert got["hold_sinc2"] == pytest.approx(0.810569, rel=1e-5)
    assert got["f_buffer"] == pytest.approx(1 / sinc2 / 0.25, rel=1e-9)
    assert got["f_buffer"] == pytest.approx(4.93480, rel=1e-5)


def test_folded_against_source_and_gain():
    got = refer(**base(folded_psd=3e-12, gain2=400.0, source_psd=4 * BOLTZMANN * 290 * 50))
    assert got["f_folded"] == pytest.approx(3e-12 / (400 * 4 * BOLTZMANN * 290 * 50), rel=1e-9)
    assert got["f_ktc"] < got["f_folded"]


def test_total_and_figure():
    got = refer(folded_psd=5e-14, gain2=10.0, source_psd=1e-15, kelvin=290.0, hold_f=100e-15,
                fs=8e6, f_if=1.92e6, buffer_psd=2e-15, transfer=1.06)
    total = got["f_folded"] + got["f_ktc"] + got["f_buffer"]
    assert got["f_total"] == pytest.approx(total, rel=1e-12)
    assert got["nf_db"] == pytest.approx(10 * math.log10(total), rel=1e-12)
    assert got["tank_psd"] == pytest.approx(total * 10.0 * 1e-15, rel=1e-12)
    assert got["f_folded"] == pytest.approx(5.0, rel=1e-12)


def test_missing_input_fails():
    inputs = base()
    del inputs["transfer"]
    with pytest.raises(RuntimeError, match="no transfer"):
        refer(**inputs)


def test_garbled_input_fails():
    with pytest.raises(RuntimeError, match="not a number"):
        refer(**base(buffer_psd="1e-15x"))


def test_zero_transfer_fails():
    with pytest.raises(RuntimeError, match="transfer must be above zero"):
        refer(**base(transfer=0.0))


def test_if_outside_the_first_nyquist_band_fails():
    with pytest.raises(RuntimeError, match="first Nyquist band"):
        refer(**base(f_if=4e6))
