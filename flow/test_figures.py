"""Tests of flow/figures.py"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

SCRIPT = Path(__file__).resolve().parent / "figures.py"


def sta_log(folder, name, setup, hold):
    path = folder / name
    path.write_text(f"report_checks output\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n")
    return path


def report(folder, items, top="tia_ctrl"):
    body = "".join(
        f"  <item><category>'M1.b'</category><cell>{top}</cell>"
        f"<multiplicity>{count}</multiplicity><values/></item>\n"
        for count in items
    )
    path = folder / "main.lyrdb"
    path.write_text(
        '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
        f" <top-cell>{top}</top-cell>\n <categories/>\n <cells/>\n <items>\n{body} </items>\n"
        "</report-database>\n"
    )
    return path


# slack

def test_slack_read_with_its_sign(tmp_path):
    log = sta_log(tmp_path, "a.log", "2998.594", "-0.120")
    assert figures.read_slack(log, "setup") == 2998.594
    assert figures.read_slack(log, "hold") == -0.120


@pytest.mark.parametrize("order", [("rcmin", "rcmax"), ("rcmax", "rcmin")])
def test_worst_over_extractions_in_either_order(tmp_path, order):
    logs = {
        "rcmin": sta_log(tmp_path, "min.log", "3.000", "0.250"),
        "rcmax": sta_log(tmp_path, "max.log", "1.500", "0.400"),
    }
    result = figures.corner_slack("fast", {name: logs[name] for name in order})
    assert result["setup_slack_fast_rcmax_ns"] == 1.5
    assert result["hold_slack_fast_rcmin_ns"] == 0.25
    assert result["setup_slack_fast_ns"] == 1.5
    assert result["hold_slack_fast_ns"] == 0.25


def test_negative_slack_is_the_worst(tmp_path):
    logs = {
        "rcflow": sta_log(tmp_path, "flow.log", "0.500", "0.100"),
        "rcnom": sta_log(tmp_path, "nom.log", "0.400", "-0.300"),
    }
    result = figures.corner_slack("slow", logs)
    assert result["hold_slack_slow_ns"] == -0.3
    assert result["setup_slack_slow_ns"] == 0.4


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1.000\n",
    "setup_slack_ns = 1.000\nhold_slack_ns = 0.1\nhold_slack_ns = 0.2\n",
    "setup_slack_ns = 1.000\nhold_slack_ns = nan\n",
    "setup_slack_ns = 1.000\nhold_slack_ns = 0,200\n",
    "",
])
def test_missing_or_garbled_slack_fails(tmp_path, text):
    log = tmp_path / "bad.log"
    log.write_text(text)
    with pytest.raises(figures.FigureError):
        figures.corner_slack("slow", {"rcnom": log})


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        figures.corner_slack("slow", {"rcnom": tmp_path / "none.log"})


# DRC

def test_drc_counts_markers_with_multiplicity(tmp_path):
    assert figures.drc_violations(report(tmp_path, [1, 2, 1]), "tia_ctrl") == 4


def test_clean_report_gives_zero(tmp_path):
    assert figures.drc_violations(report(tmp_path, []), "tia_ctrl") == 0


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.drc_violations(tmp_path / "none.lyrdb", "tia_ctrl")
    truncated = tmp_path / "cut.lyrdb"
    truncated.write_text(report(tmp_path, [1]).read_text()[:150])
    with pytest.raises(figures.FigureError):
        figures.drc_violations(truncated, "tia_ctrl")
    no_items = tmp_path / "noitems.lyrdb"
    no_items.write_text("<report-database><top-cell>tia_ctrl</top-cell></report-database>")
    with pytest.raises(figures.FigureError):
        figures.drc_violations(no_items, "tia_ctrl")


def test_report_of_another_cell_or_bad_multiplicity_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.drc_violations(report(tmp_path, [1], top="nokit_cell"), "tia_ctrl")
    with pytest.raises(figures.FigureError):
        figures.drc_violations(report(tmp_path, ["x"]), "tia_ctrl")


# LVS

def lvs_database(folder, reference, error=False, top="tia_ctrl"):
    """Two labelled Metal1 wires compared with REFERENCE, written as a KLayout LVS database."""
    import klayout.db as db

    layout = db.Layout()
    cell = layout.create_cell(top)
    metal, label = layout.layer(8, 0), layout.layer(8, 25)
    for y, name in ((0, "a"), (500, "b")):
        cell.shapes(metal).insert(db.Box(0, y, 1000, y + 100))
        cell.shapes(label).insert(db.Text(name, db.Trans(db.Vector(500, y + 50))))
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, cell, []))
    wires = lvs.make_layer(metal, "metal1")
    texts = lvs.make_text_layer(label, "metal1_text")
    lvs.connect(wires)
    lvs.connect(wires, texts)
    lvs.extract_netlist()
    spice = folder / "reference.cir"
    spice.write_text(reference)
    lvs.reference = db.Netlist()
    lvs.reference.read(str(spice), db.NetlistSpiceReader())
    lvs.compare(db.NetlistComparer())
    if error:
        entry = db.LogEntryData()
        entry.severity = db.LogEntryData.Error
        entry.message = "Port mismatch"
        lvs.add_log_entry(entry)
    path = folder / "top.lvsdb"
    lvs.write(str(path))
    return path


def test_matching_layout_gives_zero(tmp_path):
    path = lvs_database(tmp_path, ".subckt tia_ctrl a b\n.ends\n")
    assert figures.lvs_errors(path, "tia_ctrl") == 0


def test_missing_device_counts_each_unmatched_pair(tmp_path):
    # the circuit, both nets and the resistor
    path = lvs_database(tmp_path, ".subckt tia_ctrl a b\nR1 a b 1k\n.ends\n")
    assert figures.lvs_errors(path, "tia_ctrl") == 4


def test_error_message_counts(tmp_path):
    path = lvs_database(tmp_path, ".subckt tia_ctrl a b\n.ends\n", error=True)
    assert figures.lvs_errors(path, "tia_ctrl") == 1


def test_missing_garbled_or_other_lvs_database_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.lvs_errors(tmp_path / "none.lvsdb", "tia_ctrl")
    with pytest.raises(figures.FigureError):
        figures.lvs_errors(report(tmp_path, []), "tia_ctrl")
    path = lvs_database(tmp_path, ".subckt nokit_top a b\n.ends\n", top="nokit_top")
    with pytest.raises(figures.FigureError):
        figures.lvs_errors(path, "tia_ctrl")


# command line

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    log = sta_log(tmp_path, "a.log", "2.000", "0.114")
    done = run("slack", "fast", f"rcflow={log}")
    assert done.returncode == 0
    assert "hold_slack_fast_rcflow_ns = 0.114" in done.stdout.splitlines()
    assert "hold_slack_fast_ns = 0.114" in done.stdout.splitlines()
    done = run("drc", report(tmp_path, [1, 1]), "tia_ctrl")
    assert done.returncode == 0 and done.stdout == "drc_violations = 2\n"


def test_command_fails_without_output(tmp_path):
    for args in (("slack", "fast", f"rcflow={tmp_path / 'none.log'}"),
                 ("slack", "fast"),
                 ("drc", tmp_path / "none.lyrdb", "tia_ctrl"),
                 ("lvs", tmp_path / "none.lvsdb", "tia_ctrl")):
        done = run(*args)
        assert done.returncode != 0 and done.stdout == ""
