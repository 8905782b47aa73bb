"""Tests of layout/merge_fingers.py on small netlists written at test time."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

HEAD = ".subckt cell A B G VDD VSS\n"
TAIL = ".ends cell\n"


def mos(name, drain, gate, source, bulk, model="sg13_hv_nmos", w="2u", l="0.5u", ad="1p", as_="2p",
        pd="3u", ps="4u"):
    return f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l} pre_layout=0\n"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13"):
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:6], {k: v for k, v in params.items()})
    return found


def test_three_fingers_one_flipped_become_one_device():
    text = HEAD + mos("X0", "A", "G", "B", "VSS") + mos("X1", "B", "G", "A", "VSS") + \
        mos("X2", "A", "G", "B", "VSS", w="4u", ad="5p", as_="7p", pd="11u", ps="13u") + TAIL
    merged, before, after = merge_fingers.merge(text)
    assert (before, after) == (3, 1)
    (nets, params), = devices(merged).values()
    assert nets == ["A", "G", "B", "VSS", "sg13_hv_nmos"]
    assert float(params["w"]) == pytest.approx(8e-6)
    assert params["ng"] == "3"
    assert params["l"] == "0.5u"
    # X1 runs from B to A, so its source area adds to the drain side of the merged device
    assert float(params["ad"]) == pytest.approx(1e-12 + 2e-12 + 5e-12)
    assert float(params["as"]) == pytest.approx(2e-12 + 1e-12 + 7e-12)
    assert float(params["pd"]) == pytest.approx(3e-6 + 4e-6 + 11e-6)
    assert float(params["ps"]) == pytest.approx(4e-6 + 3e-6 + 13e-6)


@pytest.mark.parametrize("other", [
    mos("X1", "A", "B", "B", "VSS"),                       # another gate
    mos("X1", "A", "G", "VSS", "VSS"),                     # another source
    mos("X1", "A", "G", "B", "VSS", l="1u"),               # another length
    mos("X1", "A", "G", "B", "VDD", model="sg13_hv_pmos"),  # another model and bulk
])
def test_devices_that_differ_stay_apart(other):
    text = HEAD + mos("X0", "A", "G", "B", "VSS") + other + TAIL
    merged, before, after = merge_fingers.merge(text)
    assert (before, after) == (2, 2)
    assert set(devices(merged)) == {"X0", "X1"}


def test_shorted_dummies_are_dropped_and_gated_ones_kept():
    text = HEAD + mos("X0", "VSS", "VSS", "VSS", "VSS", as_="500p") + mos("X1", "VSS", "VSS", "VSS", "VSS") + \
        mos("X2", "VSS", "G", "VSS", "VSS") + mos("X3", "A", "G", "B", "VSS") + TAIL
    merged, before, after = merge_fingers.merge(text)
    assert (before, after) == (4, 2)
    assert set(devices(merged)) == {"X2", "X3"}


def test_resistors_and_capacitors_pass_unchanged():
    lines = ["X5 A B VSS rhigh l=80u w=5u\n", "X6 A B VSS rhigh l=80u w=5u\n", "X7 A B cap_cmim l=37u w=37u\n",
             "Cw0 A B 1.5e-15\n", "Rfloat0 n1 0 1e15\n"]
    text = HEAD + mos("X0", "A", "G", "B", "VSS") + "".join(lines) + TAIL
    merged, _, _ = merge_fingers.merge(text)
    for line in lines:
        assert line in merged


def test_script_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("* cell\n" + HEAD + mos("X0", "A", "G", "B", "VSS") + mos("X1", "A", "G", "B", "VSS") + TAIL)
    target = tmp_path / "out" / "cell_merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "2 MOS merged into 1" in result.stdout
    assert len(devices(target.read_text())) == 1


@pytest.mark.parametrize("text", [
    HEAD + "X0 A G B VSS sg13_hv_nmos ad=1p l=0.5u\n" + TAIL,      # no w
    HEAD + "X0 A G B VSS sg13_hv_nmos w=2q l=0.5u\n" + TAIL,        # garbled number
    HEAD + "X0 A G B VSS sg13_hv_nmos w 2u l=0.5u\n" + TAIL,        # parameter without a value
    HEAD + "X5 A B VSS rhigh l=80u w=5u\n" + TAIL,                  # no MOS at all
    HEAD + mos("X0", "A", "G", "B", "VSS"),                         # no .ends
    "",                                                             # empty
])
def test_garbled_input_fails(tmp_path, text):
    source = tmp_path / "cell.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
