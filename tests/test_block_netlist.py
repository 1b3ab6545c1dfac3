import copy
import json
import subprocess
from pathlib import Path

import pytest

from swale.block import netlist as netlists
from swale.block import synth
from swale.block.netlist import NetlistError
from swale.block.synth import SynthError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
MODELS = [ROOT / "verilog" / f"{cell}.v" for cell in synth.CELLS]
PAIR = json.loads((CASES / "pair.json").read_text())

FIRST_LATCH = "$techmap1$auto$ff.cc:337:slice$10"
FIRST_INVERTER = FIRST_LATCH + ".dbinv"
GATE = "$abc$20$auto$blifparse.cc:397:parse_blif$21"
SECOND_LATCH = "$techmap2$auto$ff.cc:337:slice$11"


def edited(tmp_path, change=None):
    design = copy.deepcopy(PAIR)
    if change:
        change(design["modules"]["pair"])
    path = tmp_path / "pair.json"
    path.write_text(json.dumps(design))
    return path


def read(tmp_path, change=None):
    return netlists.read_json(edited(tmp_path, change), "pair")


def connect(cell, pin, bits):
    def change(module):
        module["cells"][cell]["connections"][pin] = bits
    return change


def synthesised(tmp_path, name):
    path = synth.run_yosys([CASES / f"{name}.v"], name, MODELS, tmp_path / "yosys")
    return netlists.read_json(path, name)


# reading and writing

def test_pair_is_written_as_plain_verilog(tmp_path):
    design = read(tmp_path)
    synth.check_cells(design)
    synth.name_db_inverters(design)
    netlists.write_verilog(design, tmp_path / "pair.v", "pair")
    assert (tmp_path / "pair.v").read_text() == (CASES / "pair.v").read_text()


def test_written_verilog_links_in_yosys(tmp_path):
    design = read(tmp_path)
    synth.name_db_inverters(design)
    netlists.write_verilog(design, tmp_path / "pair.v", "pair")
    models = " ".join(str(path) for path in MODELS)
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog -lib {models}; "
                             f"read_verilog {tmp_path / 'pair.v'}; hierarchy -check -top pair"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


def test_cell_counts(tmp_path):
    assert read(tmp_path).cell_counts() == {"hvaoi21_x1": 1, "hvdptpl_x1": 2, "hvinv_x1": 2}


@pytest.mark.parametrize("text, name", [
    ("mid.net", "mid_net"),
    ("a.b[3]", "a_b_3"),
    ("\\x$y", "x_y"),
    ("9lives", "n_9lives"),
    ("__a__b__", "a_b"),
    ("$", "n_"),
])
def test_identifier(text, name):
    assert netlists.identifier(text) == name


def test_net_named_like_a_port_takes_a_suffix(tmp_path):
    def rename(module):
        del module["netnames"]["mid.net"]
        module["netnames"]["e."] = {"hide_name": 0, "bits": [8], "attributes": {}}
    design = read(tmp_path, rename)
    assert design.net_name(8) == "e_2"


def test_latch_takes_its_output_name(tmp_path):
    design = read(tmp_path)
    latches = sorted(i.name for i in design.instances if i.cell == "hvdptpl_x1")
    assert latches == ["r_q_0", "r_q_1"]


def test_net_named_like_an_unnamed_net_is_refused(tmp_path):
    # the RTL's n7 and the default name of the unnamed net 7 meet in the written netlist
    def rename(module):
        del module["netnames"]["mid.net"]
        module["netnames"]["n7"] = {"hide_name": 0, "bits": [8], "attributes": {}}
    design = read(tmp_path, rename)
    with pytest.raises(NetlistError, match="names used twice: n7"):
        netlists.write_verilog(design, tmp_path / "pair.v", "pair")


def test_instance_named_like_a_net_is_refused(tmp_path):
    design = read(tmp_path)
    design.instances[2].name = "mid_net"
    with pytest.raises(NetlistError, match="names used twice: mid_net"):
        netlists.write_verilog(design, tmp_path / "pair.v", "pair")


# refused inputs

@pytest.mark.parametrize("change, named", [
    (lambda m: m["ports"]["q"].update(bits=[5, "0"]), "port q"),
    (connect(GATE, "A2", ["1"]), "hvaoi21_x1 " + GATE + " pin A2"),
    (connect(SECOND_LATCH, "D", ["x"]), "pin D"),
])
def test_constant_bit_is_refused(tmp_path, change, named):
    with pytest.raises(NetlistError, match="constant drivers") as caught:
        read(tmp_path, change)
    assert named in str(caught.value)


def test_inout_port_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="port e is inout"):
        read(tmp_path, lambda m: m["ports"]["e"].update(direction="inout"))


def test_bus_on_one_pin_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="pin A2 has 2 bits"):
        read(tmp_path, connect(GATE, "A2", [4, 3]))


def test_missing_json_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        netlists.read_json(tmp_path / "none.json", "pair")


def test_cut_json_is_refused(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text((CASES / "pair.json").read_text()[:700])
    with pytest.raises(NetlistError, match="is not JSON"):
        netlists.read_json(path, "pair")


def test_json_without_the_top_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="holds no module shift2"):
        netlists.read_json(edited(tmp_path), "shift2")


GARBLED = [
    pytest.param(lambda m: m["cells"][GATE].pop("connections"), id="cell without connections"),
    pytest.param(lambda m: m["cells"][GATE].pop("port_directions"),
                 id="cell without port_directions"),
    pytest.param(lambda m: m["ports"]["d"].pop("bits"), id="port without bits"),
]


