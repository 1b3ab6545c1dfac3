"""The NOR2 arcs as OpenSTA times them after the SDF of increments (design review of the NOR2
fix, F1 and F2)."""

import pytest

from swale.block import joined, sta
from swale.char import grid, liberty
from tests.test_block_joined import CASES, typical


def sloped(offset):
    return [[offset + slew + 10 * load for load in grid.LOADS_PF] for slew in grid.SLEWS_NS]


def sloped_tables():
    rows = [("hvaoi21_x1", ("A1", "A2"), "Y", "cell_rise", sloped(0.0)),
            ("hvaoi21_x1", ("A1", "A2"), "Y", "cell_fall", sloped(0.5))]
    return joined.read(liberty.joined("typ_3p30V_25C", rows), "joined.txt")


# the increment at each arc's own slew and load

@pytest.mark.parametrize("first, second", [((0.2, 0.01), (1.0, 0.03)), ((1.0, 0.03), (0.2, 0.01))])
def test_increment_follows_each_arc_own_slew_and_load(first, second):
    points = {}
    for pin, (slew, load) in zip(("A1", "A2"), (first, second)):
        for table in ("cell_rise", "cell_fall"):
            points[("u", pin, table)] = (slew, load, 0.0)
    added = joined.increments(["u"], points, sloped_tables())
    for pin, (slew, load) in zip(("A1", "A2"), (first, second)):
        assert added[("u", pin, "cell_rise")] == pytest.approx(slew + 10 * load)
        assert added[("u", pin, "cell_fall")] == pytest.approx(0.5 + slew + 10 * load)


# the arcs that OpenSTA times after the SDF

ADDED = {("u", "A1", "cell_rise"): 0.0, ("u", "A1", "cell_fall"): 0.2,
         ("u", "A2", "cell_rise"): 0.05, ("u", "A2", "cell_fall"): 0.1}
BEFORE = {("u", "A1"): (0.35, 0.1, 0.25, 0.09), ("u", "A2"): (0.28, 0.15, 0.25, 0.14)}


def timed(changes=None):
    after = {("u", "A1"): [0.35, 0.3, 0.25, 0.09], ("u", "A2"): [0.33, 0.25, 0.25, 0.14]}
    for (pin, column), value in (changes or {}).items():
        after[("u", pin)][column] += value
    return {key: tuple(value) for key, value in after.items()}


def test_read_back_passes_when_each_arc_gained_its_increment():
    assert joined.check_read_back(BEFORE, timed(), ADDED) == []


@pytest.mark.parametrize("pin, column, label", [("A1", 1, "max fall"), ("A2", 0, "max rise"),
                                                ("A1", 3, "min fall"), ("A2", 2, "min rise")])
def test_read_back_just_past_the_limit_fails(pin, column, label):
    problems = joined.check_read_back(BEFORE, timed({(pin, column): 3e-6}), ADDED)
    assert len(problems) == 1 and problems[0].startswith(f"u/{pin} {label}")
    assert joined.check_read_back(BEFORE, timed({(pin, column): 1.5e-6}), ADDED) == []


@pytest.mark.parametrize("pin", ["A1", "A2"])
def test_read_back_with_rise_and_fall_swapped_fails(pin):
    after = timed()
    rise, fall, *rest = after[("u", pin)]
    after[("u", pin)] = (fall, rise, *rest)
    assert any(p.startswith(f"u/{pin} max") for p in joined.check_read_back(BEFORE, after, ADDED))


def test_read_back_without_an_arc_fails():
    after = timed()
    del after[("u", "A2")]
    assert joined.check_read_back(BEFORE, after, ADDED) == [
        "u/A2: OpenSTA reported no arc to compare"]


@pytest.mark.parametrize("line", ["swale joined_arc u A1 0.3 0.3 0.25",
                                  "swale joined_arc u A1 0.3 x 0.25 0.09"])
def test_garbled_arc_line_fails(line):
    text = "swale parasitics none\nswale derate a b c 1.0\nswale joined 0 0.0\n" + line + "\n"
    with pytest.raises(sta.StaError, match="unparsed"):
        sta.parse(text, "typ_3p30V_25C")


# OpenSTA with unequal increments on each pin and edge

def opensta_pair(tmp_path, text_of):
    corner = typical(joined=["u_nor"])
    first = sta.run(corner, CASES / "nor.v", "nor", CASES / "nor.sdc", tmp_path / "first")
    added = {("u_nor", pin, table): value for (_, pin, table), value in ADDED.items()}
    sdf = tmp_path / "joined.sdf"
    sdf.write_text(text_of(added))
    second = sta.run(typical(joined=["u_nor"], joined_sdf=sdf), CASES / "nor.v", "nor",
                     CASES / "nor.sdc", tmp_path / "second")
    return joined.check_read_back(first.joined_arcs, second.joined_arcs, added)


def test_opensta_puts_each_increment_on_its_own_pin_and_edge(tmp_path):
    assert opensta_pair(tmp_path, lambda added: joined.sdf("nor", added)) == []


def test_opensta_with_the_sdf_edges_swapped_is_caught(tmp_path):
    def swapped(added):
        flipped = {(n, p, "cell_rise" if t == "cell_fall" else "cell_fall"): v
                   for (n, p, t), v in added.items()}
        return joined.sdf("nor", flipped)
    problems = opensta_pair(tmp_path, swapped)
    assert any("u_nor/A1 max fall" in p for p in problems)
