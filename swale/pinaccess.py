"""Pin access and free Metal2 tracks of the row cells, judged from their LEF."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from swale import template as tpl

METAL1 = "Metal1"
VIA1 = "Via1"
METAL2 = "Metal2"
SUPPLY_USES = {"POWER", "GROUND"}
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


class PinAccessError(Exception):
    """A LEF that cannot be read or judged."""


# reading

def tokens(path):
    """Words of a LEF file with their line numbers, comments left out."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise PinAccessError(f"{path}: cannot read: {err.strerror}") from None
    except UnicodeDecodeError:
        raise PinAccessError(f"{path}: not a text file") from None

    found = []
    for number, line in enumerate(text.splitlines(), 1):
        quoted = False
        word = ""
        for char in line:
            if char == '"':
                quoted = not quoted
                word += char
            elif quoted:
                word += char
            elif char == "#":
                break
            elif char.isspace():
                if word:
                    found.append((word, number))
                word = ""
            else:
                word += char
        if quoted:
            raise PinAccessError(f"{path}:{number}: unclosed quote")
        if word:
            found.append((word, number))
    return found


class Reader:
    def __init__(self, path):
        self.path = path
        self.words = tokens(path)
        self.at = 0

    def done(self):
        return self.at >= len(self.words)

    def line(self):
        if self.done():
            return self.words[-1][1] if self.words else 0
        return self.words[self.at][1]

    def fail(self, cause, line=None):
        return PinAccessError(f"{self.path}:{line or self.line()}: {cause}")

    def next(self):
        if self.done():
            raise PinAccessError(f"{self.path}: ends early, at line {self.line()}")
        word = self.words[self.at][0]
        self.at += 1
        return word

    def peek(self):
        return None if self.done() else self.words[self.at][0]

    def statement(self):
        """Words up to the next ';', which is dropped."""
        start = self.line()
        found = []
        while True:
            word = self.next()
            if word == ";":
                break
            found.append(word)
        if not found:
            raise self.fail("empty statement", start)
        return found

    def header(self, keyword):
        """The rest of the keyword's own line, for a block such as 'Via NAME DEFAULT'."""
        number = self.words[self.at - 1][1]
        found = []
        while not self.done() and self.words[self.at][1] == number:
            found.append(self.next())
        if not found:
            raise self.fail(f"{keyword} without a name")
        return found

    def block(self, name):
        """Statements up to 'END name'."""
        found = []
        while True:
            if self.peek() is not None and self.peek().upper() == "END":
                start = self.line()
                self.next()
                closing = self.next()
                if closing != name:
                    raise PinAccessError(f"{self.path}:{start}: END {closing} inside {name}")
                return found
            found.append(self.statement())


def nanometres(word, where):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PinAccessError(f"{where}: {word!r} is not a number")
    return int(round(value * 1000))


# kit

@dataclass(frozen=True)
class Via:
    name: str
    metal1: kdb.Box
    cut: kdb.Box
    metal2: kdb.Box


@dataclass(frozen=True)
class Rules:
    """Via1, Metal1 and Metal2 values of the kit's technology LEF, in nanometres.

    A spacing table is (run lengths, rows of (width, spacings)) for each metal.
    """

    vias: tuple
    cut_space: int
    wire_width: int
    tables: dict

    def space(self, layer, first_width, second_width, run_length):
        """Spacing of two shapes on a metal, looked up by the wider one.

        An entry applies from its own width and run length on, the stricter reading at a
        boundary.
        """
        run_lengths, rows = self.tables[layer]
        width = max(first_width, second_width)
        row = [spaces for least, spaces in rows if least <= width][-1]
        column = [index for index, least in enumerate(run_lengths) if least <= run_length]
        return row[column[-1]]


