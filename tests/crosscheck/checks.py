"""Readers, deck runner and comparison shared by the cross-checks of the typical Liberty."""

import ast
import math
import os
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

from swale.char import liberty, spice
from swale.char.jobs import Corner

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "build/lib/swale_hv_typ_3p30V_25C.lib"
EXTRACTED = ROOT / "build/extracted/hvinv_x1.spice"
SCHEMATIC = ROOT / "cells/hvinv_x1.cdl"

# typical corner
CORNER = "typ_3p30V_25C"
SECTION = "mos_tt"
VDD = 3.3
TEMP = 25.0

EPSILON0 = 8.8541878128e-12

# psp cards that the kit's hv subcircuits instantiate when rfmode is 0
MODEL_CARDS = {"sg13_hv_nmos": "sg13g2_hv_nmos_psp", "sg13_hv_pmos": "sg13g2_hv_pmos_psp"}


class CheckError(RuntimeError):
    pass


def liberty_file(corner=CORNER):
    """A corner's Liberty as make lib wrote it, or from $SWALE_LIBERTY_DIR while working."""
    folder = Path(os.environ.get("SWALE_LIBERTY_DIR", ROOT / "build/lib"))
    return folder.resolve() / f"swale_hv_{corner}.lib"


def model_folder():
    return spice.kit_root() / "libs.tech/ngspice/models"


# spice text

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
_PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


