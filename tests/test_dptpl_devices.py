from pathlib import Path

import pytest

from swale.cdl import logical_lines, transistor
from swale.dptpl import devices

ROOT = Path(__file__).resolve().parents[1]


def _rows(text):
    found = set()
    for line in logical_lines(text):
        if line.strip() and line[0].upper() == "M":
            item = transistor(line)
            found.add((item.name, item.drain, item.gate, item.source, item.bulk, item.model,
                       round(item.values["w"] * 1e9), round(item.values["l"] * 1e9)))
    return found


def test_present_sizing_is_the_schematic():
    drawn = _rows((ROOT / "cells/hvdptpl_x1.cdl").read_text())
    assert _rows(devices.cdl(devices.PRESENT)) == drawn
    assert devices.finger_counts(devices.PRESENT) == (19, 16)


def test_one_more_output_finger_adds_one_device_of_that_group():
    wider = devices.PRESENT.changed(output_q_p=(3, 0.78, 0.40))
    names = [item.name for item in devices.devices(wider) if item.group == "output_q_p"]
    assert names == ["MP14_0", "MP14_1", "MP14_2"]
    assert devices.finger_counts(wider) == (19, 17)


def test_one_nand_finger_is_one_stack_without_suffix():
    narrow = devices.PRESENT.changed(nand_n=(1, 0.60, 0.45))
    stack = [(item.name, item.drain, item.source) for item in devices.devices(narrow)
             if item.group == "nand_n"]
    assert stack == [("MN4", "dclkb", "n4a"), ("MN5", "n4a", "VSS")]


@pytest.mark.parametrize("sizes, words", [
    ({"output_q": (2, 0.78, 0.40)}, "no device group output_q"),
    ({"pass_a": (0, 0.60, 0.45)}, "group pass_a: 0 fingers"),
    ({"cross_b": (1, 0.40, 0.395)}, "group cross_b: length 0.395 um"),
    ({"pass_b": (1, 0.60, 0.445)}, "group pass_b: length 0.445 um"),
    ({"keeper": (2, 0.30, 0.45)}, "group keeper"),
    ({"delay_n": (1, 0.0, 0.45)}, "group delay_n: width 0.0 um"),
])
def test_a_size_no_device_can_take_is_refused(sizes, words):
    with pytest.raises(devices.DeviceError, match=words):
        devices.devices(devices.PRESENT.changed(**sizes))


def test_least_lengths_themselves_pass():
    edge = devices.PRESENT.changed(pass_b=(2, 0.60, 0.45), cross_b=(1, 0.30, 0.40))
    assert len(devices.devices(edge)) == 35


def test_present_sizing_is_the_chosen_change_of_the_start():
    chosen = devices.START.changed(driver_p=(3, 0.78, 0.40), pass_b=(2, 0.60, 0.45),
                                   cross_a=(1, 0.30, 0.40), cross_b=(1, 0.30, 0.40))
    assert chosen == devices.PRESENT
    assert devices.finger_counts(devices.START) == (18, 15)
