"""Row template reader: template/swale_hv.toml against the kit's rule values."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from swale.cdl import CdlError, logical_lines, transistor
from swale.rules import Rules, kit_rules

KIT = "ihp-sg13g2"
EPS = 1e-6


class TemplateError(ValueError):
    """A template value that is missing, malformed or breaks a rule."""

    def __init__(self, key, message, rule=None):
        self.key = key
        self.rule = rule
        text = f"template key '{key}': {message}"
        if rule:
            text += f" (rule {rule})"
        super().__init__(text)


@dataclass(frozen=True)
class Band:
    bottom: float
    top: float

    @property
    def width(self):
        return round(self.top - self.bottom, 6)


@dataclass(frozen=True)
class Template:
    path: Path
    rules: Rules
    grid: float
    height: float
    double_height: float
    site_width: float
    site: str
    double_site: str
    rail_width: float
    track_x_offset: float
    track_x_pitch: float
    track_y_offset: float
    track_y_pitch: float
    track_y_count: int
    pin_width: float
    nmos: str
    pmos: str
    nmos_l: float
    pmos_l: float
    nmos_band: Band
    pmos_band: Band
    tap_height: float
    nwell_edge: float
    nwell_top: float
    nwell_side: float
    tgo_margin: float
    psd_ptap_top: float
    psd_pmos: Band
    psd_side: float
    double_nwell: Band
    double_psd_pmos: tuple
    double_psd_ptap: tuple
    noise: dict

    @property
    def ptap(self):
        return Band(-self.tap_height / 2, self.tap_height / 2)

    @property
    def ntap(self):
        return Band(self.height - self.tap_height / 2, self.height + self.tap_height / 2)

    @property
    def edge_clearance(self):
        """Least distance of devices from a side edge; only rails, tap rows, wells, implants
        and oxide come closer."""
        return self.rules.activ_space / 2

    def track_x(self, k):
        return round(self.track_x_offset + k * self.track_x_pitch, 6)

    def track_y(self, j):
        return round(self.track_y_offset + j * self.track_y_pitch, 6)

    def band_widths(self):
        return {"nmos": self.nmos_band.width, "pmos": self.pmos_band.width}


_SECTIONS = {
    "row": {"height": float, "double_height": float, "site_width": float,
            "site": str, "double_site": str},
    "rails": {"metal1_width": float},
    "tracks": {"x_offset": float, "x_pitch": float, "y_offset": float, "y_pitch": float,
               "y_count": int, "pin_width": float},
    "devices": {"nmos": str, "pmos": str, "nmos_l": float, "pmos_l": float},
    "bands": {"nmos": list, "pmos": list},
    "taps": {"height": float},
    "wells": {"nwell_edge": float, "nwell_top": float, "nwell_side": float,
              "thick_oxide_margin": float},
    "implants": {"psd_ptap_top": float, "psd_pmos": list, "psd_side": float},
    "double": {"nwell": list, "psd_pmos": list, "psd_ptap": list},
    "noise": {"corner": str, "input_transition_ps": float, "load_ff": float,
              "peak_idd_ma": float, "peak_didt_ma_per_ns": float},
}

# lengths that must lie on the kit's grid
_NOT_LENGTHS = {"tracks.y_count", "noise.input_transition_ps", "noise.load_ff",
                "noise.peak_idd_ma", "noise.peak_didt_ma_per_ns"}


def _get(data, section, key, kind):
    name = f"{section}.{key}"
    if section not in data or not isinstance(data[section], dict):
        raise TemplateError(section, "missing section")
    if key not in data[section]:
        raise TemplateError(name, "missing key")
    value = data[section][key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TemplateError(name, f"expected a number, found {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise TemplateError(name, f"expected an integer, found {value!r}")
        return value
    if not isinstance(value, kind):
        raise TemplateError(name, f"expected {kind.__name__}, found {value!r}")
    return value


def _numbers(name, value, count):
    flat = []
    stack = [value]
    while stack:
        item = stack.pop(0)
        if isinstance(item, list):
            stack[0:0] = item
        elif isinstance(item, (int, float)) and not isinstance(item, bool):
            flat.append(float(item))
        else:
            raise TemplateError(name, f"expected numbers, found {item!r}")
    if len(flat) != count:
        raise TemplateError(name, f"expected {count} numbers, found {len(flat)}")
    return flat


def _on_grid(name, value, grid):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise TemplateError(name, f"{value} is off the {grid} um grid")


def _band(name, value):
    bottom, top = _numbers(name, value, 2)
    if top <= bottom:
        raise TemplateError(name, f"top {top} is not above bottom {bottom}")
    return Band(bottom, top)


def _bands(name, value, count):
    if (not isinstance(value, list) or len(value) != count
            or not all(isinstance(item, list) for item in value)):
        raise TemplateError(name, f"expected {count} [bottom, top] pairs, found {value!r}")
    return [_band(name, item) for item in value]


def _space(first, second):
    """Space between two bands; negative where they overlap."""
    return round(max(first.bottom - second.top, second.bottom - first.top), 6)


def _enclosure(outer, inner):
    return round(min(inner.bottom - outer.bottom, outer.top - inner.top), 6)


def _at_least(name, value, least, rule, what):
    if value < least - EPS:
        raise TemplateError(
            name, f"{what} is {value:.3f}, less than {least:.3f}", rule)


def load(path, rules=None):
    """Read and check the template; raise TemplateError naming the key and rule."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise TemplateError("<file>", f"cannot read {path}: {err.strerror}") from err
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise TemplateError("<file>", f"{path} is not valid TOML: {err}") from err

    if "kit" not in data:
        raise TemplateError("kit", "missing key")
    if data["kit"] != KIT:
        raise TemplateError("kit", f"names kit {data['kit']!r}; this reader serves {KIT!r} only")
    if "grid" not in data:
        raise TemplateError("grid", "missing key")

    rules = rules or kit_rules()
    grid = data["grid"]
    if not isinstance(grid, (int, float)) or abs(grid - rules.grid) > EPS:
        raise TemplateError("grid", f"{grid!r} differs from the kit's grid {rules.grid}")

    values = {}
    for section, keys in _SECTIONS.items():
        for key, kind in keys.items():
            values[f"{section}.{key}"] = _get(data, section, key, kind)
    for section, keys in data.items():
        if isinstance(keys, dict):
            for key in keys:
                if section not in _SECTIONS or key not in _SECTIONS[section]:
                    raise TemplateError(f"{section}.{key}", "unknown key")

    for name, value in values.items():
        if name in _NOT_LENGTHS:
            continue
        if isinstance(value, float):
            _on_grid(name, value, grid)
        elif isinstance(value, list):
            size = {"double.psd_pmos": 4}.get(name, 2)
            for number in _numbers(name, value, size):
                _on_grid(name, number, grid)

    template = Template(
        path=path,
        rules=rules,
        grid=grid,
        height=values["row.height"],
        double_height=values["row.double_height"],
        site_width=values["row.site_width"],
        site=values["row.site"],
        double_site=values["row.double_site"],
        rail_width=values["rails.metal1_width"],
        track_x_offset=values["tracks.x_offset"],
        track_x_pitch=values["tracks.x_pitch"],
        track_y_offset=values["tracks.y_offset"],
        track_y_pitch=values["tracks.y_pitch"],
        track_y_count=values["tracks.y_count"],
        pin_width=values["tracks.pin_width"],
        nmos=values["devices.nmos"],
        pmos=values["devices.pmos"],
        nmos_l=values["devices.nmos_l"],
        pmos_l=values["devices.pmos_l"],
        nmos_band=_band("bands.nmos", values["bands.nmos"]),
        pmos_band=_band("bands.pmos", values["bands.pmos"]),
        tap_height=values["taps.height"],
        nwell_edge=values["wells.nwell_edge"],
        nwell_top=values["wells.nwell_top"],
        nwell_side=values["wells.nwell_side"],
        tgo_margin=values["wells.thick_oxide_margin"],
        psd_ptap_top=values["implants.psd_ptap_top"],
        psd_pmos=_band("implants.psd_pmos", values["implants.psd_pmos"]),
        psd_side=values["implants.psd_side"],
        double_nwell=_band("double.nwell", values["double.nwell"]),
        double_psd_pmos=tuple(edge for band in _bands("double.psd_pmos",
                                                      values["double.psd_pmos"], 2)
                              for edge in (band.bottom, band.top)),
        double_psd_ptap=tuple(_numbers("double.psd_ptap", values["double.psd_ptap"], 2)),
        noise={k.split(".", 1)[1]: v for k, v in values.items() if k.startswith("noise.")},
    )
    _check(template)
    return template