def _read_and_check(tmp_path, change):
    design = read(tmp_path, change)
    synth.check_cells(design)
    synth.db_inverters(design)


@pytest.mark.parametrize("change", GARBLED)
def test_garbled_entry_never_passes(tmp_path, change):
    with pytest.raises((NetlistError, SynthError, KeyError)):
        _read_and_check(tmp_path, change)


@pytest.mark.parametrize("change", GARBLED)
def test_garbled_entry_is_named(tmp_path, change):
    with pytest.raises((NetlistError, SynthError)):
        _read_and_check(tmp_path, change)


@pytest.mark.parametrize("bits", [[6], [3]], ids=["output and output", "input and output"])
def test_two_ports_on_one_net_are_refused(tmp_path, bits):
    design = read(tmp_path, lambda m: m["ports"].update(r={"direction": "output", "bits": bits}))
    with pytest.raises(NetlistError, match="ports on one net"):
        netlists.write_verilog(design, tmp_path / "pair.v", "pair")


# check_cells

def test_pair_passes_check_cells(tmp_path):
    synth.check_cells(read(tmp_path))


def test_unmapped_cell_is_refused(tmp_path):
    design = read(tmp_path, lambda m: m["cells"][GATE].update(type="$_AOI3_"))
    with pytest.raises(SynthError, match=r"unmapped cells left by synthesis: \$_AOI3_"):
        synth.check_cells(design)


def test_latch_without_db_is_refused(tmp_path):
    design = read(tmp_path, lambda m: m["cells"][SECOND_LATCH]["connections"].pop("DB"))
    with pytest.raises(SynthError, match=r"hvdptpl_x1 r_q_1 has no net on \['DB'\]"):
        synth.check_cells(design)


def test_undriven_net_is_refused(tmp_path):
    design = read(tmp_path, lambda m: m["cells"].pop(GATE))
    with pytest.raises(SynthError, match="undriven nets: mid_net"):
        synth.check_cells(design)


def test_output_driven_by_no_cell_is_refused(tmp_path):
    design = read(tmp_path, connect(SECOND_LATCH, "Q", [10]))
    with pytest.raises(SynthError, match=r"outputs driven by no cell: q\[1\]"):
        synth.check_cells(design)


def test_output_straight_from_an_input_is_refused(tmp_path):
    design = read(tmp_path, lambda m: m["ports"].update(r={"direction": "output", "bits": [4]}))
    with pytest.raises(SynthError, match="outputs driven by no cell"):
        synth.check_cells(design)


def test_two_drivers_are_refused(tmp_path):
    design = read(tmp_path, connect(GATE, "Y", [7]))
    with pytest.raises(NetlistError, match="net n7 has two drivers"):
        synth.check_cells(design)


# DB inverters

def test_each_latch_has_its_own_db_inverter(tmp_path):
    design = read(tmp_path)
    found = synth.db_inverters(design)
    assert {latch: inverter.pins for latch, inverter in found.items()} == {
        "r_q_0": {"A": 3, "Y": 7}, "r_q_1": {"A": 8, "Y": 9}}
    synth.name_db_inverters(design)
    assert sorted(i.name for i in design.instances if i.cell == "hvinv_x1") == [
        "r_q_0_db", "r_q_1_db"]


@pytest.mark.parametrize("change, message", [
    (connect(FIRST_INVERTER, "A", [4]), "r_q_0: DB is not made from D"),
    (connect(FIRST_LATCH, "DB", [4]), "r_q_0: DB is not made from D"),
    (connect(FIRST_LATCH, "DB", [8]), "r_q_0: DB is not made from D"),
    (connect(GATE, "A2", [7]), "r_q_0: its DB inverter drives more than DB"),
])
def test_db_not_from_its_own_inverter_is_refused(tmp_path, change, message):
    with pytest.raises(SynthError, match=message):
        synth.db_inverters(read(tmp_path, change))


# yosys

def test_shift2_maps_onto_the_central_cells(tmp_path):
    design = synthesised(tmp_path, "shift2")
    synth.check_cells(design)
    counts = design.cell_counts()
    assert set(counts) <= set(synth.CELLS)
    assert counts["hvdptpl_x1"] == 3
    found = synth.db_inverters(design)
    assert sorted(found) == ["r_a", "r_q", "r_r"]
    assert len({id(inverter) for inverter in found.values()}) == 3


def test_tied_output_is_refused_after_yosys(tmp_path):
    with pytest.raises(NetlistError, match="constant drivers.*port z"):
        synthesised(tmp_path, "tied")


def test_two_outputs_on_one_net_are_refused_after_yosys(tmp_path):
    design = synthesised(tmp_path, "twoport")
    synth.check_cells(design)
    synth.name_db_inverters(design)
    with pytest.raises(NetlistError, match="ports on one net"):
        netlists.write_verilog(design, tmp_path / "twoport.v", "twoport")


def test_missing_rtl_is_refused(tmp_path):
    with pytest.raises(SynthError, match="missing input .*none.v"):
        synth.run_yosys([tmp_path / "none.v"], "none", MODELS, tmp_path / "yosys")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SynthError, match="yosys is not on PATH"):
        synth.run_yosys([CASES / "shift2.v"], "shift2", MODELS, tmp_path / "yosys")


def test_yosys_error_fails(tmp_path):
    with pytest.raises(SynthError, match="yosys failed"):
        synth.run_yosys([CASES / "shift2.v"], "shift3", MODELS, tmp_path / "yosys")
