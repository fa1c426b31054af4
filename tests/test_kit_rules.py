"""LU.b and wide-line spacing scripts on small drawn layouts."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules"
LU_B = RULES / "lu_b.py"
WIDE_SPACING = RULES / "wide_spacing.py"
KIT_RULES = RULES / "kit_rules.sh"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)


def draw(path, shapes, child=None, child_at=(0, 0), top="top"):
    """Write a GDS whose top cell holds shapes ({layer: [(x1, y1, x2, y2) in um]})."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    if child:
        sub = layout.create_cell("sub")
        for layer, boxes in child.items():
            index = layout.layer(*layer)
            for box in boxes:
                sub.shapes(index).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(*child_at))))
    layout.write(str(path))
    return path


def run(script, *arguments, **environment):
    command = [sys.executable, str(script)] if script.suffix == ".py" else ["bash", str(script)]
    return subprocess.run(
        command + [str(argument) for argument in arguments],
        capture_output=True, text=True, env={**os.environ, **environment})


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: int(value) for name, value in FIGURE.findall(result.stdout)}


def n_plus(x, y, width=2.0, height=1.0):
    return {ACTIV: [(x, y, x + width, y + height)]}


def tie(x, y, contact=True):
    shapes = {
        ACTIV: [(x, y, x + 1.0, y + 1.0)],
        PSD: [(x - 0.2, y - 0.2, x + 1.2, y + 1.2)],
    }
    if contact:
        shapes[CONT] = [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]
    return shapes


