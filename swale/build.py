"""Build the GDS of every drawn cell: python -m swale.build OUTDIR."""

import argparse
import sys
from pathlib import Path

from swale import template as tpl
from swale.cells import DRAWN


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.build")
    parser.add_argument("outdir")
    parser.add_argument("--template", default="template/swale_hv.toml")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        t = tpl.load(args.template)
    except tpl.TemplateError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    out = Path(args.outdir)
    out.mkdir(parents=True, exist_ok=True)
    names = args.cells or sorted(DRAWN)
    for name in names:
        if name not in DRAWN:
            print(f"error: no layout source draws {name}", file=sys.stderr)
            return 1
        canvas = DRAWN[name](t)
        canvas.write(out / f"{name}.gds")
        print(f"{name}: {canvas.width:.2f} x {canvas.height:.2f} um -> {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
