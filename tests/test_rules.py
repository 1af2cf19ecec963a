import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

LAYOUT_DIR = os.path.join(os.path.dirname(__file__), "..", "layout")
sys.path.insert(0, LAYOUT_DIR)
import rules  # noqa: E402

TIGHT = 0.02

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


# LAYOUT BUILDING

class Drawing:
    def __init__(self, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.cell = self.layout.create_cell("TOP")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top, contact=True):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        if contact:
            x, y = (left + right) / 2, (bottom + top) / 2
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def write(self, folder, name):
        path = str(folder / f"{name}.gds")
        self.layout.write(path)
        return path


def with_metal(drawing):
    drawing.box(METAL1, -100, -100, -99.8, -99.8)
    return drawing


def with_tie(drawing):
    drawing.nplus(-100, 100, -99, 101)
    drawing.tie(-98, 100, -97, 101)
    return drawing


def measure(paths, capsys):
    status = rules.main(paths)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def figures_of(drawing, tmp_path, capsys, name="cell"):
    status, figures, error = measure([drawing.write(tmp_path, name)], capsys)
    assert status == 0, error
    return figures


# LU.B

@pytest.mark.parametrize("distance", [15.0, 25.0])
def test_tie_distance_reads_the_distance(distance, tmp_path, capsys):
    drawing = with_metal(Drawing())
    drawing.nplus(0, 0, 2, 2)
    drawing.tie(distance, 0, distance + 1, 2)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_tie_um"] == pytest.approx(distance, abs=TIGHT)
    assert (figures["cell_tie_um"] <= 20) == (distance < 20)


@pytest.mark.parametrize("far_first", [False, True])
def test_worst_of_two_areas_is_taken_in_either_order(far_first, tmp_path, capsys):
    drawing = with_metal(Drawing())
    areas = [(0, 0, 2, 2), (39, 0, 41, 2)]  # 15 um and 25 um from the tie
    for area in (areas[::-1] if far_first else areas):
        drawing.nplus(*area)
    drawing.tie(15, 0, 16, 2)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_nplus_areas"] == 2
    assert figures["cell_tie_um"] == pytest.approx(25.0, abs=TIGHT)


def test_strip_between_two_ties_is_set_by_its_middle(tmp_path, capsys):
    # every vertex lies 1 um from a tie; the middle of the strip lies 21 um from both
    drawing = with_metal(Drawing())
    drawing.nplus(0, 0, 40, 1)
    drawing.tie(-2, 0, -1, 1)
    drawing.tie(41, 0, 42, 1)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_tie_um"] == pytest.approx(21.0, abs=TIGHT)


def test_l_shape_is_set_by_its_far_corner(tmp_path, capsys):
    drawing = with_metal(Drawing())
    drawing.nplus(0, 0, 20, 1)
    drawing.nplus(19, 0, 20, 15)
    drawing.tie(-2, 0, -1, 1)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_tie_um"] == pytest.approx(math.hypot(21, 14), abs=TIGHT)


def test_finer_database_unit_gives_the_same_micrometres(tmp_path, capsys):
    drawing = with_metal(Drawing(dbu=0.0005))
    drawing.nplus(0, 0, 2, 2)
    drawing.tie(15, 0, 16, 2)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_tie_um"] == pytest.approx(15.0, abs=TIGHT)


def test_nplus_in_nwell_is_not_judged(tmp_path, capsys):
    drawing = with_metal(Drawing())
    drawing.nplus(0, 0, 2, 2)
    drawing.nplus(60, 0, 62, 2)
    drawing.box(NWELL, 59, -1, 63, 3)
    drawing.tie(15, 0, 16, 2)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_nplus_areas"] == 1
    assert figures["cell_tie_um"] == pytest.approx(15.0, abs=TIGHT)


