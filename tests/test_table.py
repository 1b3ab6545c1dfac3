import pytest

from swale.char import liberty
from swale.char.table import TableError, lookup


def group(rows=((0, 1, 2), (3, 5, 9), (4, 8, 16)), first="0.03, 0.16, 0.32",
          second="0.03, 0.16, 0.32"):
    body = ", ".join('"' + ", ".join(str(value) for value in row) + '"' for row in rows)
    indices = "".join(f'{name} ("{text}"); ' for name, text in (("index_1", first),
                                                                 ("index_2", second)) if text)
    text = f"library (x) {{ rise_constraint (t) {{ {indices}values ({body}); }} }}"
    return liberty.parse(text).one("rise_constraint")


def test_bilinear_reading():
    table = group()
    assert lookup(table, 0.06, 0.2, "t") == pytest.approx(1.25 + 4.75 * 3 / 13)
    assert lookup(table, 0.32, 0.03, "t") == pytest.approx(4)
    for first, second, message in ((0.02, 0.2, "t index_1: 0.02 is outside"),
                                   (0.06, 0.33, "t index_2: 0.33 is outside")):
        with pytest.raises(TableError, match=message):
            lookup(table, first, second, "t")


def test_ends_of_the_index_are_read_exactly():
    table = group()
    assert lookup(table, 0.03, 0.03, "t") == pytest.approx(0)
    assert lookup(table, 0.32, 0.32, "t") == pytest.approx(16)
    assert lookup(table, 0.16, 0.32, "t") == pytest.approx(9)


def test_reading_below_the_index_extends_the_first_segment():
    table = group()
    assert lookup(table, 0.0, 0.03, "t", below=True) == pytest.approx(-3 * 0.03 / 0.13)
    assert lookup(table, 0.03, 0.0, "t", below=True) == pytest.approx(-0.03 / 0.13)
    assert lookup(table, 0.0, 0.0, "t", below=True) == pytest.approx(-147 / 169)
    assert lookup(table, 0.03, 0.03, "t", below=True) == pytest.approx(0)
    for first, second, message in ((0.33, 0.2, "t index_1: 0.33 is outside"),
                                   (0.06, 0.61, "t index_2: 0.61 is outside"),
                                   (-0.01, 0.2, "t index_1: -0.01 is not a slew or load"),
                                   (float("nan"), 0.2, "t index_1: nan is not")):
        with pytest.raises(TableError, match=message):
            lookup(table, first, second, "t", below=True)


@pytest.mark.parametrize("table, message", [
    (lambda: group(second=None), "t: no index_2"),
    (lambda: group(first="0.03, 0.32, 0.16"), r"t index_1: index \[0.03, 0.32, 0.16\] does not"),
    (lambda: group(second="0.03, 0.03, 0.32"), "t index_2: index .* does not increase"),
    (lambda: group(rows=((0, 1, 2), (3, 5, 9))), "t: values are not 3 x 3"),
    (lambda: group(rows=((0, 1), (3, 5), (4, 8))), "t: values are not 3 x 3")])
def test_garbled_table_fails(table, message):
    with pytest.raises(TableError, match=message):
        lookup(table(), 0.06, 0.2, "t")


def test_garbled_values_fail():
    with pytest.raises(liberty.LibertyError, match="not a list of numbers"):
        lookup(group(rows=(("0", "1", "x"),) * 3), 0.06, 0.2, "t")
