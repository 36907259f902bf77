# Holds grapl/rules.py to the kit's KLayout and Magic decks, and tests the deck readers.

import os
from pathlib import Path

import pytest

from grapl.rules import RULES
from rules_deck import (
    MEASURES,
    SELECT,
    DeckError,
    KLayoutDeck,
    MagicDeck,
    RuleMismatch,
    check,
    deck_paths,
)

CASES = Path(__file__).parent / "cases" / "rules"


@pytest.fixture(scope="module")
def decks():
    paths = deck_paths(os.environ)
    return {"klayout": KLayoutDeck(paths["klayout"]), "magic": MagicDeck(paths["magic"])}


def case_decks(klayout=None, magic=None):
    return {
        "klayout": KLayoutDeck(CASES / klayout) if klayout else None,
        "magic": MagicDeck(CASES / magic) if magic else None,
    }


# the table

OFFSET_NAMES = ["poly.2", "li.5", "li.6", "m1.6", "poly.7", "licon.11", "licon.9", "psdm.5a",
                "lvtn.9", "lvtn.4b", "hvtp.3", "nsd.10b"]


@pytest.mark.parametrize("name", sorted(RULES))
def test_entry_matches_its_deck(name, decks):
    value, deck = RULES[name]
    check(name, value, deck, RULES, decks)


@pytest.mark.parametrize("name", OFFSET_NAMES)
@pytest.mark.parametrize("offset", [-0.005, -2e-6, 2e-6, 0.005])
def test_value_just_off_fails(name, offset, decks):
    value, deck = RULES[name]
    with pytest.raises(RuleMismatch):
        check(name, value + offset, deck, RULES, decks)


@pytest.mark.parametrize("name", OFFSET_NAMES)
@pytest.mark.parametrize("offset", [-5e-7, 5e-7])
def test_value_within_rounding_passes(name, offset, decks):
    value, deck = RULES[name]
    check(name, value + offset, deck, RULES, decks)


@pytest.mark.parametrize("deck", ["klayout", "magic"])
def test_made_up_name_fails(deck, decks):
    with pytest.raises(RuleMismatch, match="poly.99"):
        check("poly.99", 0.21, deck, RULES, decks)


def test_unknown_deck_kind_fails(decks):
    with pytest.raises(RuleMismatch, match="unknown deck"):
        check("poly.2", 0.21, "nodeck", RULES, decks)


def test_sum_with_a_term_missing_from_the_table_fails(decks):
    rules = {name: entry for name, entry in RULES.items() if name != "hvtp.3"}
    with pytest.raises(RuleMismatch, match="lacks"):
        check("lvtn.9", 0.38, "magic", rules, decks)


def test_selected_layer_absent_fails(decks):
    with pytest.raises(RuleMismatch, match="nolayer"):
        check("licon.11", 0.055, "magic", RULES, decks, select={("magic", "licon.11"): "nolayer"})


# the parser's readings against numbers in the decks' own text

def test_magic_unit_is_one_nanometre(decks):
    # cifoutput style drc: 10 nm internal units; drc scalefactor 10
    assert decks["magic"].unit_um == pytest.approx(0.001)
    assert decks["magic"].values("poly.7") == [0.25]
    assert decks["magic"].values("licon.11", "nfetlvt") == [0.055]
    assert decks["magic"].values("li.6") == [0.0561]


def test_magic_gate_to_gate_figures(decks):
    # 0.18 + 0.38 + 0.18, 0.18 + 0.18, 0.18 + 0.235, 0.18 + 0.18
    assert decks["magic"].values("lvtn.9") == [0.74]
    assert decks["magic"].values("lvtn.3a") == [0.36]
    assert decks["magic"].values("lvtn.3b") == [0.415]
    assert decks["magic"].values("hvtp.4", "pfet") == [0.36]


def test_klayout_distance_on_an_earlier_line(decks):
    assert decks["klayout"].values("difftap.1") == [0.15]
    assert decks["klayout"].values("li.5") == [0.08]
    assert decks["klayout"].values("m1.5") == [0.06]


@pytest.mark.parametrize("name", ["licon.1", "ct.1"])
def test_klayout_rule_without_a_distance_fails(name, decks):
    with pytest.raises(RuleMismatch, match="no distance"):
        decks["klayout"].values(name)


@pytest.mark.parametrize(
    "klayout_name, magic_name",
    [("poly.1a", "poly.1a"), ("poly.2", "poly.2"), ("difftap.3", "diff/tap.3"),
     ("licon.2", "licon.2"), ("li.1", "li.1"), ("li.3", "li.3"), ("li.6", "li.6"),
     ("ct.1_a", "mcon.1"), ("ct.2", "mcon.2"), ("m1.1", "met1.1"), ("m1.2", "met1.2"),
     ("791_m1.4", "met1.4"), ("m1.5", "met1.5"), ("m1.6", "met1.6"),
     ("nwell.1", "nwell.1"), ("nwell.2a", "nwell.2a")],
)
def test_both_decks_agree(klayout_name, magic_name, decks):
    magic = decks["magic"].values(magic_name, SELECT.get(("magic", magic_name)))
    assert decks["klayout"].values(klayout_name) == magic


