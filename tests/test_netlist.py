import pytest

from biax.netlist import NetlistError, convert, read_cell_library

LIBRARY = """
* two cells
.subckt cell_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nfet w=1 l=1
X1 Y A VPWR VPB pfet w=2
+ l=1
.ends
.subckt cell_tie VGND VNB VPB VPWR HI LO
R0 VGND LO 1
R1 HI VPWR 1
.ends
"""


def design(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}, "$mid": {"bits": [4], "hide_name": 1}},
        "cells": cells,
    }}}


def test_library_ports_and_continuations():
    library = read_cell_library(LIBRARY)
    assert library["cell_inv"][0] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "l=1" in library["cell_inv"][1][2]


def test_pins_follow_the_library_order():
    cells = {
        "u1": {"type": "cell_inv", "connections": {"A": [2], "Y": [4]}},
        "u2": {"type": "cell_inv", "connections": {"A": [4], "Y": [3]}},
    }
    text = convert(design(cells), read_cell_library(LIBRARY), "top")
    lines = text.splitlines()
    assert lines[0] == ".subckt top a y vdd vss"
    assert lines[1] == "x0 a vss vss vdd vdd mid cell_inv"
    assert lines[2] == "x1 mid vss vss vdd vdd y cell_inv"
    assert text.count(".subckt cell_inv") == 1


def test_unused_tie_output_gets_its_own_node():
    cells = {"u1": {"type": "cell_tie", "connections": {"HI": [3]}}}
    text = convert(design(cells), read_cell_library(LIBRARY), "top")
    assert "x0 vss vss vdd vdd y open_0_lo cell_tie" in text


@pytest.mark.parametrize("cells", [
    {"u1": {"type": "cell_nand", "connections": {"A": [2], "Y": [3]}}},
    {"u1": {"type": "cell_inv", "connections": {"Y": [3]}}},
    {"u1": {"type": "cell_inv", "connections": {"A": ["0"], "Y": [3]}}},
])
def test_unknown_cell_open_input_or_constant_fail(cells):
    with pytest.raises(NetlistError):
        convert(design(cells), read_cell_library(LIBRARY), "top")


def test_missing_top_and_unterminated_cell_fail():
    with pytest.raises(NetlistError):
        convert(design({}), read_cell_library(LIBRARY), "other")
    with pytest.raises(NetlistError):
        read_cell_library(".subckt broken A\nX0 A B r\n")