def _check(t):
    r = t.rules

    if t.nmos != "sg13_hv_nmos":
        raise TemplateError("devices.nmos", f"{t.nmos!r} is not the kit's 3.3 V nMOS sg13_hv_nmos")
    if t.pmos != "sg13_hv_pmos":
        raise TemplateError("devices.pmos", f"{t.pmos!r} is not the kit's 3.3 V pMOS sg13_hv_pmos")
    _at_least("devices.nmos_l", t.nmos_l, r.gate_nmos_hv_l, "Gat.a3", "nMOS channel length")
    _at_least("devices.pmos_l", t.pmos_l, r.gate_pmos_hv_l, "Gat.a4", "pMOS channel length")

    # row and tracks
    if abs(t.double_height - 2 * t.height) > EPS:
        raise TemplateError("row.double_height", f"{t.double_height} is not twice {t.height}")
    if abs(t.track_x_pitch - t.site_width) > EPS:
        raise TemplateError("tracks.x_pitch", "vertical track pitch differs from the site width")
    if abs(t.track_x_offset - t.site_width / 2) > EPS:
        raise TemplateError("tracks.x_offset", "vertical tracks are not centred in the sites")
    last = t.track_y_offset + (t.track_y_count - 1) * t.track_y_pitch
    if t.track_y_offset <= 0 or last >= t.height:
        raise TemplateError("tracks.y_count", f"last horizontal track {last:.3f} is outside the row")

    # pins stay on one die-wide track grid only if the tracks repeat across R0 and MX rows
    if abs(t.track_y_count * t.track_y_pitch - t.height) > EPS:
        raise TemplateError("tracks.y_pitch", f"{t.track_y_count} tracks of {t.track_y_pitch} um "
                            f"do not fill the {t.height} um row, so rows above it fall off the "
                            "track grid")
    if abs(t.track_y_offset - t.track_y_pitch / 2) > EPS:
        raise TemplateError("tracks.y_offset", "horizontal tracks are not centred between the "
                            "rails, so a row flipped about X falls off the track grid")
    _at_least("tracks.pin_width", t.pin_width, r.metal1_width, "M1.a", "pin width")

    # rails
    _at_least("rails.metal1_width", t.rail_width, r.metal1_width, "M1.a", "rail width")

    # taps
    _at_least("taps.height", t.tap_height, r.cont_width + 2 * r.cont_activ_enclosure, "Cnt.c",
              "tap height")
    _at_least("row.site_width", t.site_width, r.cont_width + r.cont_space, "Cnt.b",
              "pitch of the tap contacts")
    _at_least("row.site_width", t.site_width * t.tap_height, r.activ_area, "Act.d",
              "tap area of a one-site cell")

    # nMOS band above the ptap row
    ptap, ntap, nmos, pmos = t.ptap, t.ntap, t.nmos_band, t.pmos_band
    _at_least("implants.psd_ptap_top", t.psd_ptap_top - ptap.top, r.psd_enclosure_activ_substrate,
              "pSD.c1", "pSD enclosure of the ptap")
    _at_least("bands.nmos", nmos.bottom - t.psd_ptap_top, r.psd_space_nmos_gate, "pSD.j1",
              "space from ptap pSD to nMOS gate")
    _at_least("bands.nmos", nmos.width, r.gate_min_w, "hv gate width", "nMOS band width")

    # NWell edge between the bands
    _at_least("wells.nwell_edge", t.nwell_edge - nmos.top, r.nwell_space_activ_tgo, "NW.d1",
              "space from nMOS active to the NWell edge")
    _at_least("bands.pmos", pmos.bottom - t.nwell_edge, r.nwell_enclosure_activ_tgo, "NW.c1",
              "NWell enclosure of pMOS active")
    _at_least("bands.pmos", pmos.width, r.gate_min_w, "hv gate width", "pMOS band width")

    # pSD over the pMOS band
    _at_least("implants.psd_pmos", pmos.bottom - t.psd_pmos.bottom, r.psd_enclosure_pmos_gate,
              "pSD.i1", "pSD enclosure of the pMOS gate below")
    _at_least("implants.psd_pmos", t.psd_pmos.bottom - nmos.top, r.psd_space_nmos_gate,
              "pSD.j1", "space from pMOS pSD to nMOS gate")
    _at_least("implants.psd_pmos", t.psd_pmos.top - pmos.top, r.psd_enclosure_pmos_gate,
              "pSD.i1", "pSD enclosure of the pMOS gate above")
    _at_least("implants.psd_pmos", ntap.bottom - t.psd_pmos.top, r.psd_space_activ_nwell,
              "pSD.d1", "space from pMOS pSD to the ntap")
    _at_least("implants.psd_side", t.psd_side + t.edge_clearance, r.psd_enclosure_activ_nwell,
              "pSD.c", "pSD enclosure of active at a side edge")

    # NWell around the ntap row
    _at_least("wells.nwell_top", t.nwell_top - ntap.top, r.nwell_enclosure_activ_tgo, "NW.e1",
              "NWell enclosure of the ntap")
    _at_least("wells.nwell_side", t.nwell_side, r.nwell_enclosure_activ_tgo, "NW.e1",
              "NWell enclosure of the ntap at a side edge")
    _at_least("wells.thick_oxide_margin", t.tgo_margin - t.tap_height / 2,
              r.tgo_enclosure_activ, "TGO.a", "ThickGateOx enclosure of the tap rows")

    # double-height row, its upper half the single row flipped about the middle rail
    h2 = t.double_height

    def flipped(band):
        return Band(round(h2 - band.top, 6), round(h2 - band.bottom, 6))

    nwell = t.double_nwell
    outside = [("ptap row of the outer rail at y = 0", ptap),
               (f"ptap row of the outer rail at y = {h2}", flipped(ptap)),
               ("lower nMOS band", nmos),
               ("upper nMOS band", flipped(nmos))]
    for what, band in outside:
        _at_least("double.nwell", _space(nwell, band), r.nwell_space_activ_tgo, "NW.d1",
                  f"space from the {what} to the NWell")
    _at_least("double.nwell", _enclosure(nwell, ntap), r.nwell_enclosure_activ_tgo, "NW.e1",
              "NWell enclosure of the ntap row of the middle rail")
    for what, band in (("lower", pmos), ("upper", flipped(pmos))):
        _at_least("double.nwell", _enclosure(nwell, band), r.nwell_enclosure_activ_tgo, "NW.c1",
                  f"NWell enclosure of the {what} pMOS band")

    edges = t.double_psd_pmos
    for what, region in (("lower", Band(*edges[:2])), ("upper", Band(*edges[2:]))):
        _at_least("double.psd_pmos", _space(region, ntap), r.psd_space_activ_nwell, "pSD.d1",
                  f"space from the {what} pMOS pSD to the ntap row of the middle rail")

    # whatever the rules above leave free must repeat the single row and its mirror
    expect = Band(t.nwell_edge, h2 - t.nwell_edge)
    if abs(t.double_nwell.bottom - expect.bottom) > EPS or abs(t.double_nwell.top - expect.top) > EPS:
        raise TemplateError("double.nwell", f"expected [{expect.bottom}, {expect.top}], the single "
                            "row's NWell edge and its mirror about the middle rail")
    lower = (t.psd_pmos.bottom, t.psd_pmos.top)
    upper = (round(h2 - t.psd_pmos.top, 6), round(h2 - t.psd_pmos.bottom, 6))
    want = lower + upper
    if any(abs(a - b) > EPS for a, b in zip(t.double_psd_pmos, want)):
        raise TemplateError("double.psd_pmos", f"expected {[list(lower), list(upper)]}, the single "
                            "row's pSD band and its mirror")
    want = (t.psd_ptap_top, round(h2 - t.psd_ptap_top, 6))
    if any(abs(a - b) > EPS for a, b in zip(t.double_psd_ptap, want)):
        raise TemplateError("double.psd_ptap", f"expected {list(want)}, the single row's ptap pSD "
                            "edge and its mirror")

    for key in ("input_transition_ps", "load_ff", "peak_idd_ma", "peak_didt_ma_per_ns"):
        if t.noise[key] <= 0:
            raise TemplateError(f"noise.{key}", "must be positive")


