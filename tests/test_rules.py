# The project's own rule script, layout/rules.py, on small layouts drawn here

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db  # the same interpreter runs the script; a missing module fails here
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

NACTIV, PSD, CONT, NWELL, NSD_BLOCK, PWELL_BLOCK = (1, 0), (14, 0), (6, 0), (31, 0), (7, 21), (46, 21)
METAL1, METAL3, TOPMETAL2, IND = (8, 0), (30, 0), (134, 0), (27, 0)


class Drawing:
    """A layout of boxes in um, top cell lna_core."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lna_core")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x, y, cell=None, contact=True):
        """A 1 um substrate tie, Activ under pSD with a contact, its lower left corner at x, y."""
        self.box(NACTIV, x, y, x + 1, y + 1, cell)
        self.box(PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1, cell)
        if contact:
            self.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58, cell)

    def ring(self, x0, y0, x1, y1, width=0.6):
        """A ring of Activ under pSD with no contact, as round the kit's npn13G2."""
        for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                                   (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
            self.box(NACTIV, bx0, by0, bx1, by1)
            self.box(PSD, bx0 - 0.1, by0 - 0.1, bx1 + 0.1, by1 + 0.1)

    def lu_pass(self, x=-200, y=-200):
        """An N+ area 2 um from a tie, away from everything else, so that LU.b can be judged."""
        self.box(NACTIV, x, y, x + 1, y + 1)
        self.tie(x + 2, y)

    def lines(self, layer, width, space, run, other=0.2, x=0, y=0):
        """A line `width` wide and run + 10 long, and beside it a line `other` wide over `run`."""
        self.box(layer, x, y, x + width, y + run + 10)
        self.box(layer, x + width + space, y + 5, x + width + space + other, y + 5 + run)

    def write(self, folder, name="t.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def run(path, top="lna_core", *more):
    command = [sys.executable, str(SCRIPT), str(path), top, *map(str, more)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=300)
    print(done.stderr)
    return done.returncode, dict(FIGURE.findall(done.stdout)), done.stdout


def judged(path, *more):
    code, figures, stdout = run(path, "lna_core", *more)
    assert code == 0, stdout
    assert set(figures) >= {"lu_b_max_um", "wide_space_pairs", "wide_space_violations", "wide_space_margin_um"}
    return figures


def refused(path, top="lna_core", *more):
    code, figures, stdout = run(path, top, *more)
    assert code != 0
    assert not figures, f"printed figures although it could not judge: {stdout}"


# LU.b: the largest distance from any point of N+ outside a well to a tie

@pytest.mark.parametrize("far", [19.9, 20.1])
def test_tie_distance(tmp_path, far):
    drawing = Drawing()
    drawing.box(NACTIV, 0, 0, 1, 1)
    drawing.tie(far, 0)  # N+ at x = 0 is `far` from the tie's near side
    figure = float(judged(drawing.write(tmp_path))["lu_b_max_um"])
    assert abs(figure - far) <= 0.1
    assert (figure <= 20) == (far < 20)


def test_tie_distance_is_euclidean(tmp_path):
    drawing = Drawing()
    drawing.box(NACTIV, 0, 0, 1, 1)
    drawing.tie(12, 16.9)  # from the N+ corner at 0, 0 to the tie's corner at 12, 16.9: 20.73 um
    assert abs(float(judged(drawing.write(tmp_path))["lu_b_max_um"]) - math.hypot(12, 16.9)) <= 0.02


def test_every_part_of_a_long_area_counts(tmp_path):
    drawing = Drawing()
    drawing.box(NACTIV, 0, 0, 30, 1)  # one N+ area, one end beside the tie, the other 30 um off
    drawing.tie(-1.5, 0)
    assert abs(float(judged(drawing.write(tmp_path))["lu_b_max_um"]) - 30.5) <= 0.1


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_largest_of_two_areas(tmp_path, order):
    drawing = Drawing()
    drawing.tie(0, 0)
    areas = [(-5, 0, -4, 1), (0, 18, 1, 19)]  # 5 um and 18 um from the tie
    for area in areas if order == "near first" else areas[::-1]:
        drawing.box(NACTIV, *area)
    assert abs(float(judged(drawing.write(tmp_path))["lu_b_max_um"]) - 18) <= 0.1


def test_area_in_a_subcell(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(NACTIV, -5, 0, -4, 1)
    child = drawing.layout.create_cell("device")
    drawing.box(NACTIV, 0, 0, 1, 1, cell=child)
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, 15))))  # 15 um above the tie
    assert abs(float(judged(drawing.write(tmp_path))["lu_b_max_um"]) - 15) <= 0.1


@pytest.mark.parametrize("cover", [NWELL, NSD_BLOCK, PWELL_BLOCK, PSD], ids=["NWell", "nSD block", "PWell block", "pSD"])
def test_what_is_not_nplus_outside_a_well(tmp_path, cover):
    drawing = Drawing()
    drawing.box(NACTIV, 0, 0, 1, 1)
    drawing.tie(3, 0)
    drawing.box(NACTIV, 0, 50, 1, 51)  # 50 um off, but covered, so no part of LU.b
    drawing.box(cover, -1, 49, 2, 52)
    assert abs(float(judged(drawing.write(tmp_path))["lu_b_max_um"]) - 3) <= 0.1