def read_tech(path):
    reader = Reader(path)
    layers = {}
    vias = []
    while not reader.done():
        word = reader.next()
        keyword = word.upper()
        if keyword == "END":
            reader.next()
            continue
        if keyword in ("LAYER", "VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE"):
            header = reader.header(word)
            body = reader.block(header[0])
            if keyword == "LAYER":
                layers[header[0]] = body
            elif keyword == "VIA" and "DEFAULT" in [item.upper() for item in header[1:]]:
                vias.append((header[0], body))
        elif keyword in ("UNITS", "PROPERTYDEFINITIONS", "SPACING"):
            reader.block(word)
        else:
            reader.at -= 1
            reader.statement()

    def layer(name):
        if name not in layers:
            raise PinAccessError(f"{path}: no LAYER {name}")
        return layers[name]

    def single(name, key):
        values = [words[1:] for words in layer(name) if words[0].upper() == key]
        plain = [value for value in values if len(value) == 1]
        if not plain:
            raise PinAccessError(f"{path}: LAYER {name} has no plain {key}")
        return nanometres(plain[0][0], f"{path}: LAYER {name} {key}")

    cut_space = single(VIA1, "SPACING")
    wire_width = single(METAL2, "WIDTH")
    tables = {name: spacing_table(path, name, layer(name)) for name in (METAL1, METAL2)}

    kept = []
    for name, body in vias:
        shapes = {}
        current = None
        for words in body:
            if words[0].upper() == "LAYER":
                if len(words) != 2:
                    raise PinAccessError(f"{path}: Via {name} has LAYER {' '.join(words[1:])}")
                current = words[1]
                shapes.setdefault(current, [])
            elif words[0].upper() == "RECT" and current is not None:
                if len(words) != 5:
                    raise PinAccessError(f"{path}: Via {name} has a RECT of {len(words) - 1} "
                                         f"numbers")
                x1, y1, x2, y2 = (nanometres(word, f"{path}: Via {name}") for word in words[1:])
                shapes[current].append(kdb.Box(x1, y1, x2, y2))
        if sorted(shapes) != sorted((METAL1, VIA1, METAL2)):
            continue
        if any(len(boxes) != 1 for boxes in shapes.values()):
            continue
        kept.append(Via(name, shapes[METAL1][0], shapes[VIA1][0], shapes[METAL2][0]))
    if not kept:
        raise PinAccessError(f"{path}: no single-cut DEFAULT Via from {METAL1} to {METAL2}")
    return Rules(tuple(kept), cut_space, wire_width, tables)


def spacing_table(path, name, body):
    where = f"{path}: LAYER {name} spacing"
    tables = [words for words in body if words[0].upper() == "SPACINGTABLE"]
    if not tables:
        plain = [words for words in body if words[0].upper() == "SPACING" and len(words) == 2]
        if not plain:
            raise PinAccessError(f"{path}: LAYER {name} has no SPACINGTABLE or SPACING")
        return (0,), ((0, (nanometres(plain[0][1], where),)),)

    words = tables[0][1:]
    if not words or words[0].upper() != "PARALLELRUNLENGTH":
        raise PinAccessError(f"{path}: {name} SPACINGTABLE is not PARALLELRUNLENGTH")
    marks = [index for index, word in enumerate(words) if word.upper() == "WIDTH"]
    if not marks:
        raise PinAccessError(f"{path}: {name} SPACINGTABLE has no WIDTH row")
    run_lengths = tuple(nanometres(word, where) for word in words[1:marks[0]])
    rows = []
    for start, end in zip(marks, marks[1:] + [len(words)]):
        row = words[start + 1:end]
        if len(row) != len(run_lengths) + 1:
            raise PinAccessError(f"{path}: {name} SPACINGTABLE row WIDTH "
                                 f"{' '.join(row)} does not match its run lengths")
        rows.append((nanometres(row[0], where),
                     tuple(nanometres(word, where) for word in row[1:])))
    if not run_lengths or run_lengths[0] != 0 or rows[0][0] != 0:
        raise PinAccessError(f"{path}: {name} SPACINGTABLE does not start at 0")
    return run_lengths, tuple(rows)


# cells

@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    shapes: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: list
    obstructions: dict


def read_cells(path):
    reader = Reader(path)
    macros = []
    ended = False
    while not reader.done():
        if ended:
            raise reader.fail(f"{reader.peek()} after END LIBRARY")
        start = reader.line()
        word = reader.next()
        keyword = word.upper()
        if keyword == "MACRO":
            macros.append(read_macro(reader, reader.header(word)[0]))
        elif keyword == "SITE":
            reader.block(reader.header(word)[0])
        elif keyword in ("UNITS", "PROPERTYDEFINITIONS"):
            reader.block(word)
        elif keyword == "END":
            if reader.next() != "LIBRARY":
                raise reader.fail("END at the top level that is not END LIBRARY", start)
            ended = True
        elif keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE",
                         "MANUFACTURINGGRID"):
            reader.statement()
        else:
            raise reader.fail(f"{word} not understood at the top level", start)
    if not ended:
        raise PinAccessError(f"{path}: no END LIBRARY, so the file may be cut short")
    if not macros:
        raise PinAccessError(f"{path}: holds no MACRO")
    return macros


