import subprocess

from checks import ROOT, read_subcircuit
from swale import template as tpl
from swale.dptpl import devices, variant

# one more finger on the pMOS of Q's inverter
SIZING = devices.START.changed(output_q_p=(3, 0.78, 0.40))


def test_variant_passes_drawn_checks_and_extracts(tmp_path):
    outputs = []

    def runner(command, **options):
        result = subprocess.run(command, **options)
        outputs.append(result.stdout)
        return result

    template = tpl.load(ROOT / "template/swale_hv.toml")
    folder = tmp_path / "q_p_3"
    variant.prepare("q_p_3", SIZING, folder, template)
    netlist = variant.check("q_p_3", folder, runner=runner)

    found = variant.verdicts(outputs[0])
    assert {check: found.get(check) for check in variant.CHECKS} == \
        {check: "PASS" for check in variant.CHECKS}, outputs[0]

    # the extracted cell holds the table's devices, one more pMOS than the starting sizing
    circuit = read_subcircuit(netlist.read_text(), devices.CELL)
    models = [t.model for t in circuit.transistors]
    assert (models.count(devices.NMOS), models.count(devices.PMOS)) == \
        devices.finger_counts(SIZING) == (18, 16)
