# LEF pin directions come from the cell's function, not from what the pin touches.

import dataclasses
import re
from pathlib import Path

import pytest

from grapl import build, function, lef, schematic
from grapl.function import FunctionError

CASES = Path(__file__).parent / "cases" / "cells"
TABLE = CASES / "functions.toml"
NAND2_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def lef_directions(text):
    return dict(re.findall(r"  PIN (\w+)\n    DIRECTION (\w+) ;", text))


@pytest.fixture(scope="module")
def tg_and2(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    layout = build.build("tg_and2", out, source=CASES, functions=TABLE)
    return layout, (out / "lef" / "tg_and2.lef").read_text()


def test_pass_gate_input_touches_only_diffusion():
    devices = schematic.read(CASES / "tg_and2.spice").devices
    assert all(device.gate != "A" for device in devices)
    assert any("A" in (device.source, device.drain) for device in devices)


def test_pass_gate_input_is_an_input(tg_and2):
    _, text = tg_and2
    assert lef_directions(text) == {"A": "INPUT", "S": "INPUT", "X": "OUTPUT", "VGND": "INOUT",
                                    "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT"}


def test_directions_follow_the_function():
    nand2 = function.load("nand2", TABLE)
    assert lef.directions(nand2, NAND2_PORTS) == {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}


def test_port_the_function_does_not_name_fails():
    renamed = function.load("nand2_renamed", TABLE)
    with pytest.raises(ValueError, match="nand2_renamed: port B is not named in the cell's function"):
        lef.directions(renamed, NAND2_PORTS)


def test_function_pin_without_a_port_fails():
    tg = function.load("tg_and2", TABLE)
    with pytest.raises(ValueError, match="tg_and2: the function names S, which"):
        lef.directions(tg, ["A", "VGND", "VNB", "VPB", "VPWR", "X"])


def test_build_stops_on_a_port_the_function_leaves_out(tmp_path):
    table = tmp_path / "functions.toml"
    table.write_text('[nand2]\ninputs = ["A"]\noutputs = { Y = "!A" }\n')
    with pytest.raises(ValueError, match="nand2: port B is not named"):
        build.build("nand2", tmp_path / "out", source=CASES, functions=table)
    assert not (tmp_path / "out").exists()


def test_build_stops_on_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(FunctionError, match="no function table"):
        build.build("nand2", tmp_path / "out", source=CASES, functions=tmp_path / "none.toml")

    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[nand2\ninputs = ["A", "B"]\n')
    with pytest.raises(FunctionError, match="garbled.toml"):
        build.build("nand2", tmp_path / "out", source=CASES, functions=garbled)

    other = tmp_path / "other.toml"
    other.write_text('[nand2]\ninputs = ["A", "B"]\noutputs = { Y = "!(A&B)" }\n')
    with pytest.raises(FunctionError, match="no function for edge_inv"):
        build.build("edge_inv", tmp_path / "out", source=CASES, functions=other)
    assert not (tmp_path / "out").exists()


def test_write_refuses_another_cells_function(tg_and2, tmp_path):
    layout, _ = tg_and2
    with pytest.raises(ValueError, match="tg_and2: the function given is nand2's"):
        lef.write(layout, tmp_path / "x.lef", ["A", "S", "VGND", "VNB", "VPB", "VPWR", "X"],
                  function.load("nand2", TABLE))


def test_write_refuses_a_port_without_a_pin(tg_and2, tmp_path):
    layout, _ = tg_and2
    unpinned = dataclasses.replace(layout, pins={name: boxes for name, boxes in layout.pins.items() if name != "X"})
    with pytest.raises(ValueError, match="port X has no pin"):
        lef.write(unpinned, tmp_path / "x.lef", ["A", "S", "VGND", "VNB", "VPB", "VPWR", "X"],
                  function.load("tg_and2", TABLE))
