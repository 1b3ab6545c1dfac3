"""Sizing variants of the latch drawn, checked and extracted apart from the library: python -m
swale.dptpl.variant NAME ... [--out build/variants].

Each variant gets a folder of its own that signoff reads as a small library of one cell: the
schematic written from the device table, the generated layout and LEF, and a configuration that
takes the locked corners. The kit's DRC, LVS, LEF and extraction checks must pass there before
the extracted netlist is run in the bench, in the block's arrangement and balanced, at both
corners.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from swale import lef, template as tpl
from swale.cells import dptpl as layout
from swale.dptpl import bench, devices, study

ROOT = bench.ROOT
CHECKS = ("drc", "lvs", "lef", "pex")
CORNERS = study.CORNERS

CONFIG = """kind = "cells"
kit = "ihp-sg13g2"
{corners}
[library]
cells = ["{cell}"]
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.cdl"
lef = ["lef/{{cell}}.lef", "lef/swale_sites.lef"]
joined = ["VDD", "VSS"]

[[cell]]
name = "{cell}"
ports = "{ports}"
"""

_CORNER = re.compile(r"^\[\[corner\]\]\n(?:(?!\[).*\n?)*", re.MULTILINE)
_STATUS = re.compile(r"^(PASS|FAIL|OPEN|ERROR)\s+(\w+)\s", re.MULTILINE)


class VariantError(RuntimeError):
    pass


def corner_tables(limits=ROOT / "signoff/swale.limits.toml"):
    """The [[corner]] tables of the locked limits, as written there."""
    found = [block.strip() for block in _CORNER.findall(Path(limits).read_text())]
    if len(found) < 2:
        raise VariantError(f"{limits} holds {len(found)} [[corner]] tables, expected two")
    return "\n\n" + "\n\n".join(found) + "\n"


def prepare(name, sizing, folder, template):
    """Schematic, layout, LEF and configuration of one variant; returns the site count."""
    folder = Path(folder)
    for part in ("cells", "build/gds", "lef", "signoff"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    cell = devices.CELL
    (folder / f"cells/{cell}.cdl").write_text(devices.cdl(
        sizing, title=f"{cell}: sizing variant {name}, written by swale.dptpl.variant"))
    canvas = layout.hvdptpl_x1(template, sizing)
    canvas.write(folder / f"build/gds/{cell}.gds")
    if lef.main(["--gds-dir", str(folder / "build/gds"), "--cdl-dir", str(folder / "cells"),
                 "--template", str(template.path), "--out", str(folder / "lef"), cell]) != 0:
        raise VariantError(f"{name}: the LEF writer stopped")
    (folder / "lef/swale_sites.lef").write_text((ROOT / "lef/swale_sites.lef").read_text())
    (folder / "signoff/variant.toml").write_text(CONFIG.format(
        corners=corner_tables(), cell=cell, ports=" ".join(devices.PORTS)))
    return canvas.sites


def verdicts(text):
    """Each check's word from a signoff run's output; a check printed twice keeps any word
    other than PASS."""
    found = {}
    for word, check in _STATUS.findall(text):
        if found.get(check, "PASS") == "PASS":
            found[check] = word
    return found


def check(name, folder, runner=subprocess.run):
    """signoff's drawn checks and its extraction in the variant's folder; the extracted netlist."""
    folder = Path(folder)
    config = "signoff/variant.toml"
    result = runner(["signoff", "run", config, "--only", ",".join(CHECKS)], cwd=folder,
                    capture_output=True, text=True)
    found = verdicts(result.stdout)
    failed = [f"{check} {found.get(check, 'not reported')}" for check in CHECKS
              if found.get(check) != "PASS"]
    if failed:
        raise VariantError(f"{name}: signoff in {folder}: {', '.join(failed)}\n"
                           + result.stdout[-2000:])
    netlist = folder / f"build/extracted/{devices.CELL}.spice"
    netlist.unlink(missing_ok=True)
    result = runner(["signoff", "extract", config, devices.CELL], cwd=folder,
                    capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        raise VariantError(f"{name}: signoff extract failed in {folder}\n"
                           + (result.stdout + result.stderr)[-2000:])
    return netlist


def figure_lines(name, corner, arrangement, figures_):
    return [f"{name}\t{corner}\t{arrangement}\t{figures_.dq_min * 1e12:.2f}"
            f"\t{figures_.setup * 1e12:.2f}\t{figures_.hold * 1e12:.2f}"
            f"\t{figures_.capture_late}"]


def run(name, sizing, out, template, driver):
    folder = Path(out) / name
    sites = prepare(name, sizing, folder, template)
    netlist = check(name, folder)
    wiring = bench.extracted_wiring(netlist, ["A", "B", "dck", "dclkb"])
    lines = [f"# {name}: {sites} sites, nMOS and pMOS fingers "
             f"{' and '.join(str(k) for k in devices.finger_counts(sizing))}; wiring "
             + ", ".join(f"{net} {value * 1e15:.2f} fF" for net, value in wiring.items())]
    for corner in CORNERS:
        for balanced in (False, True):
            arrangement = "balanced" if balanced else "block"
            _, figures_ = study.latch(corner, folder / "bench" / corner / arrangement,
                                      netlists=[netlist, driver], balanced=balanced)
            lines += figure_lines(name, corner, arrangement, figures_)
    return lines


def main(argv=None):
    from swale.dptpl import search

    parser = argparse.ArgumentParser(prog="python -m swale.dptpl.variant")
    parser.add_argument("variants", nargs="+")
    parser.add_argument("--out", default="build/variants")
    parser.add_argument("--driver", default="build/extracted/hvinv_x1.spice")
    parser.add_argument("--template", default="template/swale_hv.toml")
    args = parser.parse_args(argv)
    table = {name: item.sizing() for name, item in search.VARIANTS.items()}
    unknown = [name for name in args.variants if name not in table]
    if unknown:
        print(f"error: no variant {', '.join(unknown)}", file=sys.stderr)
        return 1
    if not Path(args.driver).is_file():
        print(f"error: {args.driver} is missing; make extract writes it", file=sys.stderr)
        return 1
    lines = ["variant\tcorner\tarrangement\tdq_min_ps\tsetup_ps\thold_ps\tcapture_late"]
    try:
        template = tpl.load(args.template)
        for name in args.variants:
            lines += run(name, table[name], args.out, template, Path(args.driver).resolve())
    except (VariantError, bench.BenchError, tpl.TemplateError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    report = Path(args.out) / "variants.tsv"
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