@pytest.mark.parametrize("case", ["no tie", "tie without contact", "tie in nwell"])
def test_nplus_without_a_real_tie_fails_with_a_message(case, tmp_path, capsys):
    drawing = with_metal(Drawing())
    drawing.nplus(0, 0, 2, 2)
    if case == "tie without contact":
        drawing.tie(5, 0, 6, 2, contact=False)
    if case == "tie in nwell":
        drawing.tie(5, 0, 6, 2)
        drawing.box(NWELL, 4, -1, 7, 3)
    status, figures, error = measure([drawing.write(tmp_path, "cell")], capsys)
    assert status != 0
    assert "no substrate tie" in error
    assert "cell_tie_um" not in figures


# SPACE BESIDE WIDE LINES

def metal2_line_with_neighbours(neighbours, width=0.5, layer=METAL2):
    """neighbours: (space, run, side) with side +1 above the line and -1 below it."""
    drawing = with_tie(Drawing())
    drawing.box(layer, 0, 0, 10, width)
    for space, run, side in neighbours:
        if side > 0:
            drawing.box(layer, 4, width + space, 4 + run, width + space + 0.2)
        else:
            drawing.box(layer, 4, -space - 0.2, 4 + run, -space)
    return drawing


@pytest.mark.parametrize("space, slack", [(0.20, -0.04), (0.30, 0.06)])
def test_metal2_space_beside_a_wide_line(space, slack, tmp_path, capsys):
    figures = figures_of(metal2_line_with_neighbours([(space, 2.0, 1)]), tmp_path, capsys)
    assert figures["cell_wide_lines"] == 1
    assert figures["cell_wide_space_um"] == pytest.approx(space, abs=TIGHT)
    assert figures["cell_wide_space_slack_um"] == pytest.approx(slack, abs=TIGHT)


@pytest.mark.parametrize("near_first", [False, True])
def test_worst_neighbour_is_taken_in_either_order(near_first, tmp_path, capsys):
    neighbours = [(0.30, 2.0, 1), (0.20, 2.0, -1)]
    drawing = metal2_line_with_neighbours(neighbours[::-1] if near_first else neighbours)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_wide_space_um"] == pytest.approx(0.20, abs=TIGHT)
    assert figures["cell_wide_space_slack_um"] == pytest.approx(-0.04, abs=TIGHT)


def test_short_run_is_not_counted(tmp_path, capsys):
    drawing = metal2_line_with_neighbours([(0.20, 0.5, 1), (0.30, 2.0, -1)])
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_wide_space_slack_um"] == pytest.approx(0.06, abs=TIGHT)


def test_narrow_metal1_is_not_counted(tmp_path, capsys):
    drawing = metal2_line_with_neighbours([(0.30, 2.0, 1)])
    drawing.box(METAL1, 0, 20, 10, 20.25)
    drawing.box(METAL1, 0, 20.40, 10, 20.60)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_wide_space_slack_um"] == pytest.approx(0.06, abs=TIGHT)


def test_wide_metal1_has_its_own_rule(tmp_path, capsys):
    drawing = metal2_line_with_neighbours([(0.20, 2.0, 1)], width=0.4, layer=METAL1)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_wide_space_slack_um"] == pytest.approx(-0.02, abs=TIGHT)


@pytest.mark.parametrize("width, counted", [(0.45, True), (0.35, False)])
def test_width_threshold_is_not_halved_or_doubled(width, counted, tmp_path, capsys):
    figures = figures_of(metal2_line_with_neighbours([(0.20, 2.0, 1)], width=width), tmp_path, capsys)
    if counted:
        assert figures["cell_wide_space_slack_um"] == pytest.approx(-0.04, abs=TIGHT)
    else:
        assert figures["cell_wide_lines"] == 0
        assert figures["cell_wide_space_slack_um"] == 99


def test_finer_database_unit_gives_the_same_space(tmp_path, capsys):
    drawing = with_tie(Drawing(dbu=0.0005))
    drawing.box(METAL2, 0, 0, 10, 0.5)
    drawing.box(METAL2, 4, 0.7, 6, 0.9)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_wide_space_slack_um"] == pytest.approx(-0.04, abs=TIGHT)


