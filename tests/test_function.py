import itertools

import pytest

from uvdrop.errors import UvdropError
from uvdrop.function import Expression, truth_table


def table(text, inputs):
    expression = Expression(text)
    return [value for _, value in truth_table(expression, inputs)]


def reference(rule, inputs):
    return [int(bool(rule(*values))) for values in itertools.product((0, 1), repeat=len(inputs))]


@pytest.mark.parametrize(
    "liberty, verilog, rule",
    [
        ("!A", "~A", lambda a, b: not a),
        ("A'", "~A", lambda a, b: not a),
        ("A * B", "A & B", lambda a, b: a and b),
        ("A + B", "A | B", lambda a, b: a or b),
        ("A ^ B", "A ^ B", lambda a, b: a != b),
        ("!(A * B)", "~(A & B)", lambda a, b: not (a and b)),
        ("(A + B)'", "~(A | B)", lambda a, b: not (a or b)),
    ],
)
def test_liberty_and_verilog_forms_agree(liberty, verilog, rule):
    expected = reference(rule, ["A", "B"])
    assert table(liberty, ["A", "B"]) == expected
    assert table(verilog, ["A", "B"]) == expected


@pytest.mark.parametrize(
    "text, rule",
    [
        ("A | B & C", lambda a, b, c: a or (b and c)),
        ("A & B | C", lambda a, b, c: (a and b) or c),
        ("A + B * C", lambda a, b, c: a or (b and c)),
        ("!A & B", lambda a, b, c: (not a) and b),
        ("A' * B", lambda a, b, c: (not a) and b),
        ("!A'", lambda a, b, c: a),
        # Liberty binds ^ tighter than &, unlike Verilog
        ("A & B ^ C", lambda a, b, c: a and (b != c)),
        ("A ^ B | C", lambda a, b, c: (a != b) or c),
        ("(A | B) & C", lambda a, b, c: (a or b) and c),
    ],
)
def test_precedence(text, rule):
    assert table(text, ["A", "B", "C"]) == reference(rule, ["A", "B", "C"])


@pytest.mark.parametrize(
    "text, value",
    [("1", 1), ("0", 0), ("!0", 1), ("1'", 0), ("A & 0", 0), ("A | 1", 1), ("A ^ 1", None)],
)
def test_constants(text, value):
    expression = Expression(text)
    for a in (0, 1):
        expected = (1 - a) if value is None else value
        assert expression.evaluate({"A": a}) == expected
    assert "0" not in expression.inputs and "1" not in expression.inputs


def test_inputs_are_the_named_pins():
    assert Expression("!((A1 & A2) | (B1 & B2) | C)").inputs == ["A1", "A2", "B1", "B2", "C"]
    assert Expression("1").inputs == []


@pytest.mark.parametrize(
    "text, expected",
    [
        ("!A", "!A"),
        ("!(A ^ B)", "!(A ^ B)"),
        ("!((A1 & A2) | (B1 & B2) | C)", "!((A1 * A2) + (B1 * B2) + C)"),
        ("(A & B) | (A & C) | (B & C)", "(A * B) + (A * C) + (B * C)"),
        ("A & B ^ C", "A * (B ^ C)"),
    ],
)
def test_liberty_rendering(text, expected):
    assert Expression(text).liberty() == expected


def test_every_catalogue_function_renders_to_the_same_function(catalogue):
    for cell in catalogue.cells.values():
        for expression in cell.functions.values():
            again = Expression(expression.liberty())
            assert list(truth_table(again, cell.inputs)) == list(truth_table(expression, cell.inputs))


@pytest.mark.parametrize(
    "text, problem",
    [
        ("!(A & B", "missing ')'"),
        ("((A)", "missing ')'"),
        ("A & B)", "unexpected ')'"),
        ("A $ B", "bad character '$'"),
        ("A & 2", "bad character '2'"),
        ("A && B", "unexpected &"),
        ("A &", "unexpected end"),
        ("A B", "unexpected 'B'"),
        ("", "empty function"),
        ("   ", "empty function"),
    ],
)
def test_unparseable_text_raises(text, problem):
    with pytest.raises(UvdropError, match="cannot parse") as raised:
        Expression(text)
    assert problem in str(raised.value)


@pytest.mark.parametrize("text", ["!A ", "A & B\t", "(A | B) "])
def test_surrounding_white_space_is_ignored(text):
    assert Expression(text).tree == Expression(text.strip()).tree


def test_missing_input_value_raises():
    with pytest.raises(UvdropError, match="needs a value for B"):
        Expression("A & B").evaluate({"A": 1})
