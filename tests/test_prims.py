# Device, via and tap primitives: they build, keep the rules they are drawn from, and refuse bad parameters.

import pytest

from grapl import devices
from grapl.devices import FLAVOURS, fingers, mos
from grapl.prims import DEVICES, ports, primitives
from grapl.rules import RULES, rule
from grapl.shapes import Drawing, nm
from grapl.taps import ntap, ptap, tap
from grapl.vias import licon_column, poly_contact, stretch_for_area, via_stack


def on(d, layer, net=None):
    return [b for b in d.on(layer) if net is None or b.net == net]


def gap(a, b):
    """Euclidean gap between two rectangles in nm, 0 where they touch or overlap."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def inside(small, big, margin=0):
    return (big.x0 + margin <= small.x0 and big.y0 + margin <= small.y0
            and small.x1 <= big.x1 - margin and small.y1 <= big.y1 - margin)


# the fixed set

def test_fixed_set_builds_with_its_names():
    names = [d.name for d in primitives()]
    assert names == [f"grp_{flavour}_nf{nf}" for flavour, _, nf in DEVICES] + [
        "grp_via_li1_met1", "grp_ntap", "grp_ptap"]


@pytest.mark.parametrize("d", primitives(), ids=lambda d: d.name)
def test_every_port_is_labelled(d):
    labels = {label.text for label in d.labels}
    assert set(ports(d.name)) <= labels


def test_ports_of_a_missing_schematic_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        ports("grp_nfet_01v8_nf1", tmp_path)


def test_ports_of_a_schematic_without_its_subckt_fail(tmp_path):
    (tmp_path / "grp_ntap.spice").write_text("* garbled\n.subckt other VPB\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt grp_ntap"):
        ports("grp_ntap", tmp_path)


# licon columns

@pytest.mark.parametrize("w, count", [(0.42, 1), (0.625, 1), (0.63, 2), (0.65, 2), (0.965, 2), (0.97, 3), (1.0, 3)])
def test_licon_count_per_strip(w, count):
    # cuts fit in w less licon.5c at both ends, at the licon.1 + licon.2 pitch
    d = mos("nfet_01v8", w)
    f = fingers(w, 0.15, 1)
    for x in f.strips:
        column = [b for b in on(d, "licon") if b.x0 < x < b.x1 and b.y1 <= f.height]
        assert len(column) == count
        assert min(b.y0 for b in column) >= nm(rule("licon.5c"))
        assert max(b.y1 for b in column) <= f.height - nm(rule("licon.5c"))


def test_licon_column_is_centred_on_the_grid():
    d = Drawing("column")
    cuts = licon_column(d, 0.5, 0.0, 0.505)
    assert len(cuts) == 1
    assert (cuts[0].x0, cuts[0].x1) == (415, 585)
    assert (cuts[0].y0, 505 - cuts[0].y1) == (165, 170)
    assert all(value % 5 == 0 for value in (cuts[0].y0, cuts[0].y1))


def test_licon_column_pitch():
    cuts = licon_column(Drawing("column"), 0, 0, 1.0)
    assert len(cuts) == 3
    assert [b.y0 - a.y0 for a, b in zip(cuts, cuts[1:])] == [nm(rule("licon.1") + rule("licon.2"))] * 2


def test_licon_column_too_short_fails():
    with pytest.raises(ValueError, match="no licon fits"):
        licon_column(Drawing("column"), 0, 0, 0.165)


# fingers

@pytest.mark.parametrize("l", [0.15, 0.18, 0.5])
def test_finger_pitch(l):
    f = fingers(0.42, l, 4)
    pitch = nm(l) + 2 * nm(rule("licon.11")) + nm(rule("licon.1"))
    assert [b - a for a, b in zip(f.gates, f.gates[1:])] == [pitch] * 3
    assert len(f.strips) == 5


@pytest.mark.parametrize("flavour", sorted(FLAVOURS))
@pytest.mark.parametrize("nf", [1, 2, 4])
def test_contacts_keep_licon_11_to_every_gate(flavour, nf):
    d = mos(flavour, 0.65, nf=nf)
    f = fingers(0.65, 0.15, nf)
    gates = [(g, g + f.length) for g in f.gates]
    diff_cuts = [b for b in on(d, "licon") if b.y1 <= f.height]
    assert len(diff_cuts) == 2 * (nf + 1)
    nearest = min(min(abs(c.x0 - g1), abs(g0 - c.x1)) for c in diff_cuts for g0, g1 in gates)
    assert nearest == nm(rule("licon.11"))


def test_strips_alternate_source_and_drain():
    d = mos("pfet_01v8", 1.0, nf=4)
    straps = sorted(on(d, "li1"), key=lambda b: b.x0)
    nets = [b.net for b in straps if b.net in ("S", "D")]
    assert nets == ["S", "D", "S", "D", "S"]


def test_outer_strip_grows_to_poly_7(monkeypatch):
    # the outer strip is the larger of the contact stack and poly.7, in both orders
    assert fingers(0.42, 0.15, 1).gates[0] == 265
    monkeypatch.setitem(RULES, "poly.7", (0.3, "test"))
    assert fingers(0.42, 0.15, 1).gates[0] == 300


def test_inner_strip_grows_to_poly_2(monkeypatch):
    assert fingers(0.42, 0.15, 2).gates[1] - fingers(0.42, 0.15, 2).gates[0] == 150 + 280
    monkeypatch.setitem(RULES, "poly.2", (0.3, "test"))
    assert fingers(0.42, 0.15, 2).gates[1] - fingers(0.42, 0.15, 2).gates[0] == 150 + 300


# gate contact

def gate_contact(d):
    return [b for b in on(d, "licon") if b.net == "G"][0]


def test_gate_contact_set_by_li_spacing_on_n_and_by_diffusion_on_p():
    # nfet: the li1 pad clears the straps (li.3) before licon.14 binds; pfet: the
    # p-diffusion spacing (licon.9 + psdm.5a) binds first
    n = mos("nfet_01v8", 0.42)
    p = mos("pfet_01v8", 0.42)
    strap_top = max(b.y1 for b in on(n, "li1") if b.net in ("S", "D"))
    pad = [b for b in on(n, "li1", "G")][0]
    assert pad.y0 - strap_top == nm(rule("li.3"))
    assert gate_contact(n).y0 - 420 > nm(rule("licon.14"))
    assert gate_contact(p).y0 - 420 == nm(rule("licon.9")) + nm(rule("psdm.5a"))
    pad = [b for b in on(p, "li1", "G")][0]
    assert pad.y0 - max(b.y1 for b in on(p, "li1") if b.net in ("S", "D")) > nm(rule("li.3"))


@pytest.mark.parametrize("nf", [1, 4])
def test_gate_contact_enclosures(nf):
    d = mos("nfet_01v8", 0.65, nf=nf)
    cut = gate_contact(d)
    pads = [b for b in on(d, "poly") if inside(cut, b)]
    assert pads
    pad = pads[0]
    assert cut.x0 - pad.x0 >= nm(rule("licon.8")) and cut.y0 - pad.y0 >= nm(rule("licon.8a"))
    npc = on(d, "npc")[0]
    assert inside(cut, npc, nm(0.1))
    assert npc.width >= nm(rule("npc.1"))
    for other in on(d, "licon"):
        if other is not cut:
            assert gap(other, npc) >= nm(rule("licon.4"))


def test_poly_contact_li_pad_meets_area():
    d = Drawing("pc")
    poly_contact(d, 0, 0, "G")
    li = on(d, "li1")[0]
    assert li.width * li.height >= round(rule("li.6") * 1e6)
    assert li.height - nm(rule("licon.1")) == 2 * nm(rule("li.5"))


@pytest.mark.parametrize("flavour", sorted(FLAVOURS))
def test_li_shapes_of_different_nets_keep_li_3(flavour):
    d = mos(flavour, 0.65, nf=4)
    li = on(d, "li1")
    for a in li:
        for b in li:
            if a.net != b.net:
                assert gap(a, b) >= nm(rule("li.3"))


# wells and implants

def test_pfet_well_grows_to_nwell_1_only_where_needed():
    # w = 0.42: nwell.1 sets the height; w = 1.0: diff/tap.8 does
    narrow = on(mos("pfet_01v8", 0.42), "nwell")[0]
    wide = on(mos("pfet_01v8", 1.0), "nwell")[0]
    assert narrow.height == nm(rule("nwell.1"))
    assert wide.height == 1000 + 2 * nm(rule("diff/tap.8"))
    assert narrow.x0 == -nm(rule("diff/tap.8"))


def test_lvt_device_has_lvtn_round_its_gates():
    d = mos("nfet_01v8_lvt", 0.42, nf=4)
    lvtn = on(d, "lvtn")[0]
    f = fingers(0.42, 0.15, 4)
    assert lvtn.x0 == f.gates[0] - nm(rule("lvtn.4b"))
    assert lvtn.y1 == f.height + nm(rule("lvtn.4b"))
    assert lvtn.width >= nm(rule("lvtn.1a"))
    assert not on(mos("nfet_01v8", 0.42), "lvtn")


@pytest.mark.parametrize("flavour, implant", [("nfet_01v8", "nsdm"), ("pfet_01v8", "psdm")])
def test_implant_encloses_diffusion(flavour, implant):
    d = mos(flavour, 0.42)
    assert inside(on(d, "diff")[0], on(d, implant)[0], nm(0.125))
    assert on(d, implant)[0].height >= nm(rule("nsdm.2"))


# bad parameters

def test_unknown_flavour_fails():
    with pytest.raises(ValueError, match="unknown device flavour"):
        mos("pfet_01v8_hvt", 0.42)


@pytest.mark.parametrize("nf", [0, -1, 1.5])
def test_bad_finger_count_fails(nf):
    with pytest.raises(ValueError, match="nf"):
        mos("nfet_01v8", 0.42, nf=nf)


@pytest.mark.parametrize("flavour", sorted(FLAVOURS))
def test_width_just_under_the_model_fails(flavour):
    with pytest.raises(ValueError, match="no model"):
        mos(flavour, 0.415)
    assert mos(flavour, 0.42).on("diff")


def test_length_under_poly_1a_fails():
    with pytest.raises(ValueError, match="poly.1a"):
        mos("nfet_01v8", 0.42, l=0.145)


def test_off_grid_width_fails():
    with pytest.raises(ValueError, match="grid"):
        mos("nfet_01v8", 0.4225)


# via stack

def test_via_stack_enclosures():
    d = Drawing("via")
    via_stack(d, 1.0, 2.0, "A")
    cut = on(d, "mcon")[0]
    met1 = on(d, "met1")[0]
    li = on(d, "li1")[0]
    assert cut.x0 - met1.x0 == met1.x1 - cut.x1 == nm(rule("791_m1.4"))
    assert cut.y0 - met1.y0 == met1.y1 - cut.y1 >= nm(rule("m1.5"))
    assert met1.width * met1.height >= round(rule("m1.6") * 1e6)
    assert met1.width * (met1.height - 10) < round(rule("m1.6") * 1e6)
    assert inside(cut, li) and li.width * li.height >= round(rule("li.6") * 1e6)
    assert cut.width == nm(rule("ct.1_a"))


def test_stretch_for_area_in_both_orders():
    # area binds: 0.083 um^2 over 0.23 um needs 0.361, so 0.37; area met: height kept
    assert stretch_for_area(230, 290, 0.083) == 370
    assert stretch_for_area(230, 400, 0.083) == 400


# taps

@pytest.mark.parametrize("make, implant", [(ntap, "nsdm"), (ptap, "psdm")])
def test_tap_rules(make, implant):
    d = make()
    body = on(d, "tap")[0]
    cut = on(d, "licon")[0]
    assert body.width * body.height >= round(rule("nsd.10b") * 1e6)
    assert cut.y0 - body.y0 >= nm(rule("licon.7")) and cut.x0 - body.x0 >= nm(rule("licon.5a"))
    assert inside(body, on(d, implant)[0], nm(rule("nsd.5a")))
    if make is ntap:
        well = on(d, "nwell")[0]
        assert inside(body, well, nm(rule("diff/tap.10")))
        assert min(well.width, well.height) >= nm(rule("nwell.1"))
    else:
        assert not on(d, "nwell")


def test_tap_with_three_cuts():
    d = ntap(cuts=3)
    assert len(on(d, "licon")) == 3
    assert on(d, "li1")[0].width == 3 * 170 + 2 * 170


@pytest.mark.parametrize("polarity, cuts", [("x", 1), ("n", 0)])
def test_bad_tap_fails(polarity, cuts):
    with pytest.raises(ValueError):
        tap(polarity, cuts)


def test_device_module_lists_the_three_flavours():
    assert sorted(devices.FLAVOURS) == ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"]