def read_macro(reader, name):
    size = None
    pins = []
    obstructions = {}
    while True:
        start = reader.line()
        word = reader.next()
        keyword = word.upper()
        if keyword == "END":
            closing = reader.next()
            if closing != name:
                raise reader.fail(f"END {closing} inside MACRO {name}", start)
            break
        if keyword == "PIN":
            pins.append(read_pin(reader, reader.next()))
        elif keyword == "OBS":
            read_geometry(reader, obstructions, "OBS")
        elif keyword == "SIZE":
            words = reader.statement()
            if len(words) != 3 or words[1].upper() != "BY":
                raise reader.fail(f"SIZE {' '.join(words)} not understood", start)
            where = f"{reader.path}:{start}"
            size = (nanometres(words[0], where), nanometres(words[2], where))
        elif keyword == "ORIGIN":
            words = reader.statement()
            where = f"{reader.path}:{start}"
            if len(words) != 2 or any(nanometres(value, where) for value in words):
                raise reader.fail(f"ORIGIN {' '.join(words)} is not 0 0", start)
        elif keyword in ("CLASS", "FOREIGN", "SYMMETRY", "SITE", "PROPERTY"):
            reader.statement()
        else:
            raise reader.fail(f"{word} not understood in MACRO {name}", start)
    if size is None:
        raise PinAccessError(f"{reader.path}: MACRO {name} has no SIZE")
    if size[0] <= 0 or size[1] <= 0:
        raise PinAccessError(f"{reader.path}: MACRO {name} has an empty SIZE")
    return Macro(name, size[0], size[1], pins, obstructions)


def read_pin(reader, name):
    pin = Pin(name)
    while True:
        start = reader.line()
        word = reader.next()
        keyword = word.upper()
        if keyword == "END":
            closing = reader.next()
            if closing != name:
                raise reader.fail(f"END {closing} inside PIN {name}", start)
            return pin
        if keyword == "PORT":
            read_geometry(reader, pin.shapes, "PORT")
        elif keyword == "USE":
            words = reader.statement()
            if len(words) != 1:
                raise reader.fail(f"USE {' '.join(words)} not understood", start)
            pin.use = words[0].upper()
        elif keyword in ("DIRECTION", "SHAPE", "NETEXPR", "MUSTJOIN") or \
                keyword.startswith("ANTENNA"):
            reader.statement()
        else:
            raise reader.fail(f"{word} not understood in PIN {name}", start)


def read_geometry(reader, shapes, owner):
    """Boxes of a PORT or OBS by layer; a POLYGON goes in as the boxes around its pieces."""
    layer = None
    while True:
        start = reader.line()
        word = reader.next()
        keyword = word.upper()
        if keyword == "END":
            return
        words = reader.statement()
        if keyword == "LAYER":
            if not words:
                raise reader.fail(f"LAYER without a name in {owner}", start)
            layer = words[0]
            shapes.setdefault(layer, [])
        elif keyword == "CLASS" and owner == "PORT":
            continue
        elif keyword in ("RECT", "POLYGON"):
            if layer is None:
                raise reader.fail(f"{keyword} before any LAYER in {owner}", start)
            values = [nanometres(value, f"{reader.path}:{start}") for value in words]
            if keyword == "RECT":
                if len(values) != 4:
                    raise reader.fail(f"RECT of {len(values)} numbers in {owner}", start)
                shapes[layer].append(kdb.Box(*values))
                continue
            if len(values) < 6 or len(values) % 2:
                raise reader.fail(f"POLYGON of {len(values)} numbers in {owner}", start)
            polygon = kdb.Polygon([kdb.Point(x, y) for x, y in zip(values[::2], values[1::2])])
            for part in polygon.decompose_trapezoids(kdb.Polygon.TD_simple):
                shapes[layer].append(part.bbox())
        else:
            raise reader.fail(f"{word} not understood in {owner}", start)


# judging

def gap(first, second):
    """Horizontal and vertical distance between two boxes, 0 where they overlap or touch."""
    dx = max(second.left - first.right, first.left - second.right, 0)
    dy = max(second.bottom - first.top, first.bottom - second.top, 0)
    return dx, dy


def run_length(first, second):
    """How far two boxes face each other, 0 where they only meet corner to corner."""
    across = min(first.right, second.right) - max(first.left, second.left)
    along = min(first.top, second.top) - max(first.bottom, second.bottom)
    return max(across, along, 0)


def narrow(box):
    return min(box.width(), box.height())


def clear_on_metal(layer, box, obstacles, rules):
    for other in obstacles:
        dx, dy = gap(box, other)
        if dx == 0 and dy == 0:
            return False
        space = rules.space(layer, narrow(box), narrow(other), run_length(box, other))
        if dx * dx + dy * dy < space * space:
            return False
    return True


def clear_on_via1(box, obstacles, rules):
    for other in obstacles:
        dx, dy = gap(box, other)
        if dx * dx + dy * dy < rules.cut_space * rules.cut_space:
            return False
    return True


