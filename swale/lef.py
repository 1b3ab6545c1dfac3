"""LEF abstracts of the row cells, read from their GDS and CDL."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb

from swale import layers
from swale import template as tpl
from swale import cdl
from swale.cdl import logical_lines

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
METAL1 = "Metal1"
METAL2 = "Metal2"
VIA1 = "Via1"
SITES_FILE = "swale_sites.lef"
HEADER = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


class LefError(Exception):
    """A cell whose layout or schematic cannot give a true abstract."""

    def __init__(self, cell, cause):
        self.cell = cell
        super().__init__(f"{cell}: {cause}")


def number(value):
    """Nanometres as um, with no trailing zeros."""
    sign = "-" if value < 0 else ""
    whole, part = divmod(abs(value), 1000)
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    return sign + text if text != "0" else "0"


def nanometres(microns):
    return int(round(microns * 1000))


def read_ports(cdl_path, cell):
    """Ports of the cell's .SUBCKT line, in order, with their LEF directions."""
    try:
        text = Path(cdl_path).read_text()
    except OSError as err:
        raise LefError(cell, f"cannot read {cdl_path}: {err.strerror}") from None

    lines = logical_lines(text)

    ports = None
    kinds = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
        elif head == "*.PININFO":
            for item in words[1:]:
                name, _, kind = item.rpartition(":")
                if not name or kind.upper() not in DIRECTIONS:
                    raise LefError(cell, f"{cdl_path}: PININFO entry {item!r} not understood")
                kinds[name] = DIRECTIONS[kind.upper()]

    if ports is None:
        raise LefError(cell, f"{cdl_path} has no .SUBCKT {cell}")
    if not ports:
        raise LefError(cell, f"{cdl_path}: .SUBCKT {cell} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise LefError(cell, f"{cdl_path}: port {repeated[0]} is repeated on .SUBCKT {cell}")
    for port in ports:
        if port not in kinds:
            raise LefError(cell, f"{cdl_path}: port {port} has no PININFO direction")
    return [(port, kinds[port]) for port in ports]


def read_devices(cdl_path, cell):
    """Transistors of the cell's .SUBCKT as (name, drain, gate, source, gate area in nm2).

    W is the total width over all fingers, as the kit's models take it, so ng and nf do not
    scale the area and m does.
    """
    text = Path(cdl_path).read_text()

    devices = []
    inside = False
    closed = False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if not inside:
            inside = head == ".SUBCKT" and len(words) > 1 and words[1] == cell
            continue
        if head == ".ENDS":
            closed = True
            break
        if head[0] != "M":
            raise LefError(cell, f"{cdl_path}: {words[0]} in .SUBCKT {cell} is not a transistor, "
                                 f"so its gate area cannot be counted")
        devices.append(transistor(cdl_path, cell, line))
    if not closed:
        raise LefError(cell, f"{cdl_path}: .SUBCKT {cell} has no .ENDS")
    return devices


def transistor(cdl_path, cell, line):
    try:
        device = cdl.transistor(line)
    except cdl.CdlError as err:
        raise LefError(cell, f"{cdl_path}: transistor {line.split()[0]} {err}") from None
    for key in ("w", "l"):
        if device.values.get(key, 0) <= 0:
            raise LefError(cell, f"{cdl_path}: transistor {device.name} has no positive "
                                 f"{key.upper()}")
    multiplier = device.values.get("m", 1)
    if multiplier < 1 or multiplier != int(multiplier):
        raise LefError(cell, f"{cdl_path}: transistor {device.name} has m={multiplier:g}, not a "
                             "whole number of devices")
    area = round(device.values["w"] * 1e9 * device.values["l"] * 1e9 * multiplier)
    return device.name, device.drain, device.gate, device.source, area


def read_layout(gds_path, cell):
    """Outline, merged Metal1 pieces and pin labels of the cell's GDS, in nanometres.

    Via1 and Metal2 inside a cell are read by upper_layers() and go to the obstructions.
    """
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as err:
        cause = str(err).splitlines()[0] if str(err) else "unreadable"
        raise LefError(cell, f"cannot read {gds_path}: {cause}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise LefError(cell, f"{gds_path} has {len(tops)} top cells ({names}), expected one")
    top = tops[0]
    if top.name != cell:
        raise LefError(cell, f"{gds_path} holds top cell {top.name}, not {cell}")

    # scale to nanometres whatever the file's database unit
    scale = kdb.ICplxTrans(layout.dbu / 0.001)

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index)).transformed(scale)

    boundary = region(layers.PRBOUNDARY)
    if boundary.is_empty():
        raise LefError(cell, f"{gds_path} has no prBoundary (189/4)")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(cell, f"prBoundary (189/4) of {gds_path} is not one box")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(cell, f"prBoundary starts at ({number(outline.left)}, "
                             f"{number(outline.bottom)}), not at the origin")

    labels = []
    index = layout.find_layer(*layers.METAL1_TEXT)
    if index is not None:
        for text in kdb.Texts(top.begin_shapes_rec(index)).transformed(scale).each():
            labels.append((text.string, text.x, text.y))
    labels.sort()

    pieces = list(region(layers.METAL1).merged().each())
    return outline.width(), outline.height(), pieces, labels


