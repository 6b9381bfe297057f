"""Merging of the fingers that Magic extracts as separate transistors, and the order of the capacitors
(layout/extract.py)."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("extract", Path(__file__).resolve().parent.parent / "layout/extract.py")
extract = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extract)


def finger(name, drain, source, ad="1.9p", asrc="1.5p", pd="10.38u", ps="4u", gate="g", body="b", length="0.45u"):
    return f"{name} {drain} {gate} {source} {body} sg13_hv_nmos ad={ad} pd={pd} as={asrc} ps={ps} w=10u l={length}"


def fields(line):
    words = line.split()
    return words[:6], dict(word.split("=") for word in words[6:])


def test_fingers_with_either_orientation_merge_with_areas_on_their_own_side():
    merged = extract.merge_fingers([finger("X0", "d", "s"), finger("X1", "s", "d"), finger("X2", "d", "s")])
    assert len(merged) == 1
    nets, values = fields(merged[0])
    assert nets == ["X0", "d", "g", "s", "b", "sg13_hv_nmos"]
    assert values["w"] == "30u" and values["ng"] == "3" and values["l"] == "0.45u"
    # X1 has its drain on s, so its ad counts on s's side
    assert float(values["ad"][:-1]) == pytest.approx(1.9 + 1.5 + 1.9)
    assert float(values["as"][:-1]) == pytest.approx(1.5 + 1.9 + 1.5)
    assert float(values["pd"][:-1]) == pytest.approx(10.38 + 4 + 10.38)
    assert float(values["ps"][:-1]) == pytest.approx(4 + 10.38 + 4)


def test_fingers_on_other_gates_bodies_lengths_or_nets_stay_apart():
    lines = [finger("X0", "d", "s"), finger("X1", "d", "s", gate="h"), finger("X2", "d", "s", body="c"),
             finger("X3", "d", "s", length="0.5u"), finger("X4", "d", "t")]
    merged = extract.merge_fingers(lines)
    assert [line.split()[0] for line in merged] == ["X0", "X1", "X2", "X3", "X4"]
    assert all("ng=1" in line for line in merged)


def test_other_lines_pass_unchanged_and_in_place():
    lines = ["C0 a b 1f", finger("X0", "d", "s"), "X5 a b vss rhigh l=16u w=0.5u", finger("X1", "s", "d")]
    merged = extract.merge_fingers(lines)
    assert merged[0] == "C0 a b 1f" and merged[2] == "X5 a b vss rhigh l=16u w=0.5u" and len(merged) == 3
    assert "ng=2" in merged[1]


def test_a_device_with_unexpected_parameters_is_left_as_it_is():
    line = "X0 d g s b sg13_hv_nmos w=10u l=0.45u m=2"
    assert extract.merge_fingers([line, line]) == [line, line]


def test_an_unreadable_value_fails():
    with pytest.raises(SystemExit):
        extract.merge_fingers([finger("X0", "d", "s", ad="1.9q")])


# CAPACITOR ORDER

def test_capacitors_in_any_order_give_the_same_netlist():
    lines = [finger("X0", "d", "s"), "C7 b a 2f", "C2 a c 1.5e-17 $ **FLOATING", "C9 a b 1f", "C1_0 c a 3e-18"]
    first = extract.sort_capacitors(lines)
    second = extract.sort_capacitors([lines[0], *reversed(lines[1:])])
    assert first == second
    assert first == [lines[0], "C0 a b 1f", "C1 a b 2f", "C2 a c 3e-18", "C3 a c 1.5e-17"]


def test_a_garbled_capacitor_fails():
    with pytest.raises(SystemExit):
        extract.sort_capacitors(["C0 a b"])
    with pytest.raises(SystemExit):
        extract.sort_capacitors(["C0 a b 2x"])