def test_uncontacted_ring_is_no_tie(tmp_path):
    drawing = Drawing()
    drawing.box(NACTIV, 0, 0, 1, 1)
    drawing.ring(-3, -3, 4, 4)  # inner edge 2.4 um round the N+ area, with no contact
    drawing.tie(15, 0)  # 15 um from the N+ area's far side
    assert abs(float(judged(drawing.write(tmp_path))["lu_b_max_um"]) - 15) <= 0.1


def test_contacted_ring_is_a_tie(tmp_path):
    drawing = Drawing()
    drawing.box(NACTIV, 0, 0, 1, 1)
    drawing.ring(-3, -3, 4, 4)
    drawing.box(CONT, -2.78, 0.42, -2.62, 0.58)  # one contact on the ring's left side
    drawing.tie(15, 0)
    # the whole ring is one tie, 2.9 um from the N+ area's centre
    assert abs(float(judged(drawing.write(tmp_path))["lu_b_max_um"]) - 2.9) <= 0.1


def test_uncontacted_tie_alone_is_refused(tmp_path):
    drawing = Drawing()
    drawing.box(NACTIV, 0, 0, 1, 1)
    drawing.tie(3, 0, contact=False)
    refused(drawing.write(tmp_path))


def test_tie_inside_a_well_is_no_tie(tmp_path):
    drawing = Drawing()
    drawing.box(NACTIV, 0, 0, 1, 1)
    drawing.tie(3, 0)
    drawing.box(NWELL, 2, -1, 5, 2)
    refused(drawing.write(tmp_path))


# What it must refuse to judge

def test_empty_layout(tmp_path):
    refused(Drawing().write(tmp_path))


def test_no_tie_layer(tmp_path):
    drawing = Drawing()
    drawing.box(NACTIV, 0, 0, 1, 1)
    drawing.box(METAL1, 0, 0, 1, 1)
    refused(drawing.write(tmp_path))


