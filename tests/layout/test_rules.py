"""Tests of layout/rules.py on small layouts drawn at test time."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

ACTIV = (1, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

FIGURES = [
    "lu_b_violations",
    "wide_space_metal1_violations",
    "wide_space_metal2_5_violations",
    "wide_space_10um_violations",
    "wide_space_topmetal2_violations",
]


# Drawing helpers, in um

def tie(x, y, size=1.0):
    return [(ACTIV, x, y, x + size, y + size), (PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def nplus(x, y, width=0.5, height=0.5):
    return [(ACTIV, x, y, x + width, y + height), (NSD, x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2)]


def pair(layer, wide, narrow, space, wide_run, narrow_run=None, wide_left=True):
    # Two vertical lines facing each other, bottoms aligned
    narrow_run = wide_run if narrow_run is None else narrow_run
    if wide_left:
        return [(layer, 0, 0, wide, wide_run), (layer, wide + space, 0, wide + space + narrow, narrow_run)]
    return [(layer, 0, 0, narrow, narrow_run), (layer, narrow + space, 0, narrow + space + wide, wide_run)]


def ring(x, y, outer, width):
    inner = db.Region(db.Box(*[round(v * 1000) for v in (x + width, y + width, x + outer - width, y + outer - width)]))
    frame = db.Region(db.Box(*[round(v * 1000) for v in (x, y, x + outer, y + outer)])) - inner
    psd = frame.sized(200)
    return [(ACTIV, frame), (PSD, psd)]


def draw(path, shapes, top="core", child_shapes=None, child_places=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for shape in shapes:
        layer, geometry = shape[0], shape[1:]
        index = layout.layer(*layer)
        if isinstance(geometry[0], db.Region):
            cell.shapes(index).insert(geometry[0])
        else:
            cell.shapes(index).insert(db.DBox(*geometry))
    if child_shapes:
        child = layout.create_cell("child")
        for layer, *box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for transformation in child_places:
            cell.insert(db.DCellInstArray(child.cell_index(), transformation))
    layout.write(str(path))
    return path


def run(*arguments):
    result = subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("note: "):
            assert "=" not in line
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        assert match, f"unparsed line: {line}"
        values[match.group(1)] = int(match.group(2))
    assert sorted(values) == sorted(FIGURES)
    return values


def measure(tmp_path, shapes, **options):
    return figures(run(draw(tmp_path / "case.gds", shapes, **options), "core"))


# Each case: shapes, and the counts that are not zero
CASES = {
    # LU.b along an axis, far side of the N+ 19.9 and 20.1 um from the tie
    "lu_b_inside": (tie(0, 0) + nplus(20.4, 0), {}),
    "lu_b_outside": (tie(0, 0) + nplus(20.6, 0), {"lu_b_violations": 1}),
    "lu_b_at_limit": (tie(0, 0) + nplus(20.5, 0), {}),
    "lu_b_inside_left": (nplus(0, 0) + tie(19.9, 0), {}),
    "lu_b_outside_left": (nplus(0, 0) + tie(20.1, 0), {"lu_b_violations": 1}),

    # LU.b on the diagonal, far corner of the N+ 19.80 and 20.22 um from the tie's corner
    "lu_b_diagonal_inside": (tie(0, 0) + nplus(14.5, 14.5), {}),
    "lu_b_diagonal_outside": (tie(0, 0) + nplus(14.8, 14.8), {"lu_b_violations": 1}),

    # An N+ strip from 5 to 30 um: its far end is out of reach (the kit's deck passes it)
    "lu_b_long_strip": (tie(0, 0) + nplus(6.0, 0, width=25.0), {"lu_b_violations": 1}),

    # Two lone N+ areas count twice
    "lu_b_two_areas": (tie(0, 0) + nplus(30, 0) + nplus(0, 30), {"lu_b_violations": 2}),

    # N+ in NWell is a well tie, not an N+ area in PWell
    "lu_b_nplus_in_nwell": (tie(0, 0) + nplus(40, 0) + [(NWELL, 38, -2, 43, 3)], {}),

    # P+ in NWell is no substrate tie
    "lu_b_pplus_in_nwell": (tie(0, 0) + [(NWELL, -2, -2, 3, 3)] + nplus(6, 0), {"lu_b_violations": 1}),

    # N+ under PWell.block is not in PWell
    "lu_b_pwell_block": (tie(0, 0) + nplus(30, 0) + [(PWELL_BLOCK, 28, -2, 33, 3)], {}),

    # A ring of ties: the centre of a 100 um ring is about 49 um away, a spot near its side 9 um
    "lu_b_ring_centre": (ring(0, 0, 100, 1) + nplus(49.75, 49.75), {"lu_b_violations": 1}),
    "lu_b_ring_side": (ring(0, 0, 100, 1) + nplus(10, 49.75), {}),

    # M1.e: 0.31 um line, 1.1 um run
    "metal1_space_021_left": (pair(METAL1, 0.31, 0.16, 0.21, 1.1), {"wide_space_metal1_violations": 1}),
    "metal1_space_021_right": (pair(METAL1, 0.31, 0.16, 0.21, 1.1, wide_left=False),
                               {"wide_space_metal1_violations": 1}),
    "metal1_space_022": (pair(METAL1, 0.31, 0.16, 0.22, 1.1), {}),
    "metal1_space_023_left": (pair(METAL1, 0.31, 0.16, 0.23, 1.1), {}),
    "metal1_space_023_right": (pair(METAL1, 0.31, 0.16, 0.23, 1.1, wide_left=False), {}),
    "metal1_width_029": (pair(METAL1, 0.29, 0.16, 0.21, 1.1), {}),
    "metal1_width_030": (pair(METAL1, 0.30, 0.16, 0.21, 1.1), {}),
    "metal1_run_09": (pair(METAL1, 0.31, 0.16, 0.21, 5.0, narrow_run=0.9), {}),
    "metal1_run_10": (pair(METAL1, 0.31, 0.16, 0.21, 5.0, narrow_run=1.0), {}),
    "metal1_run_11": (pair(METAL1, 0.31, 0.16, 0.21, 5.0, narrow_run=1.1), {"wide_space_metal1_violations": 1}),
    "metal1_short_wide": (pair(METAL1, 0.31, 0.16, 0.21, 0.9, narrow_run=5.0), {}),

    # One marker for a gap between two wide lines (the kit's deck finds none), two for two gaps
    "metal1_both_wide": (pair(METAL1, 0.5, 0.5, 0.21, 2.0), {"wide_space_metal1_violations": 1}),
    "metal1_two_gaps": (pair(METAL1, 0.31, 0.16, 0.21, 1.1) + [(METAL1, -0.37, 0, -0.21, 1.1)],
                        {"wide_space_metal1_violations": 2}),
    "metal1_lone_wide": ([(METAL1, 0, 0, 20, 20)], {}),

    # Run along the wide part only: a 0.36 um section 0.5 and 1.1 um long, flush with the gap
    "metal1_wide_section_05": ([(METAL1, 0, 0, 0.16, 5), (METAL1, -0.2, 2, 0.16, 2.5), (METAL1, 0.37, 0, 0.53, 5)], {}),
    "metal1_wide_section_11": ([(METAL1, 0, 0, 0.16, 5), (METAL1, -0.2, 2, 0.16, 3.1), (METAL1, 0.37, 0, 0.53, 5)],
                               {"wide_space_metal1_violations": 1}),

    # A notch of 0.2 um beside a wide arm of the same line (the kit's deck does not flag it)
    "metal1_notch": ([(METAL1, 0, 0, 0.5, 2), (METAL1, 0.7, 0, 0.86, 2), (METAL1, 0, -0.5, 0.86, 0)],
                     {"wide_space_metal1_violations": 1}),

    # Metal1 takes 0.22 um, Metal2 0.24 um
    "metal1_space_023_wide_035": (pair(METAL1, 0.35, 0.16, 0.23, 1.1), {}),
    "metal2_space_023_wide_035": (pair(METAL2, 0.35, 0.2, 0.23, 1.1), {}),

    # Mn.e: 0.40 um line, 1.1 um run
    "metal2_space_023_left": (pair(METAL2, 0.40, 0.2, 0.23, 1.1), {"wide_space_metal2_5_violations": 1}),
    "metal2_space_023_right": (pair(METAL2, 0.40, 0.2, 0.23, 1.1, wide_left=False),
                               {"wide_space_metal2_5_violations": 1}),
    "metal2_space_025_left": (pair(METAL2, 0.40, 0.2, 0.25, 1.1), {}),
    "metal2_space_025_right": (pair(METAL2, 0.40, 0.2, 0.25, 1.1, wide_left=False), {}),
    "metal2_width_038": (pair(METAL2, 0.38, 0.2, 0.23, 1.1), {}),
    "metal2_run_09": (pair(METAL2, 0.40, 0.2, 0.23, 5.0, narrow_run=0.9), {}),
    "metal2_both_wide": (pair(METAL2, 0.5, 0.5, 0.23, 2.0), {"wide_space_metal2_5_violations": 1}),
    "metal3_space_023": (pair(METAL3, 0.40, 0.2, 0.23, 1.1), {"wide_space_metal2_5_violations": 1}),
    "metal4_space_023": (pair(METAL4, 0.40, 0.2, 0.23, 1.1), {"wide_space_metal2_5_violations": 1}),
    "metal5_space_023": (pair(METAL5, 0.40, 0.2, 0.23, 1.1), {"wide_space_metal2_5_violations": 1}),
    "metal2_to_metal5_each": (pair(METAL2, 0.40, 0.2, 0.23, 1.1) + pair(METAL5, 0.40, 0.2, 0.23, 1.1),
                              {"wide_space_metal2_5_violations": 2}),

    # M1.f and Mn.f: 10.1 um line, 10.5 um run
    "metal1_10um_055_left": (pair(METAL1, 10.1, 0.5, 0.55, 10.5), {"wide_space_10um_violations": 1}),
    "metal1_10um_055_right": (pair(METAL1, 10.1, 0.5, 0.55, 10.5, wide_left=False),
                              {"wide_space_10um_violations": 1}),
    "metal1_10um_065": (pair(METAL1, 10.1, 0.5, 0.65, 10.5), {}),
    "metal1_10um_width_99": (pair(METAL1, 9.9, 0.5, 0.55, 10.5), {}),
    "metal1_10um_run_99": (pair(METAL1, 10.1, 0.5, 0.55, 20.0, narrow_run=9.9), {}),
    "metal3_10um_055": (pair(METAL3, 10.1, 0.5, 0.55, 10.5), {"wide_space_10um_violations": 1}),
    "metal3_10um_065_right": (pair(METAL3, 10.1, 0.5, 0.65, 10.5, wide_left=False), {}),
    "metal2_10um_both_wide": (pair(METAL2, 10.5, 10.5, 0.55, 10.5), {"wide_space_10um_violations": 1}),
    "metal1_10um_020": (pair(METAL1, 10.1, 0.5, 0.20, 10.5),
                        {"wide_space_10um_violations": 1, "wide_space_metal1_violations": 1}),

    # TM2.bR: 5.1 um line, 51 um run
    "topmetal2_49_left": (pair(TOPMETAL2, 5.1, 2.0, 4.9, 51.0), {"wide_space_topmetal2_violations": 1}),
    "topmetal2_49_right": (pair(TOPMETAL2, 5.1, 2.0, 4.9, 51.0, wide_left=False),
                           {"wide_space_topmetal2_violations": 1}),
    "topmetal2_51": (pair(TOPMETAL2, 5.1, 2.0, 5.1, 51.0), {}),
    "topmetal2_width_49": (pair(TOPMETAL2, 4.9, 2.0, 4.9, 51.0), {}),
    "topmetal2_run_49": (pair(TOPMETAL2, 5.1, 2.0, 4.9, 80.0, narrow_run=49.0), {}),
    "topmetal2_both_wide": (pair(TOPMETAL2, 6.0, 6.0, 4.9, 51.0), {"wide_space_topmetal2_violations": 1}),
    "topmetal2_inductor": (pair(TOPMETAL2, 5.1, 2.0, 4.9, 51.0) + [(IND, -1, -1, 5.2, 52)], {}),
}


@pytest.mark.parametrize("name", CASES)
def test_case(tmp_path, name):
    shapes, expected = CASES[name]
    values = measure(tmp_path, shapes)
    assert values == {figure: expected.get(figure, 0) for figure in FIGURES}


def test_flattened(tmp_path):
    # The narrow line sits in a subcell placed twice, once mirrored
    child = [(METAL1, 0.52, 0, 0.68, 1.1)]
    places = [db.DCplxTrans(1, 0, False, 0, 0), db.DCplxTrans(1, 180, True, 0.31, 0)]
    shapes = [(METAL1, 0, 0, 0.31, 1.1), (ACTIV, 5, 5, 6, 6)]
    result = run(draw(tmp_path / "case.gds", shapes, child_shapes=child, child_places=places), "core")
    values = figures(result)
    assert values["wide_space_metal1_violations"] == 2


def test_empty_layers_noted(tmp_path):
    result = run(draw(tmp_path / "case.gds", pair(METAL1, 0.31, 0.16, 0.23, 1.1)), "core")
    values = figures(result)
    assert set(values.values()) == {0}
    for name in ("Activ", "pSD", "Metal2", "Metal5", "TopMetal2"):
        assert any(line.startswith("note: ") and name in line for line in result.stdout.splitlines()), name
    assert not any("Metal1" in line and "empty" in line for line in result.stdout.splitlines())


def test_no_ties(tmp_path):
    result = run(draw(tmp_path / "case.gds", nplus(0, 0)), "core")
    assert figures(result)["lu_b_violations"] == 1
    assert "note: pSD 14/0 is empty" in result.stdout


def test_top_cell_found(tmp_path):
    result = run(draw(tmp_path / "case.gds", pair(METAL1, 0.31, 0.16, 0.21, 1.1)))
    assert figures(result)["wide_space_metal1_violations"] == 1


def assert_fails(result):
    assert result.returncode != 0
    assert not re.search(r"^\w+ = ", result.stdout, re.MULTILINE)
    assert result.stderr.strip()


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "absent.gds", "core"))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert_fails(run(path, "core"))


def test_truncated_file(tmp_path):
    whole = draw(tmp_path / "whole.gds", pair(METAL1, 0.31, 0.16, 0.21, 1.1)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_fails(run(path, "core"))


def test_text_file(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    assert_fails(run(path, "core"))


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.write(str(path))
    assert_fails(run(path))


def test_wrong_top_cell(tmp_path):
    assert_fails(run(draw(tmp_path / "case.gds", pair(METAL1, 0.31, 0.16, 0.21, 1.1)), "other"))


def test_several_top_cells(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    for name in ("core", "spare"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    assert_fails(run(path))


def test_no_rule_layers(tmp_path):
    assert_fails(run(draw(tmp_path / "case.gds", [((99, 0), 0, 0, 5, 5)]), "core"))


def test_usage():
    assert_fails(run())


# Port labels against the sign-off netlist (--netlist)

METAL4_LABEL = (50, 25)
NETLIST = """* two-port cell
.subckt core VDDA VSS
+ OUT w=1
.ends core
"""


def labelled(path, labels, extra_shapes=()):
    """A Metal4 strip with the given labels (name, x, y) in the top cell, over a tied N+ area."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    for layer, *box in [(METAL4, 0, 0, 10, 1), *tie(20, 20), *extra_shapes]:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name, x, y in labels:
        cell.shapes(layout.layer(*METAL4_LABEL)).insert(db.DText(name, x, y))
    layout.write(str(path))
    return path