@pytest.mark.parametrize("run, slack", [(12.0, -0.10), (5.0, 0.26)])
def test_very_wide_line_over_a_long_run_needs_0_6(run, slack, tmp_path, capsys):
    drawing = with_tie(Drawing())
    drawing.box(METAL3, 0, 0, 20, 12)
    drawing.box(METAL3, 2, 12.5, 2 + run, 13)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_wide_space_slack_um"] == pytest.approx(slack, abs=TIGHT)


@pytest.mark.parametrize("run, slack", [(60.0, -1.0), (40.0, 99)])
def test_topmetal2_needs_5_over_a_run_above_50(run, slack, tmp_path, capsys):
    drawing = with_metal(with_tie(Drawing()))
    drawing.box(TOPMETAL2, 0, 0, 70, 6)
    drawing.box(TOPMETAL2, 0, 10, run, 12)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_wide_space_slack_um"] == pytest.approx(slack, abs=TIGHT)


def test_notch_of_one_polygon_counts(tmp_path, capsys):
    drawing = with_tie(Drawing())
    drawing.box(METAL2, 0, 0, 0.5, 3)
    drawing.box(METAL2, 0.7, 0, 1.2, 3)
    drawing.box(METAL2, 0, -0.5, 1.2, 0)
    figures = figures_of(drawing, tmp_path, capsys)
    assert figures["cell_wide_space_slack_um"] == pytest.approx(-0.04, abs=TIGHT)


def test_no_wide_line_says_so(tmp_path, capsys):
    figures = figures_of(with_metal(with_tie(Drawing())), tmp_path, capsys)
    assert figures["cell_wide_lines"] == 0
    assert figures["cell_wide_space_slack_um"] == 99
    assert "cell_wide_space_um" not in figures


# FILES

def run_script(*paths):
    return subprocess.run([sys.executable, os.path.join(LAYOUT_DIR, "rules.py"), *paths],
                          capture_output=True, text=True)


def test_two_files_are_named_by_their_base_names(tmp_path):
    near = with_metal(Drawing())
    near.nplus(0, 0, 2, 2)
    near.tie(15, 0, 16, 2)
    far = with_metal(Drawing())
    far.nplus(0, 0, 2, 2)
    far.tie(25, 0, 26, 2)
    result = run_script(near.write(tmp_path, "near"), far.write(tmp_path, "far"))
    assert result.returncode == 0, result.stderr
    assert "near_tie_um = 15.00" in result.stdout
    assert "far_tie_um = 25.00" in result.stdout


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "truncated", "no top cell",
                                  "no activ", "no metal"])
def test_unusable_layout_exits_non_zero(case, tmp_path):
    path = str(tmp_path / "bad.gds")
    if case == "empty":
        open(path, "wb").close()
    if case == "garbled":
        with open(path, "wb") as stream:
            stream.write(bytes(range(256)) * 8)
    if case == "truncated":
        drawing = with_metal(Drawing())
        drawing.nplus(0, 0, 2, 2)
        drawing.tie(15, 0, 16, 2)
        drawing.write(tmp_path, "whole")
        with open(tmp_path / "whole.gds", "rb") as stream:
            data = stream.read()
        with open(path, "wb") as stream:
            stream.write(data[: len(data) // 2])
    if case == "no top cell":
        layout = db.Layout()
        layout.write(path)
    if case == "no activ":
        with_metal(Drawing()).write(tmp_path, "bad")
    if case == "no metal":
        drawing = Drawing()
        drawing.nplus(0, 0, 2, 2)
        drawing.tie(15, 0, 16, 2)
        drawing.write(tmp_path, "bad")
    result = run_script(path)
    assert result.returncode != 0
    assert result.stderr.strip()
