import math
import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "measure", "loop_gain.tcl")
CASES = os.path.join(os.path.dirname(__file__), "cases")

# Values of tests/cases/loop_two_pole.sp
GAIN_1, R_A, C_A = 10.0, 10e3, 1.6e-9
GAIN_2, R_B, C_B = 3.0, 10e3, 80e-12
R_OUT, R_IN = 1e3, 2e3


def closed_form():
    """Loop gain, unity frequency and phase margin of the two-pole deck."""
    pole_a = 1 / (2 * math.pi * R_A * C_A)
    pole_b = 1 / (2 * math.pi * R_B * C_B)
    gain = GAIN_1 * GAIN_2 * R_IN / (R_OUT + R_IN)

    def magnitude(frequency):
        return gain / math.sqrt((1 + (frequency / pole_a) ** 2) * (1 + (frequency / pole_b) ** 2))

    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    unity = low
    margin = 180 - math.degrees(math.atan(unity / pole_a) + math.atan(unity / pole_b))
    return 20 * math.log10(gain), unity, margin


# Values of tests/cases/loop_positive_resonant.sp
GAIN_R, L_S, C_S, R_S = 0.6, 10e-6, 2.533e-9, 15.708


def resonant_closed_form():
    """Loop gain, peak, least-margin crossing and crossing count of the resonant positive loop."""
    centre = 1 / (2 * math.pi * math.sqrt(L_S * C_S))
    quality = math.sqrt(L_S / C_S) / R_S
    gain = GAIN_R * R_IN / (R_OUT + R_IN)

    def magnitude(frequency):
        x = frequency / centre
        return gain / math.hypot(1 - x * x, x / quality)

    def lag(frequency):
        x = frequency / centre
        return math.degrees(math.atan2(x / quality, 1 - x * x))

    def bisect(low, high, rising):
        for _ in range(200):
            middle = math.sqrt(low * high)
            if (magnitude(middle) > 1) == rising:
                high = middle
            else:
                low = middle
        return low

    peak = centre * math.sqrt(1 - 1 / (2 * quality * quality))
    up = bisect(centre / 10, peak, True)
    down = bisect(peak, centre * 10, False)
    unity, margin = min(((up, lag(up)), (down, 180 - lag(down))), key=lambda pair: pair[1])
    return 20 * math.log10(gain), 20 * math.log10(magnitude(peak)), unity, margin


def run(*arguments):
    result = subprocess.run(["tclsh", SCRIPT, *arguments], capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


def run_deck(deck, directory, x="x", y="y", *feedback):
    return run("run", os.path.join(CASES, deck), str(directory), "vloop", "iloop", x, y, *feedback)


@pytest.fixture(scope="module")
def two_pole(tmp_path_factory):
    directory = tmp_path_factory.mktemp("two_pole")
    status, figures, error = run_deck("loop_two_pole.sp", directory)
    assert status == 0, error
    return directory, figures


# KNOWN ANSWER

def test_two_pole_loop_matches_closed_form(two_pole):
    _, figures = two_pole
    gain_db, unity, margin = closed_form()
    assert figures["loop_gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["unity_crossings"] == 1


def test_loading_is_not_mistaken_for_gain(two_pole):
    """T_v alone reads 30.5 and T_i alone 62 here; only their combination gives the loaded 20."""
    _, figures = two_pole
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(20), abs=0.05)


def test_ends_swapped_differ(tmp_path):
    """Injection taken the wrong way round the loop must not reproduce the answer."""
    gain_db, unity, margin = closed_form()
    status, figures, _ = run_deck("loop_two_pole.sp", tmp_path, x="y", y="x")
    if status == 0:
        assert abs(figures["loop_gain_db"] - gain_db) > 1 or abs(figures["phase_margin_deg"] - margin) > 5


def test_positive_feedback_fails(tmp_path):
    status, _, error = run_deck("loop_positive_feedback.sp", tmp_path)
    assert status != 0
    assert "negative feedback" in error


def test_positive_loop_peaking_through_unity(tmp_path):
    """Below unity at dc, a Q of 4 lifts it through unity twice; the rising crossing has the least margin."""
    gain_db, peak_db, unity, margin = resonant_closed_form()
    status, figures, error = run_deck("loop_positive_resonant.sp", tmp_path, "x", "y", "positive")
    assert status == 0, error
    assert figures["loop_gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert figures["peak_db"] == pytest.approx(peak_db, abs=0.3)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1)
    assert figures["unity_crossings"] == 2


def test_latched_positive_loop_gets_no_margin(tmp_path):
    gain_db, _, _ = closed_form()
    status, figures, error = run_deck("loop_positive_feedback.sp", tmp_path, "x", "y", "positive")
    assert status == 0, error
    assert figures["loop_gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert figures["peak_db"] == pytest.approx(gain_db, abs=0.05)
    assert "phase_margin_deg" not in figures
    assert figures["unity_crossings"] == 0


def test_negative_loop_taken_as_positive_fails(tmp_path):
    status, _, error = run_deck("loop_two_pole.sp", tmp_path, "x", "y", "positive")
    assert status != 0
    assert "no positive feedback" in error


# BAD INPUT

def test_unknown_feedback_fails(tmp_path):
    status, _, error = run_deck("loop_two_pole.sp", tmp_path, "x", "y", "both")
    assert status != 0
    assert "negative or positive" in error


def test_missing_data_fails(tmp_path):
    status, _, error = run("analyse", str(tmp_path / "none.voltage.dat"), str(tmp_path / "none.current.dat"))
    assert status != 0
    assert "no data" in error


def copy_run(two_pole, tmp_path):
    directory, _ = two_pole
    voltage = tmp_path / "loop.voltage.dat"
    current = tmp_path / "loop.current.dat"
    shutil.copy(directory / "loop.voltage.dat", voltage)
    shutil.copy(directory / "loop.current.dat", current)
    return voltage, current


def test_garbled_row_fails(two_pole, tmp_path):
    voltage, current = copy_run(two_pole, tmp_path)
    lines = voltage.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    voltage.write_text("\n".join(lines) + "\n")
    status, _, error = run("analyse", str(voltage), str(current))
    assert status != 0
    assert "no number" in error


def test_truncated_run_fails(two_pole, tmp_path):
    voltage, current = copy_run(two_pole, tmp_path)
    lines = current.read_text().splitlines()
    current.write_text("\n".join(lines[:-5]) + "\n")
    status, _, error = run("analyse", str(voltage), str(current))
    assert status != 0


def test_deck_with_own_control_fails(tmp_path):
    deck = tmp_path / "controlled.sp"
    text = open(os.path.join(CASES, "loop_two_pole.sp")).read()
    deck.write_text(text.replace(".end", ".control\nop\n.endc\n.end"))
    status, _, error = run("run", str(deck), str(tmp_path), "vloop", "iloop", "x", "y")
    assert status != 0
    assert "control block" in error