def port_count(tmp_path, labels, netlist=NETLIST):
    spice = tmp_path / "cells.spice"
    spice.write_text(netlist)
    result = run(labelled(tmp_path / "ports.gds", labels), "core", "--netlist", spice)
    assert result.returncode == 0, result.stderr
    counts = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return int(counts["unlabelled_ports"]), result.stdout


def test_ports_all_labelled(tmp_path):
    count, _ = port_count(tmp_path, [("VDDA", 1, 0.5), ("vss", 3, 0.5), ("OUT", 9.99, 0.5)])
    assert count == 0


def test_port_label_missing(tmp_path):
    count, stdout = port_count(tmp_path, [("VDDA", 1, 0.5), ("VSS", 3, 0.5)])
    assert count == 1
    assert "note: port OUT has no label on metal in core" in stdout


def test_port_label_off_metal(tmp_path):
    # OUT sits 10 nm past the end of the strip
    count, _ = port_count(tmp_path, [("VDDA", 1, 0.5), ("VSS", 3, 0.5), ("OUT", 10.01, 0.5)])
    assert count == 1


def test_port_netlist_without_cell(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(".subckt other A B\n.ends other\n")
    assert_fails(run(labelled(tmp_path / "ports.gds", [("A", 1, 0.5)]), "core", "--netlist", spice))


def test_port_netlist_missing(tmp_path):
    assert_fails(run(labelled(tmp_path / "ports.gds", [("A", 1, 0.5)]), "core", "--netlist",
                     tmp_path / "absent.spice"))