def upper_layers(gds_path, cell):
    """Merged Via1 and Metal2 of the cell's GDS in nanometres, for the obstructions; a label on
    Metal2 is refused because pins are on Metal1."""
    layout = kdb.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    scale = kdb.ICplxTrans(layout.dbu / 0.001)
    for pin_layer in (layers.METAL2_TEXT, layers.METAL2_PIN):
        index = layout.find_layer(*pin_layer)
        if index is not None and not top.begin_shapes_rec(index).at_end():
            raise LefError(cell, f"{gds_path} has a pin on Metal2 ({pin_layer[0]}/"
                                 f"{pin_layer[1]}); pins are on Metal1")
    found = []
    for spec in (layers.VIA1, layers.METAL2):
        index = layout.find_layer(*spec)
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        found.append(sorted(shape for piece in region.transformed(scale).merged().each()
                            for shape in statements(piece)))
    return found


def diffusion_areas(gds_path, cell, points):
    """Activ area outside GatPoly in nm2 reached from each net's Metal1 points, given in nm."""
    layout = kdb.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    activ = layer(layers.ACTIV, "activ")
    poly = layer(layers.GATPOLY, "poly")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    cont = layer(layers.CONT, "cont")
    metal1 = layer(layers.METAL1, "metal1")
    via1 = layer(layers.VIA1, "via1")
    metal2 = layer(layers.METAL2, "metal2")
    for region in (diffusion, poly, cont, metal1, via1, metal2):
        l2n.connect(region)
    for lower, upper in ((diffusion, cont), (poly, cont), (cont, metal1), (metal1, via1),
                         (via1, metal2)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    scale = (layout.dbu / 0.001) ** 2
    areas = {}
    for name, found in points.items():
        nets = {}
        for x, y in found:
            net = l2n.probe_net(metal1, kdb.DPoint(x / 1000, y / 1000))
            if net is None:
                raise LefError(cell, f"no Metal1 of {name} at ({number(x)}, {number(y)}) in "
                                     f"{gds_path}")
            nets[net.cluster_id] = net
        total = sum(l2n.shapes_of_net(net, diffusion, True).merged().area()
                    for net in nets.values())
        areas[name] = round(total * scale)
    return areas


def antenna(cell, gds_path, cdl_path, ports, labels):
    """Diffusion and gate area in nm2 of each signal pin, None for an area it lacks."""
    devices = read_devices(cdl_path, cell)
    signals = [name for name, _ in ports if name not in SUPPLIES]
    points = {name: [(x, y) for net, x, y in labels if net == name] for name in signals}
    diffusion = diffusion_areas(gds_path, cell, points)

    found = {}
    for name in signals:
        gates = [area for _, _, gate, _, area in devices if gate == name]
        drains = [device[0] for device in devices if name in (device[1], device[3])]
        if not gates and not drains:
            raise LefError(cell, f"{cdl_path}: port {name} is on no gate, source or drain of "
                                 f".SUBCKT {cell}")
        if drains and not diffusion[name]:
            raise LefError(cell, f"port {name} is on the source or drain of {drains[0]} in "
                                 f"{cdl_path} but reaches no diffusion in {gds_path}")
        if diffusion[name] and not drains:
            raise LefError(cell, f"port {name} reaches {area_number(diffusion[name])} um2 of "
                                 f"diffusion in {gds_path} but no source or drain in {cdl_path}")
        found[name] = (diffusion[name] or None, sum(gates) or None)
    return found


def area_number(value):
    """Square nanometres as um2, with no trailing zeros."""
    whole, part = divmod(value, 10**6)
    return f"{whole}.{part:06d}".rstrip("0").rstrip(".")


def site_of(cell, height, template):
    if height == nanometres(template.height):
        return template.site
    if height == nanometres(template.double_height):
        return template.double_site
    raise LefError(cell, f"height {number(height)} um is neither the row's {template.height} um "
                         f"nor the double row's {template.double_height} um")


def assign(cell, ports, pieces, labels):
    """Sort the Metal1 pieces into each port's own and the obstructions."""
    names = [name for name, _ in ports]
    owner = {}
    for net, x, y in labels:
        if net not in names:
            raise LefError(cell, f"label {net} at ({number(x)}, {number(y)}) is not a port of the "
                                 f"schematic")
        point = kdb.Point(x, y)
        touched = [index for index, piece in enumerate(pieces) if piece.inside(point)]
        if not touched:
            raise LefError(cell, f"label {net} at ({number(x)}, {number(y)}) lies on no Metal1")
        for index in touched:
            other = owner.setdefault(index, net)
            if other != net:
                first, second = sorted((net, other))
                raise LefError(cell, f"labels {first} and {second} lie on the same Metal1 piece")

    labelled = {net for net, _, _ in labels}
    for name in names:
        if name not in labelled:
            raise LefError(cell, f"port {name} has no label on Metal1 text (8/25)")

    shapes = {name: [] for name in names}
    obstructions = []
    for index, piece in enumerate(pieces):
        target = shapes[owner[index]] if index in owner else obstructions
        target.extend(statements(piece))
    for name in names:
        shapes[name].sort()
    obstructions.sort()
    return shapes, obstructions


def outline_of(shape):
    kind, values = shape
    if kind == "RECT":
        bottom, left, top, right = values
        return kdb.Polygon(kdb.Box(left, bottom, right, top))
    return kdb.Polygon([kdb.Point(x, y) for y, x in values])


def check_rails(cell, shapes, width, height, template):
    """Refuse a supply pin that misses one of its own rails or lies on the other net's."""
    if height == nanometres(template.double_height):
        middle = nanometres(template.height)
        rails = [("VSS", 0, "outer rail"), ("VDD", middle, "middle rail"),
                 ("VSS", height, "outer rail")]
    else:
        rails = [("VSS", 0, "rail"), ("VDD", height, "rail")]

    for net in SUPPLIES:
        if net not in shapes:
            raise LefError(cell, f"has no {net} port, which every row cell needs")

    # a rail belongs to a net once the net's shapes cover it across the whole cell
    half = nanometres(template.rail_width) // 2
    covered = {}
    for net in SUPPLIES:
        pin = kdb.Region()
        for shape in shapes[net]:
            pin.insert(outline_of(shape))
        for _, y, _ in rails:
            strip = kdb.Region(kdb.Box(0, y - half, width, y + half))
            covered[net, y] = (strip - pin).is_empty()

    def where(y, kind):
        return f"{kind} at y = {number(y)}"

    for owner, y, kind in rails:
        for net in SUPPLIES:
            if net == owner or not covered[net, y]:
                continue
            missing = [rail for rail in rails if rail[0] == net and not covered[net, rail[1]]]
            if missing:
                tail = f"not on the {where(*missing[0][1:])}"
            else:
                tail = f"which belongs to {owner}"
            raise LefError(cell, f"{net} lies on the {where(y, kind)}, {tail}")
    for owner, y, kind in rails:
        if not covered[owner, y]:
            raise LefError(cell, f"{owner} does not lie on the {where(y, kind)}, since no Metal1 "
                                 f"of it spans the {number(width)} um cell width from "
                                 f"y = {number(y - half)} to {number(y + half)}")


def statements(piece):
    """A merged piece as RECT boxes, or POLYGON where an edge is slanted."""
    found = []
    for part in piece.decompose_trapezoids(kdb.Polygon.TD_simple):
        if part.is_box():
            box = part.bbox()
            found.append(("RECT", (box.bottom, box.left, box.top, box.right)))
        else:
            found.append(("POLYGON", tuple((point.y, point.x) for point in part.each_point())))
    return found


def shape_line(shape):
    kind, values = shape
    if kind == "RECT":
        bottom, left, top, right = values
        points = [(left, bottom), (right, top)]
    else:
        points = [(x, y) for y, x in values]
    coordinates = " ".join(f"{number(x)} {number(y)}" for x, y in points)
    return f"{kind} {coordinates} ;"


def macro(cell, gds_path, cdl_path, template):
    """The cell's LEF file as text."""
    ports = read_ports(cdl_path, cell)
    width, height, pieces, labels = read_layout(gds_path, cell)
    site = site_of(cell, height, template)
    site_width = nanometres(template.site_width)
    if width <= 0 or width % site_width:
        raise LefError(cell, f"width {number(width)} um is not a whole number of "
                             f"{template.site_width} um sites")
    shapes, obstructions = assign(cell, ports, pieces, labels)
    check_rails(cell, shapes, width, height, template)
    vias, upper = upper_layers(gds_path, cell)
    areas = antenna(cell, gds_path, cdl_path, ports, labels)

    lines = [
        f"# {cell}: generated by swale.lef from {Path(gds_path).as_posix()} "
        f"and {Path(cdl_path).as_posix()}",
        "# do not edit by hand, rebuild it with python -m swale.lef",
        *HEADER,
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for name, direction in ports:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;"]
        if name in SUPPLIES:
            lines += [f"    USE {SUPPLIES[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
            diffusion, gate = areas[name]
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {area_number(diffusion)} ;")
            if gate:
                lines.append(f"    ANTENNAGATEAREA {area_number(gate)} ;")
        lines += ["    PORT", f"      LAYER {METAL1} ;"]
        lines += [f"        {shape_line(shape)}" for shape in shapes[name]]
        lines += ["    END", f"  END {name}"]
    if obstructions or upper or vias:
        lines.append("  OBS")
        for layer, found in ((METAL1, obstructions), (VIA1, vias), (METAL2, upper)):
            if found:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {shape_line(shape)}" for shape in found]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def sites(template):
    """The LEF file of the single and double row sites as text."""
    lines = [f"# generated by swale.lef from {Path(template.path).as_posix()}",
             "# do not edit by hand, rebuild it with python -m swale.lef", *HEADER]
    width = number(nanometres(template.site_width))
    for name, height in ((template.site, template.height),
                         (template.double_site, template.double_height)):
        lines += ["", f"SITE {name}", "  CLASS CORE ;", "  SYMMETRY Y ;",
                  f"  SIZE {width} BY {number(nanometres(height))} ;", f"END {name}"]
    lines += ["", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(path, text):
    """Write beside the target and rename, to avoid leaving half a LEF."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def build(cell, gds_dir, cdl_dir, template, out):
    """Write out/CELL.lef; on a failure remove any older one and raise LefError."""
    target = Path(out) / f"{cell}.lef"
    try:
        text = macro(cell, Path(gds_dir) / f"{cell}.gds", Path(cdl_dir) / f"{cell}.cdl", template)
        write(target, text)
    except Exception:
        target.unlink(missing_ok=True)
        raise
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.lef")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--cdl-dir", default="cells")
    parser.add_argument("--template", default="template/swale_hv.toml")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        template = tpl.load(args.template)
    except tpl.TemplateError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        write(out / SITES_FILE, sites(template))
    except OSError as err:
        print(f"error: cannot write {out / SITES_FILE}: {err.strerror}", file=sys.stderr)
        return 1

    failed = 0
    for cell in args.cells:
        try:
            target = build(cell, args.gds_dir, args.cdl_dir, template, out)
        except LefError as err:
            print(f"error: {err}", file=sys.stderr)
            failed += 1
        except OSError as err:
            print(f"error: {cell}: cannot write its LEF: {err.strerror}", file=sys.stderr)
            failed += 1
        else:
            print(f"{cell}: {target}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
