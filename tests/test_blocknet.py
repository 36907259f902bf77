# Instance checks of the block netlists: counts from the RTL, and nothing resized, swapped or added.

import copy
import os
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from grapl import blocknet
from grapl.blocknet import (NetlistError, expected_cells, final_faults, read_def_components, read_netlist,
                            rtl_generic_cells, synth_faults, top_instances)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "block"
KIT_LIB = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

CENTRAL = Counter({"gr_fa_1": 12, "gr_ha_1": 6, "gr_maj3_1": 3, "gr_xor2_1": 16})

# the placed components of rca2.v, as the flow's DEF lists them
RCA2_DEF = r"""VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rca2 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30000 10000 ) ;
COMPONENTS 5 ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 1380 2720 ) N ;
    - _1_ sky130_fd_sc_hd__conb_1 + PLACED ( 1840 2720 ) N ;
    - g\[0\].fa.m.u gr_fa_1 + PLACED ( 3220 2720 ) N ;
    - g\[1\].fa.m.u gr_fa_1 + PLACED ( 13340 2720 ) N ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 23460 2720 ) N ;
END COMPONENTS
END DESIGN
"""


@pytest.fixture
def rca2():
    return top_instances(CASES / "rca2.v", "rca2")


@pytest.fixture
def rca2_def(tmp_path):
    path = tmp_path / "rca2.def"
    path.write_text(RCA2_DEF)
    return path


# the reader

def test_reads_instances_pins_and_escaped_names(rca2):
    assert sorted(rca2) == ["_1_", "g[0].fa.m.u", "g[1].fa.m.u"]
    assert rca2["g[0].fa.m.u"] == ("gr_fa_1", {"A": "a[0]", "B": "b[0]", "CIN": "_0_", "COUT": "c[1]",
                                               "SUM": "s[0]"})
    assert rca2["_1_"] == ("sky130_fd_sc_hd__conb_1", {"LO": "_0_"})


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        read_netlist(tmp_path / "none.v")
    text = (CASES / "rca2.v").read_text()
    garbled = tmp_path / "garbled.v"
    garbled.write_text(text.replace("    .B(b[1]),\n", "    .B(b[1]) +\n"))
    with pytest.raises(NetlistError):
        read_netlist(garbled)
    cut = tmp_path / "cut.v"
    cut.write_text(text[: text.index("endmodule")])
    with pytest.raises(NetlistError, match="ends inside"):
        read_netlist(cut)
    other = tmp_path / "other.v"
    other.write_text(text.replace("  wire _0_;\n", "  always @(a) s = a;\n"))
    with pytest.raises(NetlistError, match="unparsed|expected"):
        read_netlist(other)
    with pytest.raises(NetlistError, match="no module rca4"):
        top_instances(CASES / "rca2.v", "rca4")


def test_def_components(tmp_path, rca2_def):
    components = read_def_components(rca2_def)
    assert components["g[1].fa.m.u"] == "gr_fa_1"
    assert components["TAP_0"] == "sky130_fd_sc_hd__tapvpwrvgnd_1"
    short = tmp_path / "short.def"
    short.write_text(RCA2_DEF.replace("COMPONENTS 5 ;", "COMPONENTS 6 ;"))
    with pytest.raises(NetlistError, match="says 6"):
        read_def_components(short)
    with pytest.raises(NetlistError, match="no COMPONENTS"):
        read_def_components(CASES / "rca2.v")


# counts from the RTL

def test_central_counts_from_the_rtl():
    generic = rtl_generic_cells("central")
    assert generic == Counter({("grapl_fa", "fa_1"): 12, ("grapl_fa", "xm"): 3, ("grapl_ha", None): 1,
                               ("grapl_mux2", None): 5})
    # 4 + 8 full adders; 6 xor2 in the xm chain and 2 in each of 5 multiplexers; 1 + 5 half adders
    assert expected_cells(generic) == CENTRAL


def test_a_drawn_cell_behind_a_define_adds_its_adders():
    generic = rtl_generic_cells("block", ["-DGR_FA_DPL_1"])
    assert generic[("grapl_fa", "fa_dpl_1")] == 12
    assert expected_cells(generic)["gr_fa_dpl_1"] == 12


