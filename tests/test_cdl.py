import pytest

from swale import cdl


def test_values_in_si_units_with_and_without_a_suffix():
    device = cdl.transistor("MN0 Y A VSS VSS sg13_hv_nmos W=0.60u L=450n ng=2 m=1 ad=6e-13")
    assert (device.name, device.drain, device.gate, device.source, device.bulk, device.model) == (
        "MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos")
    assert device.values == {"w": pytest.approx(0.6e-6), "l": pytest.approx(450e-9), "ng": 2,
                             "m": 1, "ad": pytest.approx(6e-13)}


@pytest.mark.parametrize("line, cause", [
    ("MN0 Y A VSS sg13_hv_nmos W=0.60u", "needs drain, gate, source, bulk and a model"),
    ("MN0 Y A VSS VSS W=0.60u L=0.45u", "needs drain, gate, source, bulk and a model"),
    ("MN0 Y A VSS VSS sg13_hv_nmos W=0.60u L = 0.45u", "'L', which is not a known parameter"),
    ("MN0 Y A VSS VSS sg13_hv_nmos W=0.60u mult=2", "'mult=2', which is not a known"),
    ("MN0 Y A VSS VSS sg13_hv_nmos W=0.60x", "'W=0.60x', which is not a number"),
])
def test_garbled_transistor_lines_fail(line, cause):
    with pytest.raises(cdl.CdlError, match=cause):
        cdl.transistor(line)