def spice_number(text):
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise CheckError(f"not a SPICE number: {text!r}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * _SCALE.get(suffix, 1.0)


def cards(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CheckError(f"continuation with no card before it: {line!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


# cell netlists

@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    # every parameter of the card as written, keys in lower case
    parameters: tuple = ()


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float


@dataclass
class Subcircuit:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def _transistor(words, line):
    if len(words) < 6 or words[5] not in MODEL_CARDS:
        raise CheckError(f"not a kit hv transistor: {line!r}")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise CheckError(f"cannot read parameter {word!r} in {line!r}")
        parameters[key.lower()] = value.strip("'")
    # the hand figure and the leakage deck take one device per card
    for key in ("m", "ng", "nf"):
        if key in parameters and spice_number(parameters[key]) != 1:
            raise CheckError(f"{key}={parameters[key]} is not handled: {line!r}")
    if "w" not in parameters or "l" not in parameters:
        raise CheckError(f"transistor without w and l: {line!r}")
    return Transistor(words[0], *words[1:6], spice_number(parameters["w"]),
                      spice_number(parameters["l"]), tuple(sorted(parameters.items())))


def read_subcircuit(text, cell):
    """Transistors and capacitors of one cell from a CDL or an extracted netlist."""
    found = None
    current = None
    for line in cards(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise CheckError(f"cannot read {line!r}")
            current = Subcircuit(words[1], words[2:])
            if words[1].lower() == cell.lower():
                if found is not None:
                    raise CheckError(f"two subcircuits named {cell}")
                found = current
        elif head == ".ends":
            current = None
        elif current is None:
            raise CheckError(f"line outside a subcircuit: {line!r}")
        elif head[0] in "mx":
            current.transistors.append(_transistor(words, line))
        elif head[0] == "c":
            if len(words) != 4:
                raise CheckError(f"cannot read capacitor {line!r}")
            current.capacitors.append(Capacitor(words[0], words[1], words[2],
                                                spice_number(words[3])))
        else:
            raise CheckError(f"cannot read {line!r}")
    if found is None:
        raise CheckError(f"no subcircuit {cell}")
    return found


def touching(capacitors, net):
    return [c.value for c in capacitors if net.lower() in (c.first.lower(), c.second.lower())]


def between(capacitors, first, second):
    pair = {first.lower(), second.lower()}
    return [c.value for c in capacitors if {c.first.lower(), c.second.lower()} == pair]


# model cards of the kit

def includes(text, folder):
    return [Path(folder) / line.split()[1].strip("'\"") for line in cards(text)
            if line.split()[0].lower() == ".include"]


def _named_card(text, keyword, name):
    """Parameters on the first card that starts with keyword and name, values as written."""
    for line in cards(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == keyword and words[1] == name:
            return {key.lower(): value.strip("'") for key, value in _PAIR.findall(line)}
    raise CheckError(f"no {keyword} {name}")


def model_card(text, name):
    """Parameters of one .model card, values as written (quotes removed)."""
    return _named_card(text, ".model", name)


def section_parameters(text, section):
    """The .param values inside one .LIB section of a corner file."""
    values = None
    inside = False
    for line in cards(text):
        words = line.split()
        head = words[0].lower()
        if head == ".lib" and len(words) == 2:
            inside = words[1] == section
            if inside:
                values = {}
        elif head == ".endl":
            inside = False
        elif inside and head == ".param":
            pairs = _PAIR.findall(line)
            if not pairs:
                raise CheckError(f"cannot read {line!r}")
            for key, value in pairs:
                values[key.lower()] = spice_number(value)
    if values is None:
        raise CheckError(f"no section {section}")
    return values


def product(expression, parameters):
    """A model value written as a number or as factors joined by '*'."""
    value = 1.0
    for factor in expression.split("*"):
        factor = factor.strip()
        if factor.lower() in parameters:
            value *= parameters[factor.lower()]
        else:
            value *= spice_number(factor)
    return value


def gate_capacitance(device, section=SECTION, folder=None):
    """Oxide capacitance per area (F/m2) of a kit hv device, eps0 * epsroxo / toxo."""
    folder = Path(folder or model_folder())
    parameters = section_parameters((folder / "cornerMOShv.lib").read_text(), section)
    top = folder / "sg13g2_moshv_mod.lib"
    texts = [top.read_text()] + [path.read_text() for path in includes(top.read_text(), folder)]
    name = MODEL_CARDS[device]
    for text in texts:
        try:
            card = model_card(text, name)
        except CheckError:
            continue
        return EPSILON0 * product(card["epsroxo"], parameters) / product(card["toxo"], parameters)
    raise CheckError(f"no .model {name} in {top} or its includes")


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv}


def evaluate(expression, parameters):
    """A model value written with numbers, names, + - * / and parentheses."""
    try:
        return spice_number(expression)
    except CheckError:
        pass
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise CheckError(f"cannot read expression {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in parameters:
                raise CheckError(f"{node.id} is not set in {expression!r}")
            return parameters[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise CheckError(f"cannot evaluate {expression!r}")

    try:
        return value(tree.body)
    except ZeroDivisionError:
        raise CheckError(f"division by zero in {expression!r}") from None


def subcircuit_defaults(text, name):
    """Parameters on the .subckt line of a kit device, values as written."""
    return _named_card(text, ".subckt", name)


def overlap_capacitance(transistor, section=SECTION, folder=None):
    """Gate-drain overlap and outer fringe capacitance (F) of one kit hv device.

    The geometry follows PSP 103 with swgeo=1: CGOV = eps0 * epsroxo * WEcv * lov / toxovo and
    CFR = cfrw * Wcv / 1um, with the drain-side parameters when swjunasym is set. The card's own
    parameters (pre_layout above all) override the kit subcircuit's defaults.
    """
    folder = Path(folder or model_folder())
    values = section_parameters((folder / "cornerMOShv.lib").read_text(), section)
    top = folder / "sg13g2_moshv_mod.lib"
    texts = [top.read_text()] + [path.read_text() for path in includes(top.read_text(), folder)]
    defaults = subcircuit_defaults(texts[0], transistor.model)
    for key, text in {**defaults, **dict(transistor.parameters)}.items():
        values[key] = spice_number(text)
    values["w"], values["l"] = transistor.width, transistor.length
    if values.get("ng") != 1 or values.get("rfmode") != 0:
        raise CheckError(f"{transistor.name}: only ng=1 and rfmode=0 are handled")

    name = MODEL_CARDS[transistor.model]
    for text in texts:
        try:
            card = model_card(text, name)
        except CheckError:
            continue
        break
    else:
        raise CheckError(f"no .model {name} in {top} or its includes")

    def parameter(key):
        if key not in card:
            raise CheckError(f"{name} has no {key}")
        return evaluate(card[key], values)

    if parameter("swgeo") != 1:
        raise CheckError(f"{name}: only swgeo=1 is handled")
    drain = "d" if parameter("swjunasym") == 1 else ""
    length = "lov" + drain
    thickness = "toxovdo" if drain else "toxovo"
    fringe = "cfrdw" if drain else "cfrw"

    width_ratio = 1e-6 / transistor.width
    length_ratio = 1e-6 / transistor.length
    variation = (parameter("wvaro") * (1 + parameter("wvarl") * length_ratio)
                 * (1 + parameter("wvarw") * width_ratio))
    width_cv = transistor.width + variation + parameter("dwq")
    effective_cv = width_cv - 2 * parameter("wot")
    overlap = (EPSILON0 * parameter("epsroxo") * effective_cv * parameter(length)
               / parameter(thickness))
    return overlap + parameter(fringe) * width_cv / 1e-6


# liberty

def liberty_cell(path=LIBERTY, cell="hvinv_x1"):
    library = liberty.parse(Path(path).read_text())
    conditions = library.one("operating_conditions", CORNER)
    voltage = float(conditions.attributes["voltage"])
    temperature = float(conditions.attributes["temperature"])
    if (voltage, temperature) != (VDD, TEMP):
        raise CheckError(f"{path}: {CORNER} is at {voltage:g} V, {temperature:g} C")
    return library.one("cell", cell)


def leakage_states(cell):
    """pW by the when string of every leakage_power group."""
    states = {}
    for group in cell.find("leakage_power"):
        when = group.attributes.get("when")
        value = group.attributes.get("value")
        if when is None or value is None:
            raise CheckError(f"leakage_power without when or value: {group.attributes}")
        if when in states:
            raise CheckError(f"two leakage_power groups for {when}")
        try:
            states[when] = float(value)
        except ValueError:
            raise CheckError(f"leakage at {when} is not a number: {value!r}") from None
    return states


def table_entry(group, row, column, slew_ns, load_pf):
    """One value of a table, after checking that its indices sit where expected."""
    slews = liberty.numbers(_single(group, "index_1"))
    loads = liberty.numbers(_single(group, "index_2"))
    rows = liberty.table(group)
    if len(rows) != len(slews) or any(len(values) != len(loads) for values in rows):
        raise CheckError(f"{group.kind}: table is not {len(slews)} by {len(loads)}")
    if abs(slews[row] - slew_ns) > 1e-9 or abs(loads[column] - load_pf) > 1e-9:
        raise CheckError(f"{group.kind}: index ({row}, {column}) is "
                         f"({slews[row]:g} ns, {loads[column]:g} pF)")
    return rows[row][column]


def _single(group, name):
    value = group.attributes.get(name)
    if not isinstance(value, list) or len(value) != 1:
        raise CheckError(f"{group.kind}: cannot read {name}")
    return value[0]


def internal_power(cell, output, related):
    """The internal_power group of an arc that carries no when condition."""
    found = [group for group in cell.one("pin", output).find("internal_power")
             if group.attributes.get("related_pin") == related
             and "when" not in group.attributes]
    if len(found) != 1:
        raise CheckError(f"{output}: {len(found)} internal_power groups related to {related}")
    return found[0]


# ngspice

def read_figures(text, names):
    """Named values printed by ngspice; any error line or a missing name fails."""
    try:
        return spice.figures(text, names, "ngspice output")
    except spice.SimulationError as err:
        raise CheckError(str(err)) from None


def finite(figures):
    """The figures, after checking that none is NaN or infinite."""
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise CheckError(f"not a finite number: {', '.join(bad)}")
    return figures


def deck_header(title, netlist):
    corner = Corner(CORNER, "tt", VDD, TEMP)
    return spice.header(title, corner, netlist, spice.kit_root())


def run_ngspice(deck, folder, names):
    """One batch run of the deck in its own folder, as the characteriser runs its jobs."""
    try:
        return spice.run(deck, folder, names, spice.find_ngspice())
    except spice.SimulationError as err:
        raise CheckError(str(err)) from None


# comparison

def agrees(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)