def test_unknown_style_or_top_fails():
    with pytest.raises(NetlistError, match="STYLE"):
        expected_cells(Counter({("grapl_fa", "nokit"): 1}))
    with pytest.raises(NetlistError, match="elaborate"):
        rtl_generic_cells("nosuchtop")


# the synthesised netlist

def test_synthesis_gives_the_rtl_counts(tmp_path):
    out = tmp_path / "central.v"
    environment = dict(os.environ, TOP="central", OUT=str(out), DEFINES="", PLATFORM_LIB=str(KIT_LIB))
    subprocess.run(["yosys", "-q", "-c", "block/synth.tcl"], cwd=ROOT, env=environment, check=True)
    instances = top_instances(out, "central")
    assert synth_faults(instances, CENTRAL) == []


def test_a_missing_or_extra_instance_fails(rca2):
    expected = Counter({"gr_fa_1": 2})
    assert synth_faults(rca2, expected) == []
    fewer = dict(rca2)
    del fewer["g[1].fa.m.u"]
    assert synth_faults(fewer, expected) == ["gr_fa_1: 1 in the netlist, 2 from the RTL"]
    more = dict(rca2, extra=("gr_xor2_1", {"A": "a[0]", "B": "b[0]", "X": "x"}))
    assert synth_faults(more, expected) == ["gr_xor2_1: 1 in the netlist, 0 from the RTL"]


def test_a_kit_logic_cell_fails(rca2):
    kit = dict(rca2, mux=("sky130_fd_sc_hd__mux2_1", {}))
    assert synth_faults(kit, Counter({"gr_fa_1": 2})) == [
        "mux: sky130_fd_sc_hd__mux2_1 is neither a grapl cell nor the kit's tie cell"]


# the final netlist

def test_an_unchanged_flow_passes(rca2, rca2_def):
    assert final_faults(rca2, rca2, read_def_components(rca2_def)) == []


def test_a_resized_instance_fails(rca2, rca2_def):
    final = copy.deepcopy(rca2)
    final["g[1].fa.m.u"] = ("gr_fa_2", final["g[1].fa.m.u"][1])
    assert final_faults(rca2, final, read_def_components(rca2_def)) == [
        "g[1].fa.m.u: gr_fa_1 became gr_fa_2"]


@pytest.mark.parametrize("first, second", [("A", "CIN"), ("CIN", "A")])
def test_swapped_pins_fail_in_either_order(rca2, rca2_def, first, second):
    final = copy.deepcopy(rca2)
    pins = final["g[1].fa.m.u"][1]
    pins[first], pins[second] = pins[second], pins[first]
    assert final_faults(rca2, final, read_def_components(rca2_def)) == [
        "g[1].fa.m.u: pins A, CIN are on other nets"]


def test_lost_added_or_buffered_instances_fail(rca2, rca2_def):
    components = read_def_components(rca2_def)
    lost = dict(rca2)
    del lost["g[0].fa.m.u"]
    assert final_faults(rca2, lost, components)[0] == "g[0].fa.m.u: gr_fa_1 is gone from the final netlist"
    added = dict(rca2, buf=("sky130_fd_sc_hd__buf_4", {"A": "a[0]", "X": "x"}))
    faults = final_faults(rca2, added, dict(components, buf="sky130_fd_sc_hd__buf_4"))
    assert faults == ["buf: sky130_fd_sc_hd__buf_4 was added"]
    new = dict(rca2, other=("gr_fa_1", {}))
    assert "other: gr_fa_1 is not in the synthesised netlist" in final_faults(rca2, new, dict(components, other="gr_fa_1"))


def test_placed_cells_beyond_taps_fill_and_decap_fail(rca2, rca2_def):
    components = dict(read_def_components(rca2_def), ANTENNA_1="sky130_fd_sc_hd__diode_2")
    assert final_faults(rca2, rca2, components) == [
        "ANTENNA_1: sky130_fd_sc_hd__diode_2 is placed but is neither a tap, fill nor decap cell"]
    unplaced = dict(read_def_components(rca2_def))
    del unplaced["_1_"]
    assert final_faults(rca2, rca2, unplaced) == ["1 instances of the final netlist are not placed, first _1_"]


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert blocknet.main(["final", "central", "--dir", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
