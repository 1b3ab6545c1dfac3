"""The block's routing tracks against the template's pin tracks."""

import pytest

from swale import template
from swale.block import placement

TEMPLATE = template.load("template/swale_hv.toml")


def listing(x_origin=240, x_step=480, y_origin=210, y_step=420, layers=placement.TRACK_LAYERS,
            core_y=3780):
    lines = ["swale dbu 1000", f"swale core 4800 {core_y} 13440 {core_y + 7560}",
             f"swale row ROW_0 swale_hv 4800 {core_y} R0 18 480 480 3780",
             f"swale row ROW_1 swale_hv 4800 {core_y + 3780} MX 18 480 480 3780",
             f"swale inst f0 hvfill 4800 {core_y} 5280 {core_y + 3780} R0 PLACED"]
    for layer in layers:
        lines.append(f"swale track {layer} {x_origin} 30 {x_step} {y_origin} 30 {y_step}")
    lines.append("swale end")
    return placement.parse("\n".join(lines))


def test_the_platform_grid_passes():
    assert placement.check_tracks(listing(), TEMPLATE) == []


@pytest.mark.parametrize("change", [dict(y_step=430), dict(x_step=470), dict(y_origin=220),
                                    dict(x_origin=250), dict(core_y=3990)])
def test_a_grid_off_the_pins_fails(change):
    problems = placement.check_tracks(listing(**change), TEMPLATE)
    assert problems, change


def test_a_grid_shifted_by_whole_pitches_passes():
    assert placement.check_tracks(listing(x_origin=240 + 4800, y_origin=210 + 840), TEMPLATE) == []


def test_a_layer_without_tracks_fails():
    problems = placement.check_tracks(listing(layers=placement.TRACK_LAYERS[:-1]), TEMPLATE)
    assert problems == ["the block has no single track grid on Metal5"]


def test_a_garbled_track_line_fails():
    text = "swale dbu 1000\nswale core 0 0 10 10\nswale track Metal1 240 30\nswale end"
    with pytest.raises(placement.PlacementError):
        placement.parse(text)

