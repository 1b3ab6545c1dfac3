from dataclasses import replace

import pytest

import checks
from checks import CheckError
from swale.char.liberty import LibertyError


def approx(expected, rel=1e-6, abs=1e-30):
    """pytest.approx without its 1e-12 absolute floor, which would pass any capacitance in
    farads."""
    return pytest.approx(expected, rel=rel, abs=abs)

CDL = """* hvinv_x1: Y = !A
.SUBCKT hvinv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos W=0.60u
+ L=0.45u
MP0 Y A VDD VDD sg13_hv_pmos W=0.78u L=0.40u
.ENDS
"""

EXTRACTED = """* extracted
.subckt hvinv_x1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.204p w=0.6u l=0.45u pre_layout=0
Cw0 A VDD 1.5e-16
Cw1 vss a 2.5e-16
Cw2 VDD Y 1e-16
.ends hvinv_x1
"""

CORNER = """.LIB mos_ss
  .param sg13g2_hv_nmos_toxo = 1.0400
.ENDL mos_ss
.LIB mos_tt
  .param sg13g2_hv_nmos_toxo   = 1.0000
  .param sg13g2_hv_nmos_dphiblw= 0.8712
  .include sg13g2_moshv_mod.lib
.ENDL mos_tt
"""

PARAMETERS = """.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
* a comment inside the card
+ toxo          =  '7.4256e-09*sg13g2_hv_nmos_toxo'       epsroxo       =  3.9
+ dlq           =  '5.2202e-08 -((1-pre_layout)*0.0 )'
"""

MODULE = """.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 rfmode=0 pre_layout=1
.include sg13g2_moshv_parm.lib
.ends
"""

OVERLAP = """.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ swgeo         =  1.0                         swjunasym     =  0.0
+ wvaro         =  0.0                         wvarl         =  0.0         wvarw = 0.0
+ wot           =  3e-08                       dwq           =  3e-08       epsroxo = 3.9
+ toxovo        =  '7.4256e-09*sg13g2_hv_nmos_toxo'          toxovdo       =  2e-09
+ lov           =  '6.3866e-08 -((1-pre_layout)*1e-08 )'     lovd          =  0.0
+ cfrw          =  'pre_layout * 1.2e-16/ng'                  cfrdw         =  0.0
"""

LIBRARY = """library (test) {
  operating_conditions (typ_3p30V_25C) { voltage : 3.3; temperature : 25; }
  cell (hvinv_x1) {
    leakage_power () { when : "!A&Y"; value : 0.24; }
    leakage_power () { when : "A&!Y"; value : 0.44; }
    pin (Y) {
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.08, 0.16");
          index_2 ("0.012, 0.025");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
"""


# spice numbers and cards

@pytest.mark.parametrize("text, value", [("0.60u", 6e-7), ("1.6587e-16", 1.6587e-16),
                                         ("3.3", 3.3), ("2MEG", 2e6), ("-.5f", -5e-16)])
def test_spice_number(text, value):
    assert checks.spice_number(text) == approx(value)