def test_magic_reads_only_the_full_variant():
    deck = case_decks(magic="magic_variants.tech")["magic"]
    assert deck.values("poly.1a") == [0.15]
    assert deck.values("poly.2") == [0.21]


@pytest.mark.parametrize(
    "case, unit",
    [("magic_scale_5nm.tech", 0.005), ("magic_scale_centimicrons.tech", 0.001)],
)
def test_magic_unit_follows_the_scalefactors(case, unit):
    deck = case_decks(magic=case)["magic"]
    assert deck.unit_um == pytest.approx(unit)
    assert deck.values("poly.1a") == [0.15]


def test_magic_area_uses_the_unit_squared():
    # 2244 * 0.005 um * 0.005 um
    assert case_decks(magic="magic_scale_5nm.tech")["magic"].values("li.6") == [0.0561]


def test_klayout_case_distances():
    deck = case_decks(klayout="klayout_traced.drc")["klayout"]
    assert deck.values("li.5") == [0.08]
    assert deck.values("li.6") == [0.0561]
    assert deck.values("li.1") == [0.17]
    with pytest.raises(RuleMismatch, match="no distance"):
        deck.values("licon.1")


# a name with several values

@pytest.mark.parametrize("case", ["magic_two_values_core_last.tech", "magic_two_values_core_first.tech"])
@pytest.mark.parametrize("value", [0.11, 0.13])
def test_magic_several_values_without_a_layer_fail(case, value):
    with pytest.raises(RuleMismatch):
        check("poly.8", value, "magic", RULES, case_decks(magic=case), select={})


@pytest.mark.parametrize("case", ["magic_two_values_core_last.tech", "magic_two_values_core_first.tech"])
def test_magic_several_values_pick_the_layer(case):
    decks = case_decks(magic=case)
    check("poly.8", 0.13, "magic", RULES, decks)
    with pytest.raises(RuleMismatch):
        check("poly.8", 0.11, "magic", RULES, decks)


@pytest.mark.parametrize("case", ["klayout_two_values_small_first.drc", "klayout_two_values_large_first.drc"])
@pytest.mark.parametrize("value", [0.15, 0.2])
def test_klayout_several_values_fail(case, value):
    with pytest.raises(RuleMismatch, match="several"):
        check("poly.1a", value, "klayout", RULES, case_decks(klayout=case))


def test_kit_deck_several_values_without_a_layer_fail(decks):
    with pytest.raises(RuleMismatch):
        check("poly.8", 0.13, "magic", RULES, decks, select={})


# decks that can't be read

@pytest.mark.parametrize("reader", [KLayoutDeck, MagicDeck])
def test_missing_deck_fails(reader, tmp_path):
    with pytest.raises(DeckError):
        reader(tmp_path / "absent.deck")
    with pytest.raises(DeckError):
        reader(tmp_path)


@pytest.mark.parametrize("reader", [KLayoutDeck, MagicDeck])
def test_deck_that_is_not_text_fails(reader, tmp_path):
    path = tmp_path / "binary.deck"
    path.write_bytes(bytes(range(128, 256)))
    with pytest.raises(DeckError):
        reader(path)


@pytest.mark.parametrize(
    "case",
    ["klayout_no_outputs.drc", "klayout_bad_number.drc", "klayout_unbalanced.drc", "klayout_no_name.drc"],
)
def test_garbled_klayout_deck_fails(case):
    with pytest.raises(DeckError):
        KLayoutDeck(CASES / case)


@pytest.mark.parametrize(
    "case",
    ["magic_no_drc.tech", "magic_bad_distance.tech", "magic_unknown_statement.tech",
     "magic_no_scalefactor.tech", "magic_open_section.tech"],
)
def test_garbled_magic_deck_fails(case):
    with pytest.raises(DeckError):
        MagicDeck(CASES / case)


def test_truncated_kit_deck_fails(tmp_path):
    source = deck_paths(os.environ)["magic"].read_text().splitlines()
    end = next(i for i, line in enumerate(source) if "(poly.7)" in line)
    path = tmp_path / "truncated.tech"
    path.write_text("\n".join(source[:end]) + "\n")
    with pytest.raises(DeckError):
        MagicDeck(path)


@pytest.mark.parametrize("environ", [{}, {"PDK_ROOT": ""}, {"PDK_ROOT": "/nonexistent/nokit"}])
def test_pdk_root_unset_or_wrong_fails(environ):
    with pytest.raises(DeckError, match="PDK_ROOT"):
        deck_paths(environ)


def test_pdk_root_without_decks_fails(tmp_path):
    (tmp_path / "sky130A").mkdir()
    paths = deck_paths({"PDK_ROOT": str(tmp_path)})
    with pytest.raises(DeckError):
        KLayoutDeck(paths["klayout"])
    with pytest.raises(DeckError):
        MagicDeck(paths["magic"])


def test_measures_name_table_entries():
    for terms in MEASURES.values():
        for _, term in terms:
            assert term in RULES
