"""Rule values of the kit, read through the PDKMaster technology of c4m-pdk-ihpsg13g2.

A few rules that the kit's KLayout deck checks are not held by the PDKMaster technology, or
are held there only as a stricter merged value. Those are named constants below, each with
the rule name and the section of the SG13G2 layout rules document that states it.
"""

from dataclasses import dataclass
from functools import lru_cache

# SG13G2 layout rules, 5.8 GatPoly: Gat.a4, least 3.3 V PFET channel length
GAT_A4_PMOS_HV_L = 0.40

# SG13G2 layout rules, 5.10 pSD: pSD.d1, least pSD space to N+Activ in NWell
# (PDKMaster holds one Activ to pSD spacing of 0.18 for both wells, which is pSD.d)
PSD_D1_SPACE_NACTIV_NWELL = 0.03


@dataclass(frozen=True)
class Rules:
    grid: float
    activ_width: float
    activ_space: float
    activ_area: float
    cont_width: float
    cont_space: float
    cont_activ_enclosure: float
    cont_poly_enclosure: float
    cont_metal1_enclosure: tuple
    cont_gate_space: float
    metal1_width: float
    metal1_space: float
    metal1_area: float
    poly_space: float
    poly_activ_space: float
    poly_endcap: float
    gate_nmos_hv_l: float
    gate_pmos_hv_l: float
    gate_min_w: float
    gate_hv_space: float
    nwell_enclosure_activ_tgo: float
    nwell_space_activ_tgo: float
    psd_enclosure_activ_nwell: float
    psd_enclosure_activ_substrate: float
    psd_space_activ_pwell: float
    psd_space_activ_nwell: float
    psd_enclosure_pmos_gate: float
    psd_space_nmos_gate: float
    psd_width: float
    psd_space: float
    psd_area: float
    tgo_enclosure_activ: float
    tgo_width: float
    nwell_width: float


def _enc(value):
    """Largest side of a PDKMaster Enclosure."""
    spec = value.spec
    return max(spec) if isinstance(spec, tuple) else spec


@lru_cache(maxsize=1)
def kit_rules() -> Rules:
    from c4m.pdk.ihpsg13g2 import tech

    prims = tech.primitives
    activ = prims["Activ"]
    cont = prims["Cont"]
    metal1 = prims["Metal1"]
    poly = prims["GatPoly"]
    gate = prims["hvmosgate"]
    pmos = prims["sg13g2_hv_pmos"]
    tgo = prims["ThickGateOx"]
    nwell = prims["NWell"]
    psd = prims["pSD"]

    def spacing(first, second):
        for prim in prims:
            if type(prim).__name__ != "Spacing":
                continue
            names1 = {p.name for p in prim.primitives1}
            names2 = {p.name for p in prim.primitives2}
            if first in names1 and second in names2:
                return prim.min_space
        raise RuntimeError(f"PDKMaster technology holds no {first} to {second} spacing")

    return Rules(
        grid=tech.grid,
        activ_width=activ.min_width,
        activ_space=activ.min_space,
        activ_area=activ.min_area,
        cont_width=cont.width,
        cont_space=cont.min_space,
        cont_activ_enclosure=_enc(cont.min_bottom_enclosure[0]),
        cont_poly_enclosure=_enc(cont.min_bottom_enclosure[1]),
        cont_metal1_enclosure=tuple(cont.min_top_enclosure[0].spec),
        cont_gate_space=gate.min_contactgate_space,
        metal1_width=metal1.min_width,
        metal1_space=metal1.min_space,
        metal1_area=metal1.min_area,
        poly_space=poly.min_space,
        poly_activ_space=spacing("Activ", "GatPoly"),
        poly_endcap=gate.min_polyactive_extension,
        gate_nmos_hv_l=gate.min_l,
        gate_pmos_hv_l=GAT_A4_PMOS_HV_L,
        gate_min_w=gate.min_w,
        gate_hv_space=gate.min_gate_space,
        nwell_enclosure_activ_tgo=_enc(activ.min_well_enclosure4oxide[tgo][0]),
        nwell_space_activ_tgo=_enc(activ.min_substrate_enclosure4oxide[tgo]),
        psd_enclosure_activ_nwell=_enc(activ.min_implant_enclosure[0]),
        psd_enclosure_activ_substrate=_enc(activ.min_implant_enclosure_same_type[0]),
        psd_space_activ_pwell=spacing("Activ", "pSD"),
        psd_space_activ_nwell=PSD_D1_SPACE_NACTIV_NWELL,
        psd_enclosure_pmos_gate=_enc(pmos.min_gateimplant_enclosure[0]),
        psd_space_nmos_gate=spacing("gate:mosfet:sg13g2_hv_nmos", "pSD"),
        psd_width=psd.min_width,
        psd_space=psd.min_space,
        psd_area=psd.min_area,
        tgo_enclosure_activ=_enc(activ.min_oxide_enclosure[0]),
        tgo_width=tgo.min_width,
        nwell_width=nwell.min_width,
    )
