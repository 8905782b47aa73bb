"""Tests of layout/fold_bodies.py on small netlists written at test time."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fold_bodies = load("fold_bodies")
STRIPS = load("fbarray").strips()


def body(index):
    x = STRIPS[index][0]
    return f"net_{int(x)}_{round((x - int(x)) * 100):02d}_0"


def netlist(caps, bodies):
    lines = [".subckt fbarray IIN RE0 RE1 RE2 RE3 RE4 RE5 RE6 RE7 VSS"]
    lines += [f"X{k} {first} {second} VSS rhigh l=0.141m w=2u" for k, (first, second) in enumerate(
        pair for _, pair in STRIPS if pair)]
    lines += [f"Cw{k} {first} {second} {value}" for k, (first, second, value) in enumerate(caps)]
    lines += [f"Rfloat{k} {net} 0 1e15" for k, net in enumerate(bodies)]
    lines.append(".ends fbarray")
    return "\n".join(lines)


def every_body():
    return [body(index) for index in range(len(STRIPS))]


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            words = line.split()
            found[tuple(sorted(words[1:3]))] = float(words[3])
    return found


def test_body_splits_onto_its_ends():
    first_unit = next(index for index, (_, pair) in enumerate(STRIPS) if pair)
    bottom, top = STRIPS[first_unit][1]
    caps = [(body(first_unit), "VSS", "40e-15"), (body(first_unit), "RE5", "2e-15"), ("IIN", "VSS", "10e-15")]
    caps += [(name, "RE6", "1e-15") for name in every_body() if name != body(first_unit)]
    text, count, before, after = fold_bodies.fold(netlist(caps, every_body()), STRIPS)
    found = capacitors(text)
    assert count == len(STRIPS)
    assert "net_" not in text and "Rfloat" not in text
    assert found[tuple(sorted((bottom, "VSS")))] == pytest.approx(20e-15 + 10e-15 * (bottom == "IIN"))
    assert found[tuple(sorted((top, "VSS")))] == pytest.approx(20e-15 + 10e-15 * (top == "IIN"))
    assert found[tuple(sorted((bottom, "RE5")))] == pytest.approx(1e-15)
    assert found[tuple(sorted((top, "RE5")))] == pytest.approx(1e-15)
    lost = sum(0.5e-15 for _, pair in STRIPS if pair for end in pair if end == "RE6")
    assert after == pytest.approx(before - lost, rel=1e-9)


def test_dummy_body_joins_vss():
    caps = [(name, "IIN", "2e-15") for name in every_body()]
    text, _, _, after = fold_bodies.fold(netlist(caps, every_body()), STRIPS)
    assert capacitors(text)[("IIN", "VSS")] == pytest.approx(4 * 2e-15 + sum(
        1e-15 for _, pair in STRIPS if pair and "VSS" in pair))
    assert after > 0


def test_stray_floating_net_fails():
    caps = [(name, "VSS", "1e-15") for name in every_body()] + [("net_1_5_7", "VSS", "1e-15")]
    with pytest.raises(fold_bodies.NetlistError, match="no strip"):
        fold_bodies.fold(netlist(caps, every_body()), STRIPS)


def test_missing_body_fails():
    caps = [(name, "VSS", "1e-15") for name in every_body()[1:]]
    with pytest.raises(fold_bodies.NetlistError, match="bodies for"):
        fold_bodies.fold(netlist(caps, every_body()[1:]), STRIPS)


def test_netlist_without_bodies_fails():
    with pytest.raises(fold_bodies.NetlistError, match="no floating net"):
        fold_bodies.fold(netlist([("IIN", "VSS", "1e-15")], []), STRIPS)
