"""Schematic reader: the library's full adder, every accepted notation and every refused one."""

from pathlib import Path

import pytest

from grapl.schematic import SchematicError, read, spice_number

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "schematic"


def test_full_adder():
    cell = read(ROOT / "cells" / "gr_fa_1.spice")
    assert cell.name == "gr_fa_1"
    assert cell.ports == ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
    assert len(cell.devices) == 28
    assert "coutb" in cell.nets() and "sumb" in cell.nets()

    kinds = [device.kind for device in cell.devices]
    assert kinds.count("n") == 14 and kinds.count("p") == 14
    for device in cell.devices:
        assert device.nf == 1
        if device.kind == "n":
            assert device.flavour == "nfet_01v8" and (device.w, device.l) == (0.42, 0.25)
        else:
            assert device.flavour == "pfet_01v8" and (device.w, device.l) == (0.55, 0.15)

    # stage sizes: carry 10, sum 14, inverters 4
    stages = [device.name[3] for device in cell.devices]
    assert (stages.count("C"), stages.count("S"), stages.count("O")) == (10, 14, 4)


def test_every_accepted_notation():
    cell = read(CASES / "good.spice")
    assert cell.name == "gr_nand2_t"
    assert [device.name for device in cell.devices] == ["XMP1", "xmp2", "XMN1", "XMN2"]
    first, second, third, fourth = cell.devices
    assert (first.drain, first.gate, first.source, first.bulk) == ("Y", "A", "VPWR", "VPB")
    assert (first.w, first.l, first.nf) == (0.84, 0.15, 2)
    assert (second.w, second.l, second.nf) == (0.84, 0.15, 1)
    assert third.w == 0.65 and third.flavour == "nfet_01v8_lvt" and third.kind == "n"
    assert (fourth.w, fourth.l) == (0.65, 0.15)
    assert cell.nets() == {"A", "B", "Y", "n1", "VGND", "VNB", "VPB", "VPWR"}


@pytest.mark.parametrize("text, value", [
    ("0.42", 0.42), ("420000u", 0.42), ("4.2e-1", 0.42), (".42", 0.42), ("420n", 4.2e-7),
    ("1meg", 1e6), ("1MEG", 1e6), ("2m", 2e-3), ("3k", 3e3), ("1mil", 25.4e-6), ("5", 5.0),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "u", "0.4x2", "fast", "1e", "0.42um", "--1"])
def test_spice_number_garbled(text):
    assert spice_number(text) is None


# file, line of the error, words the message must hold
BAD = [
    ("missing_ends.spice", 2, "has no .ends"),
    ("second_subckt.spice", 6, "a second .subckt"),
    ("hvt_model.spice", 3, "sky130_fd_pr__pfet_01v8_hvt is not one of"),
    ("missing_w.spice", 4, "has no w"),
    ("missing_l.spice", 3, "has no l"),
    ("duplicate_device.spice", 4, "defined twice"),
    ("unconnected_port.spice", 2, "port B is not connected"),
    ("missing_supply.spice", 2, "supply port VPB is missing"),
    ("garbled_value.spice", 3, "w=0.8x4 is not a number"),
    ("nano_width.spice", 4, "under the 0.15 um minimum"),
    ("off_grid.spice", 3, "off the 0.005 um grid"),
    ("short_gate.spice", 3, "l=0.1 is 0.1 um, under the 0.15 um minimum"),
    ("unknown_parameter.spice", 4, "unknown parameter ad"),
    ("continued_error.spice", 5, "l=fast is not a number"),
    ("orphan_continuation.spice", 2, "nothing to continue"),
    ("device_before_subckt.spice", 2, "before .subckt"),
    ("mosfet_line.spice", 3, "unexpected line starting M1"),
    ("wrong_bulk.spice", 4, "bulk VGND, not VNB"),
    ("fractional_nf.spice", 3, "nf=1.5 is not a positive whole number"),
    ("multiplier.spice", 3, "m=2 is not supported"),
    ("after_ends.spice", 5, "after .ends"),
    ("case_clash.spice", 2, "differ only in case"),
    ("short_line.spice", 3, "is not one of"),
    ("repeated_parameter.spice", 3, "parameter w is given twice"),
    ("no_devices.spice", 2, "has no devices"),
    ("wrong_ends.spice", 5, ".ends does not close gr_inv_t"),
    ("comment_only.spice", 1, "no .subckt"),
    ("finger_off_grid.spice", 4, "fingers 0.216667 um wide"),
]


@pytest.mark.parametrize("name, line, words", BAD, ids=[case[0] for case in BAD])
def test_refused(name, line, words):
    path = CASES / name
    with pytest.raises(SchematicError) as caught:
        read(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert words in message, message


def test_every_case_file_is_listed():
    listed = {case[0] for case in BAD} | {"good.spice"}
    assert {path.name for path in CASES.glob("*.spice")} == listed


def test_missing_file():
    with pytest.raises(SchematicError, match="cannot read"):
        read(CASES / "no_such_cell.spice")


INVERTER = """* inverter with one size under test
.subckt gr_inv_t A VGND VNB VPB VPWR Y
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 {size}
.ends
"""


@pytest.mark.parametrize("size, accepted", [
    ("w=0.15 l=0.15", True), ("w=0.145 l=0.15", False),
    ("w=0.42 l=0.15", True), ("w=0.42 l=0.145", False),
    ("w=0.3 l=0.15 nf=2", True), ("w=0.29 l=0.15 nf=2", False),
    ("w=0.42 l=0.15 nf=1", True), ("w=0.42 l=0.15 nf=0", False),
    ("w=0.425 l=0.15", True), ("w=0.4225 l=0.15", False),
])
def test_size_limits(tmp_path, size, accepted):
    path = tmp_path / "gr_inv_t.spice"
    path.write_text(INVERTER.format(size=size))
    if accepted:
        assert len(read(path).devices) == 2
    else:
        with pytest.raises(SchematicError, match=f"^{path}:4: "):
            read(path)
