import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# name, space, width above which a line is wide, run above which the space applies
WIDE_RULES = [
    ("metal1", 0.22, 0.3, 1.0),
    ("metal2", 0.24, 0.39, 1.0),
    ("metal3", 0.24, 0.39, 1.0),
    ("metal4", 0.24, 0.39, 1.0),
    ("metal5", 0.24, 0.39, 1.0),
]


def write_gds(path, shapes, child_shapes=(), child_offset=(0, 0), top="column"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for target, items in ((cell, shapes), (None, child_shapes)):
        if target is None:
            if not items:
                continue
            target = layout.create_cell("child")
            cell.insert(kdb.DCellInstArray(target.cell_index(), kdb.DTrans(kdb.DVector(*child_offset))))
        for layer, box in items:
            target.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def run(path, top="column"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def measure(tmp_path, shapes, **options):
    code, figures = run(write_gds(tmp_path / "test.gds", shapes, **options))
    assert code == 0
    return figures


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2, contact=True):
    shapes = [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]
    if contact:
        shapes.append((CONT, (x1 + 0.5, y1 + 0.5, x1 + 0.66, y1 + 0.66)))
    return shapes


# latch-up, LU.b

def test_lub_tie_within_reach(tmp_path):
    figures = measure(tmp_path, nplus(0, 0, 2, 2) + tie(17, 0, 19, 2))
    assert figures["lub_max_distance_um"] == pytest.approx(17.0, abs=0.01)
    assert figures["lub_violations"] == 0
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_ties"] == 1


def test_lub_tie_too_far(tmp_path):
    figures = measure(tmp_path, nplus(0, 0, 2, 2) + tie(23, 0, 25, 2))
    assert figures["lub_max_distance_um"] == pytest.approx(23.0, abs=0.01)
    assert figures["lub_violations"] == 1


def test_lub_every_part_of_area(tmp_path):
    # the near end of the bar is 3 um from the tie, the far end 33 um
    figures = measure(tmp_path, nplus(0, 0, 30, 2) + tie(-5, 0, -3, 2))
    assert figures["lub_max_distance_um"] == pytest.approx(33.0, abs=0.01)
    assert figures["lub_violations"] == 1


def test_lub_diagonal_distance(tmp_path):
    # from (0, 0) to the tie's corner at (13, 17)
    figures = measure(tmp_path, nplus(0, 0, 1, 1) + tie(13, 17, 15, 19))
    assert figures["lub_max_distance_um"] == pytest.approx(21.401, abs=0.01)
    assert figures["lub_violations"] == 1


def test_lub_tie_in_child_cell(tmp_path):
    figures = measure(tmp_path, nplus(0, 0, 2, 2), child_shapes=tie(0, 0, 2, 2),
                      child_offset=(15, 0))
    assert figures["lub_max_distance_um"] == pytest.approx(15.0, abs=0.01)
    assert figures["lub_violations"] == 0


def test_lub_uncontacted_tie_does_not_count(tmp_path):
    shapes = nplus(0, 0, 2, 2) + tie(5, 0, 7, 2, contact=False) + tie(30, 0, 32, 2)
    figures = measure(tmp_path, shapes)
    assert figures["lub_ties"] == 1
    assert figures["lub_max_distance_um"] == pytest.approx(30.0, abs=0.01)
    assert figures["lub_violations"] == 1


def test_lub_tie_in_nwell_does_not_count(tmp_path):
    shapes = nplus(0, 0, 2, 2) + tie(5, 0, 7, 2) + [(NWELL, (4, -1, 8, 3))] + tie(30, 0, 32, 2)
    figures = measure(tmp_path, shapes)
    assert figures["lub_ties"] == 1
    assert figures["lub_violations"] == 1


@pytest.mark.parametrize("cover", [NWELL, PSD, NSD_BLOCK, PWELL_BLOCK])
def test_lub_far_active_that_is_not_nplus(tmp_path, cover):
    shapes = nplus(0, 0, 2, 2) + tie(5, 0, 7, 2) + nplus(60, 0, 62, 2) + [(cover, (59, -1, 63, 3))]
    figures = measure(tmp_path, shapes)
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_max_distance_um"] == pytest.approx(5.0, abs=0.01)
    assert figures["lub_violations"] == 0


def test_lub_no_tie_fails(tmp_path):
    code, figures = run(write_gds(tmp_path / "test.gds", nplus(0, 0, 2, 2)))
    assert code != 0
    assert figures["lub_violations"] == 1


# wide-metal spacing, M1.e Mn.e

def neighbours(layer, wide_width, gap, run, narrow_width=0.2, length=5.0):
    return [(layer, (0, 0, wide_width, length)),
            (layer, (wide_width + gap, 0, wide_width + gap + narrow_width, run))]


def only(figures, name, count):
    for other in METALS:
        assert figures[f"{other}_spacing_violations"] == (count if other == name else 0), other
    assert figures["metal_spacing_violations"] == count


@pytest.mark.parametrize("name, space, width, run", WIDE_RULES)
def test_wide_space_too_small(tmp_path, name, space, width, run):
    shapes = neighbours(METALS[name], width + 0.1, space - 0.01, run + 0.5)
    only(measure(tmp_path, shapes), name, 1)


@pytest.mark.parametrize("name, space, width, run", WIDE_RULES)
def test_wide_space_met(tmp_path, name, space, width, run):
    shapes = neighbours(METALS[name], width + 0.1, space + 0.01, run + 0.5)
    only(measure(tmp_path, shapes), name, 0)


@pytest.mark.parametrize("name, space, width, run", WIDE_RULES)
def test_narrow_lines_exempt(tmp_path, name, space, width, run):
    shapes = neighbours(METALS[name], width - 0.02, space - 0.01, run + 0.5)
    only(measure(tmp_path, shapes), name, 0)


@pytest.mark.parametrize("name, space, width, run", WIDE_RULES)
def test_short_run_exempt(tmp_path, name, space, width, run):
    shapes = neighbours(METALS[name], width + 0.1, space - 0.01, run - 0.1)
    only(measure(tmp_path, shapes), name, 0)


@pytest.mark.parametrize("name", list(METALS))
def test_lone_wide_line_clean(tmp_path, name):
    only(measure(tmp_path, [(METALS[name], (0, 0, 20, 80))]), name, 0)


# wide-metal spacing, M1.f Mn.f

@pytest.mark.parametrize("name", ["metal1", "metal2", "metal5"])
@pytest.mark.parametrize("width, gap, run, count", [
    (10.5, 0.55, 12, 1),
    (10.5, 0.65, 12, 0),
    (9.5, 0.55, 12, 0),
    (10.5, 0.55, 9, 0),
])
def test_very_wide_space(tmp_path, name, width, gap, run, count):
    shapes = neighbours(METALS[name], width, gap, run, narrow_width=0.5, length=20)
    only(measure(tmp_path, shapes), name, count)


# wide-metal spacing, TM2.bR

@pytest.mark.parametrize("width, gap, run, count", [
    (5.5, 4.9, 60, 1),
    (5.5, 5.1, 60, 0),
    (4.5, 4.9, 60, 0),
    (5.5, 4.9, 45, 0),
])
def test_topmetal2_space(tmp_path, width, gap, run, count):
    shapes = neighbours(METALS["topmetal2"], width, gap, run, narrow_width=2, length=70)
    only(measure(tmp_path, shapes), "topmetal2", count)


def test_topmetal2_inductor_exempt(tmp_path):
    shapes = neighbours(METALS["topmetal2"], 5.5, 4.9, 60, narrow_width=2, length=70)
    only(measure(tmp_path, shapes + [(IND, (-1, -1, 6, 71))]), "topmetal2", 0)


# inputs that must fail

def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path / "absent.gds")
    assert code != 0
    assert not figures


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, figures = run(path)
    assert code != 0
    assert not figures


def test_truncated_file_fails(tmp_path):
    path = write_gds(tmp_path / "test.gds", nplus(0, 0, 2, 2) + tie(5, 0, 7, 2))
    path.write_bytes(path.read_bytes()[:100])
    code, figures = run(path)
    assert code != 0
    assert not figures


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, figures = run(path)
    assert code != 0


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "test.gds", nplus(0, 0, 2, 2) + tie(5, 0, 7, 2))
    code, figures = run(path, top="array")
    assert code != 0
    assert not figures
