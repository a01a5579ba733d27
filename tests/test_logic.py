from itertools import product

import pytest

from ridgebias import logic
from ridgebias.logic import LogicError

FUNCTIONS = {
    "nand2": (["A", "B"], lambda a, b: not (a and b), "(!A) | (!B)"),
    "nand3": (["A", "B", "C"], lambda a, b, c: not (a and b and c), "(!A) | (!B) | (!C)"),
    "xor2": (["A", "B"], lambda a, b: a != b, "(!A&B) | (A&!B)"),
    "majority3": (["A", "B", "C"], lambda a, b, c: a + b + c >= 2, "(A&B) | (A&C) | (B&C)"),
    "mux2": (["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0, "(A0&!S) | (A1&S)"),
    "buffer_of_one_pin": (["A", "B"], lambda a, b: a, "(A)"),
}


def truth(pins, function):
    return {bits: int(bool(function(*bits))) for bits in product((0, 1), repeat=len(pins))}


def ones(table):
    return [bits for bits, out in table.items() if out]


@pytest.mark.parametrize("name", FUNCTIONS)
def test_sum_of_products_text(name):
    pins, function, expected = FUNCTIONS[name]
    assert logic.sum_of_products(pins, ones(truth(pins, function))) == expected


@pytest.mark.parametrize("name", FUNCTIONS)
def test_evaluate_agrees_with_the_truth_table_on_every_vector(name):
    pins, function, _ = FUNCTIONS[name]
    table = truth(pins, function)
    text = logic.sum_of_products(pins, ones(table))
    for vector in logic.vectors(pins):
        assert logic.evaluate(text, vector) == bool(table[tuple(vector[p] for p in pins)]), (text, vector)


def test_mux_leaves_out_the_consensus_term():
    pins, function, _ = FUNCTIONS["mux2"]
    assert "A0&A1" not in logic.sum_of_products(pins, ones(truth(pins, function)))


def test_cyclic_cover_takes_the_fewest_terms():
    table = {bits: int(bits in {(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)})
             for bits in product((0, 1), repeat=3)}
    text = logic.sum_of_products(["A", "B", "C"], ones(table))
    assert text.count("|") == 2
    for vector in logic.vectors(["A", "B", "C"]):
        assert logic.evaluate(text, vector) == bool(table[(vector["A"], vector["B"], vector["C"])])


def test_mux4_is_four_terms():
    pins = ["A0", "A1", "A2", "A3", "S0", "S1"]
    table = truth(pins, lambda a0, a1, a2, a3, s0, s1: (a0, a1, a2, a3)[s0 + 2 * s1])
    text = logic.sum_of_products(pins, ones(table))
    assert text == "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)"


def test_minterm_order_and_repeats_do_not_matter():
    pins, function, expected = FUNCTIONS["xor2"]
    minterms = ones(truth(pins, function))
    assert logic.sum_of_products(pins, list(reversed(minterms)) + minterms) == expected


def test_constant_outputs():
    with pytest.raises(LogicError, match="constant 0"):
        logic.sum_of_products(["A", "B"], [])
    with pytest.raises(LogicError, match="constant 1"):
        logic.sum_of_products(["A", "B"], list(product((0, 1), repeat=2)))


def test_three_of_four_minterms_repeated_is_not_constant():
    assert logic.sum_of_products(["A", "B"], [(0, 0), (0, 1), (1, 0), (1, 0)]) == "(!A) | (!B)"


@pytest.mark.parametrize("minterms", [[(0, 1, 1)], [(0,)], [(0, 2)], [(1, None)]])
def test_garbled_minterms(minterms):
    with pytest.raises(LogicError, match="minterm"):
        logic.sum_of_products(["A", "B"], minterms)


def test_evaluate_garbled_functions():
    with pytest.raises(LogicError, match="C"):
        logic.evaluate("(A&C)", {"A": 1, "B": 0})
    with pytest.raises(LogicError, match="character"):
        logic.evaluate("A + B", {"A": 1, "B": 0})
    with pytest.raises(LogicError, match="character"):
        logic.evaluate("__import__('os')", {"A": 1})
    with pytest.raises(LogicError, match="not a sum of products"):
        logic.evaluate("(A&)", {"A": 1})


def test_vectors_count_up_from_the_first_pin():
    assert logic.vectors(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_sensitizing_xor2_is_non_unate():
    pins, function, _ = FUNCTIONS["xor2"]
    table = truth(pins, function)
    assert logic.sensitizing(pins, table, "A") == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
    assert logic.sensitizing(pins, table, "B") == [({"A": 0}, "positive_unate"), ({"A": 1}, "negative_unate")]


def test_sensitizing_nand3_has_one_state():
    pins, function, _ = FUNCTIONS["nand3"]
    table = truth(pins, function)
    assert logic.sensitizing(pins, table, "A") == [({"B": 1, "C": 1}, "negative_unate")]
    assert logic.sensitizing(pins, table, "B") == [({"A": 1, "C": 1}, "negative_unate")]
    assert logic.sensitizing(pins, table, "C") == [({"A": 1, "B": 1}, "negative_unate")]


def test_sensitizing_mux2():
    pins, function, _ = FUNCTIONS["mux2"]
    table = truth(pins, function)
    assert logic.sensitizing(pins, table, "A0") == [({"A1": 0, "S": 0}, "positive_unate"),
                                                    ({"A1": 1, "S": 0}, "positive_unate")]
    assert logic.sensitizing(pins, table, "S") == [({"A0": 0, "A1": 1}, "positive_unate"),
                                                   ({"A0": 1, "A1": 0}, "negative_unate")]


def test_pin_without_effect_has_no_arc():
    pins, function, _ = FUNCTIONS["buffer_of_one_pin"]
    assert logic.sensitizing(pins, truth(pins, function), "B") == []


def test_sensitizing_garbled_inputs():
    pins, function, _ = FUNCTIONS["nand2"]
    table = truth(pins, function)
    with pytest.raises(LogicError, match="not one of"):
        logic.sensitizing(pins, table, "C")
    del table[(1, 0)]
    with pytest.raises(LogicError, match="lacks 1 of 4"):
        logic.sensitizing(pins, table, "A")


def test_when_text():
    assert logic.when_text({"B": 0}) == "!B"
    assert logic.when_text({"B": 1, "C": 1}) == "B&C"
    assert logic.when_text({"A0": 1, "S": 0}) == "A0&!S"
    assert logic.when_text({}) == ""


def test_when_text_evaluates_true_only_in_its_state():
    side = {"A1": 1, "S": 0}
    text = logic.when_text(side)
    for vector in logic.vectors(["A1", "S"]):
        assert logic.evaluate(text, vector) == (vector == side)
