# Cell functions: parsing, truth tables, unateness and side states.

import pytest

from grapl.function import FunctionError, load, parse, evaluate


def table(tmp_path, text):
    path = tmp_path / "functions.toml"
    path.write_text(text)
    return path


def test_xor_and_majority():
    xor = load("gr_xor2_1")
    assert [xor.value("X", state) for state in xor.states()] == [0, 1, 1, 0]
    assert xor.sense("A", "X") == "non_unate"
    assert xor.side_states("A", "X") == [{"B": 0}, {"B": 1}]
    majority = load("gr_maj3_1")
    assert [majority.value("X", state) for state in majority.states()] == [0, 0, 0, 1, 0, 1, 1, 1]
    assert majority.sense("C", "X") == "positive_unate"
    assert majority.side_states("B", "X") == [{"A": 0, "C": 1}, {"A": 1, "C": 0}]


def test_full_adder_outputs():
    adder = load("gr_fa_1")
    for state in adder.states():
        total = state["A"] + state["B"] + state["CIN"]
        assert adder.value("SUM", state) == total % 2
        assert adder.value("COUT", state) == total // 2


def test_precedence_and_inversion():
    tree = parse("A|B&!C", ["A", "B", "C"])
    assert evaluate(tree, {"A": 0, "B": 1, "C": 0}) == 1
    assert evaluate(tree, {"A": 0, "B": 1, "C": 1}) == 0
    assert evaluate(parse("!(A^B)", ["A", "B"]), {"A": 1, "B": 1}) == 1


def test_negative_unate_and_no_path(tmp_path):
    path = table(tmp_path, '[nand]\ninputs = ["A", "B"]\noutputs = { Y = "!(A&B)" }\n')
    nand = load("nand", path)
    assert nand.sense("A", "Y") == "negative_unate"
    assert nand.verilog("Y") == "~(A & B)"
    assert nand.liberty("Y") == "!(A&B)"


def test_verilog_form_evaluates_alike():
    majority = load("gr_maj3_1")
    text = majority.verilog("X").replace("~", " not ").replace("&", " and ").replace("|", " or ")
    for state in majority.states():
        assert int(eval(text, {}, dict(state))) == majority.value("X", state)


@pytest.mark.parametrize("text, message", [
    ("A^", "expected more"),
    ("A^D", "'D' is not an input"),
    ("(A^B", "expected \\)"),
    ("A B", "after the end"),
    ("A + B", "can't read"),
    ("", "empty function"),
])
def test_garbled_function_fails(tmp_path, text, message):
    path = table(tmp_path, f'[cell]\ninputs = ["A", "B"]\noutputs = {{ Y = "{text}" }}\n')
    with pytest.raises(FunctionError, match=message):
        load("cell", path)


def test_missing_table_cell_or_unused_input_fails(tmp_path):
    with pytest.raises(FunctionError, match="no function table"):
        load("cell", tmp_path / "none.toml")
    with pytest.raises(FunctionError, match="no function for nokit_cell"):
        load("nokit_cell")
    path = table(tmp_path, '[cell]\ninputs = ["A", "B"]\noutputs = { Y = "A" }\n')
    with pytest.raises(FunctionError, match="input B moves no output"):
        load("cell", path)
    path = table(tmp_path, '[cell]\ninputs = ["A"]\noutputs = { Y = "A" }\nextra = 1\n')
    with pytest.raises(FunctionError, match="nothing else"):
        load("cell", path)