def check_schematic(cdl_path, template):
    """Every transistor finger of a CDL fits its band and meets the least length.

    Returns a list of (cell, device, model, finger width); raises ValueError on a misfit.
    """
    cdl_path = Path(cdl_path)
    text = cdl_path.read_text()
    lines = logical_lines(text)

    found = []
    cell = None
    for number, line in enumerate(lines, 1):
        where = f"{cdl_path}:{number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        head = stripped.split()[0].lower()
        if head == ".subckt":
            cell = stripped.split()[1]
            continue
        if head == ".ends":
            cell = None
            continue
        if head[0] != "m":
            continue
        try:
            device = transistor(stripped)
        except CdlError as err:
            raise ValueError(f"{where}: transistor line not understood: it {err}") from None
        name, model, params = device.name, device.model, device.values
        if "w" not in params or "l" not in params:
            raise ValueError(f"{where}: {name} lacks W or L")
        if "m" in params:
            raise ValueError(f"{where}: {name} has m=, repeat the instance instead")
        width = params["w"] * 1e6
        length = params["l"] * 1e6
        fingers = int(params["ng"]) if "ng" in params else 1
        finger = width / fingers
        if model == template.nmos:
            band, least, rule = template.nmos_band, template.nmos_l, "Gat.a3"
        elif model == template.pmos:
            band, least, rule = template.pmos_band, template.rules.gate_pmos_hv_l, "Gat.a4"
        else:
            raise ValueError(f"{where}: {name} uses {model}, not {template.nmos} or {template.pmos}")
        if length < least - EPS:
            raise ValueError(f"{where}: {name} L = {length:.3f} um is under {least} um ({rule})")
        if finger > band.width + EPS:
            raise ValueError(
                f"{where}: {name} finger width {finger:.3f} um does not fit the "
                f"{band.width:.3f} um {'nMOS' if model == template.nmos else 'pMOS'} band; "
                f"draw it as {math.ceil(finger * fingers / band.width - EPS)} fingers or more")
        found.append((cell, name, model, finger))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.template")
    parser.add_argument("template", nargs="?", default="template/swale_hv.toml")
    parser.add_argument("--schematic", nargs="*", default=[],
                        help="CDL files whose transistor fingers must fit the bands")
    args = parser.parse_args(argv)
    try:
        t = load(args.template)
        print(f"template {t.path}: row {t.height} um, site {t.site_width} um")
        print(f"nMOS band {t.nmos_band.bottom:.2f} to {t.nmos_band.top:.2f} um, "
              f"width left {t.nmos_band.width:.2f} um")
        print(f"pMOS band {t.pmos_band.bottom:.2f} to {t.pmos_band.top:.2f} um, "
              f"width left {t.pmos_band.width:.2f} um")
        print(f"Wn + Wp per column {t.nmos_band.width + t.pmos_band.width:.2f} um")
        for cdl in args.schematic:
            devices = check_schematic(cdl, t)
            print(f"{cdl}: {len(devices)} transistor fingers fit their bands")
    except (TemplateError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
