# Tests of the Liberty function reader

import pytest

from nuswing import logic
from nuswing.logic import FunctionError


@pytest.mark.parametrize("text, expected", [
    ("(IN&EN)", [0, 0, 0, 1]),
    ("IN*EN", [0, 0, 0, 1]),
    ("IN|EN", [0, 1, 1, 1]),
    ("IN+EN", [0, 1, 1, 1]),
    ("IN^EN", [0, 1, 1, 0]),
    ("!(IN&EN)", [1, 1, 1, 0]),
    ("(IN&EN)'", [1, 1, 1, 0]),
    ("!IN|EN&IN", [1, 1, 0, 1]),
])
def test_truth_tables(text, expected):
    node = logic.parse(text)
    values = [logic.evaluate(node, state) for state in logic.states(["IN", "EN"])]
    print(f"{text}: {values}")
    assert values == expected


def test_states_count_with_the_first_input_most_significant():
    assert logic.states(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert logic.condition({"IN": 1, "EN": 0}) == "IN&!EN"


def test_receiver_arcs_have_one_side_state_each():
    # Y = IN & EN: IN moves Y only with EN high, and EN only with IN high, both in the same sense
    assert logic.sensitising("(IN&EN)", "IN", ["IN", "EN"]) == [({"EN": 1}, +1)]
    assert logic.sensitising("(IN&EN)", "EN", ["IN", "EN"]) == [({"IN": 1}, +1)]


def test_senses():
    assert logic.timing_sense([+1]) == "positive_unate"
    assert logic.timing_sense([-1, -1]) == "negative_unate"
    assert logic.timing_sense([+1, -1]) == "non_unate"
    assert logic.timing_sense([-1, +1]) == "non_unate"
    senses = [sense for _, sense in logic.sensitising("A^B", "A", ["A", "B"])]
    assert logic.timing_sense(senses) == "non_unate"


def test_pin_that_never_moves_the_output_fails():
    assert logic.sensitising("A|!A", "A", ["A"]) == []
    with pytest.raises(FunctionError):
        logic.timing_sense([])


@pytest.mark.parametrize("text", ["(IN&EN", "IN&", "IN EN", "IN#EN", "", "()"])
def test_garbled_functions_fail(text):
    with pytest.raises(FunctionError):
        logic.parse(text)


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(FunctionError):
        logic.sensitising("(IN&OE)", "IN", ["IN", "EN"])
    with pytest.raises(FunctionError):
        logic.evaluate(logic.parse("IN&EN"), {"IN": 1})
