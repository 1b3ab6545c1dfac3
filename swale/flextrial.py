"""c4m-flexcell on the SWALE row: python -m swale.flextrial OUTDIR writes its inv_x1 GDS.

make flexcell-trial runs the kit's KLayout deck on the result.
"""

import sys
from pathlib import Path

from swale import template as tpl


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0] if argv else "build/flexcell")
    t = tpl.load("template/swale_hv.toml")

    from c4m import flexcell
    from c4m.pdk.ihpsg13g2 import cktfab, gds_layers, layoutfab, tech, textgds_layers
    from pdkmaster.design import library
    from pdkmaster.io.klayout import export2db

    prims = tech.primitives
    activ = prims["Activ"]
    canvas = flexcell.StdCellCanvas(
        tech=tech,
        nmos=prims["sg13g2_hv_nmos"], nmos_min_w=t.rules.gate_min_w,
        pmos=prims["sg13g2_hv_pmos"], pmos_min_w=t.rules.gate_min_w,
        cell_height=t.height, cell_horplacement_grid=t.site_width,
        m1_vssrail_width=t.rail_width, m1_vddrail_width=t.rail_width,
        well_edge_height=t.nwell_edge,
        inside=activ.oxide[0], inside_enclosure=activ.min_oxide_enclosure[0],
    )
    lib = library.RoutingGaugeLibrary(name="flextrial", tech=tech, routinggauge=canvas.routinggauge)
    factory = flexcell.StdCellFactory(lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)
    cell = factory.inv()
    out.mkdir(parents=True, exist_ok=True)
    layout = export2db(cell, gds_layers=gds_layers, textgds_layers=textgds_layers,
                       add_pin_label=True)
    layout.write(str(out / "inv_x1.gds"))
    print(f"{cell.name}: {cell.layout.boundary} -> {out / 'inv_x1.gds'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