def test_no_nplus(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    refused(drawing.write(tmp_path))


def test_missing_file(tmp_path):
    refused(tmp_path / "none.gds")


def test_unreadable_file(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"this is no layout\n" * 20)
    refused(path)


def test_missing_top_cell(tmp_path):
    drawing = Drawing()
    drawing.lu_pass()
    refused(drawing.write(tmp_path), top="other")


# The sign-off tool's netlist, which the bench passes with --netlist

def test_netlist_of_the_cell(tmp_path):
    drawing = Drawing()
    drawing.lu_pass()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt lna_core rfin rfout vcc gnd\n.ends lna_core\n")
    judged(drawing.write(tmp_path), "--netlist", netlist)


@pytest.mark.parametrize("text", [None, "* cells\n.subckt lna_core_old a b\n.ends\n"], ids=["missing", "other cell"])
def test_netlist_not_of_the_cell(tmp_path, text):
    drawing = Drawing()
    drawing.lu_pass()
    netlist = tmp_path / "cells.spice"
    if text:
        netlist.write_text(text)
    refused(drawing.write(tmp_path), "lna_core", "--netlist", netlist)


# Wide-line spacing. Each case: layer, wide line's width, space, run, violations expected.
# The kit's sense: wider than W and run above R, strictly; a space equal to the rule passes.

WIDE = {
    "M1.e width 0.300, not wide": (METAL1, 0.300, 0.20, 5, 0),
    "M1.e width 0.305": (METAL1, 0.305, 0.20, 5, 1),
    "M1.e run 1.000, too short": (METAL1, 0.5, 0.20, 1.0, 0),
    "M1.e run 1.005": (METAL1, 0.5, 0.20, 1.005, 1),
    "M1.e space 0.220": (METAL1, 0.5, 0.22, 5, 0),
    "M1.e space 0.215": (METAL1, 0.5, 0.215, 5, 1),
    "M1.f width 10.000, not wide": (METAL1, 10.0, 0.3, 20, 0),
    "M1.f width 10.005": (METAL1, 10.005, 0.3, 20, 1),
    "M1.f run 10.000, too short": (METAL1, 12, 0.3, 10.0, 0),
    "M1.f run 10.005": (METAL1, 12, 0.3, 10.005, 1),
    "M1.f space 0.600": (METAL1, 12, 0.6, 20, 0),
    "M1.f space 0.595": (METAL1, 12, 0.595, 20, 1),
    "M3 Mn.e width 0.390, not wide": (METAL3, 0.390, 0.22, 5, 0),
    "M3 Mn.e width 0.395": (METAL3, 0.395, 0.22, 5, 1),
    "M3 Mn.e run 1.000, too short": (METAL3, 0.5, 0.22, 1.0, 0),
    "M3 Mn.e run 1.005": (METAL3, 0.5, 0.22, 1.005, 1),
    "M3 Mn.e space 0.240": (METAL3, 0.5, 0.24, 5, 0),
    "M3 Mn.e space 0.235": (METAL3, 0.5, 0.235, 5, 1),
    "M3 Mn.f width 10.000, not wide": (METAL3, 10.0, 0.3, 20, 0),
    "M3 Mn.f width 10.005": (METAL3, 10.005, 0.3, 20, 1),
    "M3 Mn.f run 10.000, too short": (METAL3, 12, 0.3, 10.0, 0),
    "M3 Mn.f run 10.005": (METAL3, 12, 0.3, 10.005, 1),
    "M3 Mn.f space 0.600": (METAL3, 12, 0.6, 20, 0),
    "M3 Mn.f space 0.595": (METAL3, 12, 0.595, 20, 1),
    "TM2 width 5.000, not wide": (TOPMETAL2, 5.0, 4.5, 60, 0),
    "TM2 width 5.005": (TOPMETAL2, 5.005, 4.5, 60, 1),
    "TM2 run 50.000, too short": (TOPMETAL2, 8, 4.5, 50.0, 0),
    "TM2 run 50.005": (TOPMETAL2, 8, 4.5, 50.005, 1),
    "TM2 space 5.000": (TOPMETAL2, 8, 5.0, 60, 0),
    "TM2 space 4.995": (TOPMETAL2, 8, 4.995, 60, 1),
}


@pytest.mark.parametrize("case", WIDE)
def test_wide_line_thresholds(tmp_path, case):
    layer, width, space, run, expected = WIDE[case]
    drawing = Drawing()
    drawing.lu_pass()
    drawing.lines(layer, width, space, run, other=2.0 if layer == TOPMETAL2 else 0.25)
    figures = judged(drawing.write(tmp_path))
    assert int(figures["wide_space_violations"]) == expected
    if expected:
        assert float(figures["wide_space_margin_um"]) < 0


def test_metal1_strap(tmp_path):
    drawing = Drawing()
    drawing.lu_pass()
    drawing.lines(METAL1, 12, 0.3, 20)  # passes the 0.22 um tier, fails the 0.6 um one
    figures = judged(drawing.write(tmp_path))
    assert int(figures["wide_space_violations"]) == 1
    assert abs(float(figures["wide_space_margin_um"]) + 0.3) < 1e-6


FACING = {"Metal1": (METAL1, 0.5, 0.2, 5), "Metal3": (METAL3, 0.5, 0.22, 5), "TopMetal2": (TOPMETAL2, 8, 4.5, 60)}


@pytest.mark.parametrize("case", FACING)
def test_two_wide_lines_facing(tmp_path, case):
    # The kit's M1.e, Mn.e and TM2.bR (metal.sep(wide), shielded) find nothing here: each
    # wide line's own edge shields it. The script must still see it.
    layer, width, space, run = FACING[case]
    drawing = Drawing()
    drawing.lu_pass()
    drawing.lines(layer, width, space, run, other=width)
    assert int(judged(drawing.write(tmp_path))["wide_space_violations"]) == 1


def test_no_space_through_a_line(tmp_path):
    drawing = Drawing()
    drawing.lu_pass()
    drawing.lines(METAL1, 12, 0.22, 20, other=0.16)  # 0.22 um off a 12 um strap: M1.f alone fails
    drawing.box(METAL1, 12.56, 5, 12.76, 25)  # 0.18 um behind that line, 0.56 um from the strap
    figures = judged(drawing.write(tmp_path))
    assert int(figures["wide_space_violations"]) == 1  # the far line is shielded by the near one
    assert abs(float(figures["wide_space_margin_um"]) + 0.38) < 1e-6


def test_inductor_is_not_a_wide_line(tmp_path):
    drawing = Drawing()
    drawing.lu_pass()
    drawing.lines(TOPMETAL2, 8, 4.5, 60, other=2.0)
    drawing.box(IND, -1, -1, 10, 71)  # the kit leaves TopMetal2 under IND out of TM2.bR's wide line
    assert int(judged(drawing.write(tmp_path))["wide_space_violations"]) == 0


def test_positive_margin(tmp_path):
    drawing = Drawing()
    drawing.lu_pass()
    drawing.lines(METAL1, 12, 0.7, 20)
    figures = judged(drawing.write(tmp_path))
    assert int(figures["wide_space_violations"]) == 0
    assert abs(float(figures["wide_space_margin_um"]) - 0.1) < 1e-6


def test_no_wide_pair_has_no_margin(tmp_path):
    drawing = Drawing()
    drawing.lu_pass()
    drawing.lines(METAL1, 0.2, 0.2, 20)  # two narrow lines
    figures = judged(drawing.write(tmp_path))
    assert figures["wide_space_pairs"] == "0" and figures["wide_space_violations"] == "0"
    assert figures["wide_space_margin_um"] == "none"