def union(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def lu_b(path, *top):
    return figures(run(LU_B, path, *top))["lu_b_violations"]


def wide_spacing(path, *top):
    return figures(run(WIDE_SPACING, path, *top))["wide_spacing_violations"]


# LU.b

# distances from the far corner of the N+ area at the origin
@pytest.mark.parametrize("tie_x, expected", [
    (10.0, 0),
    (20.0, 0),
    (20.1, 1),
    (27.0, 1),
])
def test_lu_b_distance(tmp_path, tie_x, expected):
    path = draw(tmp_path / "lu.gds", union(n_plus(0, 0), tie(tie_x, 0)))
    assert lu_b(path) == expected


@pytest.mark.parametrize("offset, expected", [
    (13.0, 0),   # 18.4 um
    (15.0, 1),   # 21.2 um
])
def test_lu_b_diagonal(tmp_path, offset, expected):
    path = draw(tmp_path / "lu.gds", union(n_plus(0, 0), tie(offset, offset)))
    assert lu_b(path) == expected


def test_lu_b_every_part_of_long_n_plus(tmp_path):
    # The tie touches the reach of the strip's left end only
    path = draw(tmp_path / "lu.gds", union(n_plus(0, 0, width=30.0), tie(-3.0, 0)))
    assert lu_b(path) == 1


def test_lu_b_tie_needs_contact(tmp_path):
    path = draw(tmp_path / "lu.gds", union(n_plus(0, 0), tie(10.0, 0, contact=False)))
    assert lu_b(path) == 1


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    well = {NWELL: [(8.0, -2.0, 14.0, 4.0)]}
    path = draw(tmp_path / "lu.gds", union(n_plus(0, 0), tie(10.0, 0), well))
    assert lu_b(path) == 1


def test_lu_b_n_plus_in_nwell_is_exempt(tmp_path):
    well = {NWELL: [(-2.0, -2.0, 4.0, 3.0)]}
    path = draw(tmp_path / "lu.gds", union(n_plus(0, 0), well, tie(40.0, 0)))
    assert lu_b(path) == 0


def test_lu_b_counts_each_region(tmp_path):
    shapes = union(n_plus(0, 0), n_plus(0, 30.0), n_plus(60.0, 0), tie(10.0, 0))
    path = draw(tmp_path / "lu.gds", shapes)
    assert lu_b(path) == 2


def test_lu_b_tie_in_subcell(tmp_path):
    near = draw(tmp_path / "near.gds", n_plus(0, 0), child=tie(0, 0), child_at=(10.0, 0))
    far = draw(tmp_path / "far.gds", n_plus(0, 0), child=tie(0, 0), child_at=(27.0, 0))
    assert lu_b(near) == 0
    assert lu_b(far) == 1


# wide-line spacing

def pair(layer, width, space, run, second_width=None):
    second_width = width if second_width is None else second_width
    return {layer: [(0, 0, width, run), (width + space, 0, width + space + second_width, run)]}


@pytest.mark.parametrize("shapes, expected", [
    (pair(METAL2, 11.0, 0.3, 12.0), 1),              # M2.f
    (pair(METAL2, 11.0, 0.6, 12.0), 0),
    (pair(METAL2, 11.0, 0.3, 10.0), 0),              # run not above 10 um
    (pair(METAL2, 1.0, 0.22, 12.0), 1),              # M2.e
    (pair(METAL2, 1.0, 0.24, 12.0), 0),
    (pair(METAL2, 0.39, 0.22, 12.0), 0),             # not wider than 0.39 um
    (pair(METAL2, 1.0, 0.22, 12.0, second_width=0.2), 1),
    (pair(METAL1, 0.5, 0.2, 12.0), 1),               # M1.e
    (pair(METAL1, 0.5, 0.2, 1.0), 0),                # run not above 1 um
    (pair(METAL1, 0.3, 0.2, 12.0), 0),               # not wider than 0.3 um
    (pair(METAL1, 11.0, 0.4, 12.0), 1),              # M1.f
    (pair(METAL3, 1.0, 0.22, 12.0), 1),
    (pair(METAL4, 1.0, 0.22, 12.0), 1),
    (pair(METAL5, 11.0, 0.5, 12.0), 1),
    (pair(TOPMETAL2, 6.0, 4.0, 60.0), 1),            # TM2.bR
    (pair(TOPMETAL2, 6.0, 4.0, 40.0), 0),
    (pair(TOPMETAL2, 6.0, 5.0, 60.0), 0),
])
def test_wide_spacing_pairs(tmp_path, shapes, expected):
    path = draw(tmp_path / "wide.gds", shapes)
    assert wide_spacing(path) == expected


def test_wide_spacing_notch_in_one_polygon(tmp_path):
    arms = {METAL2: [(0, 0, 1.0, 12.0), (1.22, 0, 2.22, 12.0), (0, 0, 2.22, 1.0)]}
    path = draw(tmp_path / "wide.gds", arms)
    assert wide_spacing(path) == 1


def test_wide_spacing_adds_up(tmp_path):
    shapes = union(pair(METAL2, 11.0, 0.3, 12.0), pair(METAL3, 1.0, 0.22, 12.0))
    path = draw(tmp_path / "wide.gds", shapes)
    assert wide_spacing(path) == 2


# failures

def broken_layouts(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_text("not a layout\n")
    whole = draw(tmp_path / "whole.gds", pair(METAL2, 1.0, 0.22, 12.0))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole.read_bytes()[:60])
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    return {
        "missing": tmp_path / "missing.gds",
        "garbage": garbage,
        "truncated": truncated,
        "no top cell": empty,
    }


@pytest.mark.parametrize("script", [LU_B, WIDE_SPACING, KIT_RULES], ids=lambda path: path.name)
@pytest.mark.parametrize("case", ["missing", "garbage", "truncated", "no top cell"])
def test_broken_layout_fails(tmp_path, script, case):
    result = run(script, broken_layouts(tmp_path)[case], PYTHON=sys.executable)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert result.stderr.strip()


@pytest.mark.parametrize("script", [LU_B, WIDE_SPACING], ids=lambda path: path.name)
def test_unknown_top_cell_fails(tmp_path, script):
    path = draw(tmp_path / "wide.gds", pair(METAL2, 1.0, 0.22, 12.0))
    result = run(script, path, "nosuchcell")
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


def test_several_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name, space in (("first", 0.22), ("second", 0.3)):
        cell = layout.create_cell(name)
        index = layout.layer(*METAL2)
        for box in pair(METAL2, 1.0, space, 12.0)[METAL2]:
            cell.shapes(index).insert(db.DBox(*box))
    path = tmp_path / "two.gds"
    layout.write(str(path))

    assert run(WIDE_SPACING, path).returncode != 0
    assert wide_spacing(path, "first") == 1
    assert wide_spacing(path, "second") == 0


def test_kit_rules_prints_both(tmp_path):
    shapes = union(n_plus(0, 0), tie(27.0, 0), pair(METAL2, 11.0, 0.3, 12.0))
    path = draw(tmp_path / "both.gds", shapes)
    result = run(KIT_RULES, path, PYTHON=sys.executable)
    assert figures(result) == {"lu_b_violations": 1, "wide_spacing_violations": 1}
