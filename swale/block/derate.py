"""Late derate of the latch's CLK->Q arcs: the block arrangement's settled CLK->Q from the
bench against the Liberty at the bench's clock slew and load (design review B9)."""

import re
from pathlib import Path

from swale import cdl
from swale.char import liberty
from swale.char.table import TableError, lookup

OUTPUTS = (("Q", "rise"), ("Q", "fall"), ("QB", "rise"), ("QB", "fall"))


class DerateError(ValueError):
    pass


def _value(text):
    found = cdl.VALUE.fullmatch(text)
    if not found:
        raise DerateError(f"unparsed value {text!r}")
    return float(found.group(1)) * cdl.SCALE[found.group(2).lower()]


def bench_point(deck_text):
    """The bench's CLK slew (20 to 80% of its straight ramp, ns) and the load on Q and QB (pF)."""
    params = {}
    for line in deck_text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name] = value
    try:
        ramp = _value(params["tclk"])
        load = _value(params["cload"]) + _value(params["cwire"])
    except KeyError as err:
        raise DerateError(f"the bench sets no {err.args[0]}") from None
    return 0.6 * ramp * 1e9, load * 1e12


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*(clk_qb?_(?:rise|fall)_ps)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise DerateError(f"unparsed figure: {line}") from None
    return figures


def _arc(library, pin_name):
    cells = [c for c in library.find("cell") if c.args and c.args[0] == "hvdptpl_x1"]
    if len(cells) != 1:
        raise DerateError("the Liberty has no single hvdptpl_x1")
    pins = [p for p in cells[0].find("pin") if p.args and p.args[0] == pin_name]
    if len(pins) != 1:
        raise DerateError(f"hvdptpl_x1 has no single pin {pin_name}")
    arcs = [t for t in pins[0].find("timing") if t.attributes.get("related_pin") == "CLK"
            and t.attributes.get("timing_type") == "rising_edge"]
    if len(arcs) != 1:
        raise DerateError(f"hvdptpl_x1 has {len(arcs)} rising_edge arcs CLK->{pin_name}")
    return arcs[0]


def excess(liberty_text, figures_text, deck_text):
    """Rows (output, edge, Liberty ps, block ps, ratio) at the bench's point, and the least
    CLK->Q that the Liberty gives at the bench's clock slew (its lightest load)."""
    try:
        library = liberty.parse(liberty_text)
    except liberty.LibertyError as err:
        raise DerateError(f"cannot read the Liberty: {err}") from err
    figures = read_figures(figures_text)
    slew, load = bench_point(deck_text)
    rows = []
    lightest = None
    for pin, edge in OUTPUTS:
        name = f"clk_{pin.lower()}_{edge}_ps"
        if name not in figures:
            raise DerateError(f"the bench's figures have no {name}")
        tables = _arc(library, pin).find(f"cell_{edge}")
        if len(tables) != 1:
            raise DerateError(f"CLK->{pin} has no cell_{edge}")
        try:
            table_ps = lookup(tables[0], slew, load, f"CLK->{pin} {edge}") * 1e3
        except TableError as err:
            raise DerateError(str(err)) from err
        if table_ps <= 0 or figures[name] <= 0:
            raise DerateError(f"CLK->{pin} {edge}: {table_ps:.1f} ps in the Liberty against "
                              f"{figures[name]:.1f} ps on the bench")
        rows.append((pin, edge, table_ps, figures[name], figures[name] / table_ps))
        loads = liberty.numbers(", ".join(tables[0].attributes.get("index_2", [])))
        if not loads:
            raise DerateError(f"CLK->{pin} {edge} has no load index")
        least = lookup(tables[0], slew, loads[0], f"CLK->{pin} {edge}") * 1e3
        lightest = least if lightest is None else min(lightest, least)
    return rows, lightest


def factor(rows, least_ps):
    """The greatest excess in ps over the least CLK->Q of the table at the bench's clock slew,
    so that the derated table adds at least the excess measured at the bench's point to every
    load at that slew; never under 1, since a faster block keeps the Liberty's delays. The
    excess itself grows with the clock slew (design review G5), which one point cannot show."""
    if not rows:
        raise DerateError("no CLK->Q figure to derate from")
    if not least_ps or least_ps <= 0:
        raise DerateError(f"the least CLK->Q of the table is {least_ps}")
    return max(1.0, 1.0 + max(row[3] - row[2] for row in rows) / least_ps)


def from_files(liberty_path, figures_path, deck_path):
    texts = []
    for what, path in (("Liberty", liberty_path), ("bench figures", figures_path),
                       ("bench deck", deck_path)):
        try:
            texts.append(Path(path).read_text())
        except OSError as err:
            raise DerateError(f"cannot read the {what} {path}: {err.strerror}") from err
    rows, least_ps = excess(*texts)
    return factor(rows, least_ps), rows, least_ps