@pytest.mark.parametrize("text", ["", "0.6um", "u", "1.2.3", "7.4e-9*x"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(CheckError):
        checks.spice_number(text)


def test_cards_join_continuations():
    assert checks.cards("* title\nM1 a b\n+ c d\n\n+e\n") == ["M1 a b c d e"]
    with pytest.raises(CheckError):
        checks.cards("+ w=1u\nM1 a b c d n\n")


# cell netlists

def test_schematic_devices():
    cell = checks.read_subcircuit(CDL, "hvinv_x1")
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    nmos, pmos = cell.transistors
    assert (nmos.drain, nmos.gate, nmos.source, nmos.bulk) == ("Y", "A", "VSS", "VSS")
    assert nmos.width == approx(0.6e-6) and nmos.length == approx(0.45e-6)
    assert pmos.model == "sg13_hv_pmos" and pmos.length == approx(0.4e-6)


def test_extracted_capacitors_on_a_net():
    cell = checks.read_subcircuit(EXTRACTED, "hvinv_x1")
    assert len(cell.transistors) == 1
    assert sum(checks.touching(cell.capacitors, "A")) == approx(4e-16)


def test_card_parameters_and_wiring_between_nets():
    cell = checks.read_subcircuit(EXTRACTED, "HVINV_X1")
    assert dict(cell.transistors[0].parameters) == {
        "ad": "0.204p", "w": "0.6u", "l": "0.45u", "pre_layout": "0"}
    assert checks.between(cell.capacitors, "a", "VSS") == [2.5e-16]
    assert checks.between(cell.capacitors, "A", "Y") == []
    with pytest.raises(CheckError):
        checks.read_subcircuit(EXTRACTED, "hvinv_x2")


@pytest.mark.parametrize("text", [
    CDL.replace(" L=0.40u", ""),
    CDL.replace("W=0.78u", "W=0.78um"),
    CDL.replace("W=0.78u", "W=0.78u m=2"),
    CDL.replace("sg13_hv_pmos", "sg13_lv_pmos"),
    CDL.replace(".SUBCKT hvinv_x1", ".SUBCKT hvinv_x2"),
    CDL.replace("MP0", "RP0"),
    EXTRACTED.replace("1e-16", ""),
    EXTRACTED.replace("Cw2", "Rw2"),
    EXTRACTED.replace(".subckt hvinv_x1 A Y VDD VSS\n", ""),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(CheckError):
        checks.read_subcircuit(text, "hvinv_x1")


# kit model cards

def test_model_card_and_section():
    card = checks.model_card(PARAMETERS, "sg13g2_hv_nmos_psp")
    assert card["epsroxo"] == "3.9" and card["dlq"] == "5.2202e-08 -((1-pre_layout)*0.0 )"
    parameters = checks.section_parameters(CORNER, "mos_tt")
    assert parameters == {"sg13g2_hv_nmos_toxo": 1.0, "sg13g2_hv_nmos_dphiblw": 0.8712}
    assert checks.product(card["toxo"], parameters) == approx(7.4256e-9)
    assert checks.includes(CORNER, "/kit") == [checks.Path("/kit/sg13g2_moshv_mod.lib")]


def test_missing_card_or_section_fails():
    with pytest.raises(CheckError):
        checks.model_card(PARAMETERS, "sg13g2_hv_pmos_psp")
    with pytest.raises(CheckError):
        checks.section_parameters(CORNER, "mos_ff")
    with pytest.raises(CheckError):
        checks.section_parameters(CORNER.replace("= 1.0000", "= 'gauss(1, 0.01, 3)'"), "mos_tt")


@pytest.mark.parametrize("expression", ["7.4256e-09*sg13g2_hv_pmos_toxo", "7.4256e-09/2", ""])
def test_garbled_expression_fails(expression):
    with pytest.raises(CheckError):
        checks.product(expression, {"sg13g2_hv_nmos_toxo": 1.0})


def test_gate_capacitance_from_a_kit_folder(tmp_path):
    (tmp_path / "cornerMOShv.lib").write_text(CORNER)
    (tmp_path / "sg13g2_moshv_mod.lib").write_text(".include sg13g2_moshv_parm.lib\n")
    (tmp_path / "sg13g2_moshv_parm.lib").write_text(PARAMETERS)
    value = checks.gate_capacitance("sg13_hv_nmos", folder=tmp_path)
    assert value == approx(8.8541878128e-12 * 3.9 / 7.4256e-9)
    with pytest.raises(CheckError):
        checks.gate_capacitance("sg13_hv_pmos", folder=tmp_path)
    (tmp_path / "sg13g2_moshv_parm.lib").unlink()
    with pytest.raises(FileNotFoundError):
        checks.gate_capacitance("sg13_hv_nmos", folder=tmp_path)


@pytest.mark.parametrize("expression, value", [
    ("6.3866e-08 -((1-pre_layout)*1e-08 )", 5.3866e-8), ("pre_layout * 1.2e-16/ng", 0.0),
    ("-2.5", -2.5), ("0.6u", 6e-7), ("+(w)/2", 3e-7)])
def test_expression(expression, value):
    parameters = {"pre_layout": 0.0, "ng": 1.0, "w": 6e-7}
    assert checks.evaluate(expression, parameters) == approx(value)


@pytest.mark.parametrize("expression", [
    "", "1e-8 -", "(1-pre_layout", "rfmode*2", "2**3", "ng>0 ? 1 : 0", "abs(w)", "'1'",
    "1/(1-pre_layout*1)", "1.2u*w"])
def test_garbled_model_expression_fails(expression):
    with pytest.raises(CheckError):
        checks.evaluate(expression, {"pre_layout": 1.0, "ng": 1.0, "w": 6e-7})


def test_subcircuit_defaults():
    assert checks.subcircuit_defaults(MODULE, "sg13_hv_nmos")["pre_layout"] == "1"
    with pytest.raises(CheckError):
        checks.subcircuit_defaults(MODULE, "sg13_hv_pmos")


def _kit(tmp_path, card):
    (tmp_path / "cornerMOShv.lib").write_text(CORNER)
    (tmp_path / "sg13g2_moshv_mod.lib").write_text(MODULE)
    (tmp_path / "sg13g2_moshv_parm.lib").write_text(card)
    return tmp_path


def test_overlap_capacitance_from_a_kit_folder(tmp_path):
    folder = _kit(tmp_path, OVERLAP)
    device = checks.Transistor("X0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", 0.6e-6, 0.45e-6)
    width = 0.6e-6 + 3e-8 - 2 * 3e-8
    oxide = 8.8541878128e-12 * 3.9 / 7.4256e-9
    post = checks.overlap_capacitance(replace(device, parameters=(("pre_layout", "0"),)),
                                      folder=folder)
    assert post == approx(oxide * width * 5.3866e-8)
    pre = checks.overlap_capacitance(device, folder=folder)
    assert pre == approx(oxide * width * 6.3866e-8 + 1.2e-16 * 0.63)


@pytest.mark.parametrize("card, instance", [
    (OVERLAP.replace("lov           =", "lv ="), {}),
    (OVERLAP.replace("swgeo         =  1.0", "swgeo = 2.0"), {}),
    (OVERLAP.replace("*sg13g2_hv_nmos_toxo", "*sg13g2_hv_nmos_toxovo"), {}),
    (OVERLAP.replace("sg13g2_hv_nmos_psp", "sg13g2_hv_nmos_psp_rf"), {}),
    (OVERLAP, {"ng": "2"}),
    (OVERLAP, {"pre_layout": "zero"}),
])
def test_garbled_overlap_fails(tmp_path, card, instance):
    device = checks.Transistor("X0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", 0.6e-6, 0.45e-6,
                               tuple(instance.items()))
    with pytest.raises(CheckError):
        checks.overlap_capacitance(device, folder=_kit(tmp_path, card))


# liberty

def _write(tmp_path, text):
    path = tmp_path / "test.lib"
    path.write_text(text)
    return path


def test_liberty_figures(tmp_path):
    cell = checks.liberty_cell(_write(tmp_path, LIBRARY))
    assert checks.leakage_states(cell) == {"!A&Y": 0.24, "A&!Y": 0.44}
    group = checks.internal_power(cell, "Y", "A")
    assert checks.table_entry(group.one("rise_power"), 1, 0, 0.16, 0.012) == 3.0


@pytest.mark.parametrize("text, error", [
    (LIBRARY.replace("voltage : 3.3", "voltage : 3"), CheckError),
    (LIBRARY.replace("typ_3p30V_25C", "slow_3p00V_125C"), LibertyError),
    (LIBRARY.replace("cell (hvinv_x1)", "cell (hvinv_x2)"), LibertyError),
    (LIBRARY.replace("value : 0.44", "value : 0.4.4"), CheckError),
    (LIBRARY.replace('"A&!Y"', '"!A&Y"'), CheckError),
    (LIBRARY.replace('when : "A&!Y"; ', ""), CheckError),
    (LIBRARY.replace('"1, 2", ', ""), CheckError),
    (LIBRARY.replace('"3, 4"', '"3, x"'), LibertyError),
    (LIBRARY.replace("0.08, 0.16", "0.16, 0.32"), CheckError),
    (LIBRARY.replace('related_pin : "A";', 'related_pin : "B";'), CheckError),
    (LIBRARY[:-4], LibertyError),
])
def test_garbled_liberty_fails(tmp_path, text, error):
    with pytest.raises(error):
        cell = checks.liberty_cell(_write(tmp_path, text))
        checks.leakage_states(cell)
        group = checks.internal_power(cell, "Y", "A")
        checks.table_entry(group.one("rise_power"), 1, 0, 0.16, 0.012)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        checks.liberty_cell(tmp_path / "absent.lib")


# ngspice output

def test_figures_read():
    text = ("Note: No compatibility mode selected!\n"
            "charge_rise         =   -9.03582e-14 from=  9.00000e-10 to=  1.09000e-08\n"
            "current_vsupply0 = -7.27743e-14\n")
    assert checks.read_figures(text, ["charge_rise", "current_vsupply0"]) == {
        "charge_rise": -9.03582e-14, "current_vsupply0": -7.27743e-14}


@pytest.mark.parametrize("text", [
    "charge_rise = 1e-14\n",
    "charge_rise = 1e-14\ncharge_fall = 1..2e-15\n",
    "charge_rise = 1e-14\ncharge_fall = 2e-15\nError: no such vector i(vdd)\n",
    "charge_rise = 1e-14\n measure charge_fall failed!\n",
    "Error opening osdi lib \"psp103.osdi\"\ncharge_rise = 1e-14\ncharge_fall = 2e-15\n",
])
def test_garbled_figures_fail(text):
    with pytest.raises(CheckError):
        checks.read_figures(text, ["charge_rise", "charge_fall"])


def test_finite_figures():
    assert checks.finite({"gate": 2.5e-15}) == {"gate": 2.5e-15}
    for value in (float("nan"), float("inf")):
        with pytest.raises(CheckError):
            checks.finite({"gate": 2.5e-15, "drain": value})


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not on PATH"):
        checks.run_ngspice("* empty\n.end\n", tmp_path / "run", ["power"])


def test_failing_ngspice_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'power = 1e-12'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake))
    with pytest.raises(CheckError, match="exited with 1"):
        checks.run_ngspice("* empty\n.end\n", tmp_path / "run", ["power"])


def test_agreement():
    assert checks.agrees(1.04, 1.0, 0.05) and checks.agrees(-1.04, -1.0, 0.05)
    assert not checks.agrees(1.06, 1.0, 0.05) and not checks.agrees(1.0, -1.0, 0.05)