@dataclass
class Crossing:
    x: int
    y: int
    escapes: tuple


@dataclass
class PinReport:
    name: str
    crossings: list

    def fault(self):
        if len(self.crossings) < 2:
            return "fewer than two crossings"
        if not any(crossing.escapes for crossing in self.crossings):
            return "no Metal2 escape"
        return None


@dataclass
class CellReport:
    name: str
    free_tracks: int
    tracks: int
    pins: list


def tracks(template, macro):
    xs, ys = [], []
    k = 0
    while (x := int(round(template.track_x(k) * 1000))) < macro.width:
        xs.append(x)
        k += 1
    j = 0
    while (y := int(round(template.track_y(j) * 1000))) < macro.height:
        ys.append(y)
        j += 1
    return xs, ys


def judge(macro, rules, template):
    """Crossings and escapes of each signal pin and the free vertical Metal2 tracks.

    A crossing counts where it lies on the pin's Metal1 and one of the kit's single-cut vias
    placed on it is clear of every other net's Metal1, Metal2 and Via1. The via's Metal1 may
    stand out of a pin narrower than itself, as the router would draw it.
    """
    xs, ys = tracks(template, macro)
    half = rules.wire_width // 2

    def taken(layer, but=None):
        boxes = list(macro.obstructions.get(layer, []))
        for pin in macro.pins:
            if pin is not but:
                boxes += pin.shapes.get(layer, [])
        return boxes

    free = sum(clear_on_metal(METAL2, kdb.Box(x - half, 0, x + half, macro.height),
                              taken(METAL2), rules) for x in xs)

    reports = []
    for pin in macro.pins:
        if pin.use in SUPPLY_USES:
            continue
        own = kdb.Region()
        for box in pin.shapes.get(METAL1, []):
            own.insert(box)
        pieces = list(own.merged().each())
        metal1, metal2, cuts = (taken(layer, but=pin) for layer in (METAL1, METAL2, VIA1))

        def fits(via, x, y):
            moved = kdb.Trans(x, y)
            return (clear_on_metal(METAL1, via.metal1.transformed(moved), metal1, rules)
                    and clear_on_metal(METAL2, via.metal2.transformed(moved), metal2, rules)
                    and clear_on_via1(via.cut.transformed(moved), cuts, rules))

        crossings = []
        for x in xs:
            for y in ys:
                if not any(piece.inside(kdb.Point(x, y)) for piece in pieces):
                    continue
                if not any(fits(via, x, y) for via in rules.vias):
                    continue
                escapes = []
                for name, wire in (("up", kdb.Box(x - half, y, x + half, macro.height)),
                                   ("down", kdb.Box(x - half, 0, x + half, y))):
                    if clear_on_metal(METAL2, wire, metal2, rules):
                        escapes.append(name)
                crossings.append(Crossing(x, y, tuple(escapes)))
        reports.append(PinReport(pin.name, crossings))
    return CellReport(macro.name, free, len(xs), reports)


def micron(value):
    whole, part = divmod(abs(value), 1000)
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    return ("-" if value < 0 else "") + text


def describe(report):
    lines = [f"{report.name}: {report.free_tracks} of {report.tracks} vertical Metal2 tracks "
             f"free across the cell"]
    if not report.pins:
        lines.append("  no signal pins")
    for pin in report.pins:
        places = ", ".join(f"({micron(crossing.x)}, {micron(crossing.y)}) "
                           f"{'+'.join(crossing.escapes) or 'boxed'}"
                           for crossing in pin.crossings)
        fault = pin.fault()
        verdict = f"FAIL, {fault}" if fault else "ok"
        count = len(pin.crossings)
        lines.append(f"  {pin.name}: {count} crossing{'s' if count != 1 else ''}"
                     f"{': ' + places if places else ''}; {verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.pinaccess")
    parser.add_argument("--tech", help="the kit's technology LEF, by default under $PDK_ROOT")
    parser.add_argument("--template", default="template/swale_hv.toml")
    parser.add_argument("lefs", nargs="+")
    args = parser.parse_args(argv)

    tech = args.tech
    if tech is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("error: PDK_ROOT is not set and no --tech is given", file=sys.stderr)
            return 1
        tech = Path(root) / TECH_LEF
    try:
        template = tpl.load(args.template)
        rules = read_tech(tech)
    except (tpl.TemplateError, PinAccessError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    failed = False
    for path in args.lefs:
        try:
            macros = read_cells(path)
        except PinAccessError as err:
            print(f"error: {err}", file=sys.stderr)
            failed = True
            continue
        for macro in macros:
            report = judge(macro, rules, template)
            print("\n".join(describe(report)))
            failed |= any(pin.fault() for pin in report.pins)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
