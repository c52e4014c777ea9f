# ============================================================================
# test_layout.py - common-centroid order of the bias core's units
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rubias_bias.py"
spec = importlib.util.spec_from_file_location("rubias_bias_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

GROUPS = {"beta": layout.BETA, "stack": layout.STACK, "mirror": layout.MIRROR}


def slots(grid, name):
    return [(r, c) for r, line in enumerate(grid) for c, unit in enumerate(line) if unit == name]


@pytest.mark.parametrize("group", GROUPS.values(), ids=GROUPS.keys())
def test_every_unit_is_placed(group):
    grid = layout.centroid(group)
    for name, count, *_ in group.units:
        assert len(slots(grid, name)) == count


@pytest.mark.parametrize("group", GROUPS.values(), ids=GROUPS.keys())
def test_even_groups_share_the_centre(group):
    grid = layout.centroid(group)
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    for name, count, *_ in group.units:
        if count % 2 == 0:
            places = slots(grid, name)
            assert sum(r for r, _ in places) / count == pytest.approx(centre[0])
            assert sum(c for _, c in places) / count == pytest.approx(centre[1])


@pytest.mark.parametrize("group", GROUPS.values(), ids=GROUPS.keys())
def test_rows_end_in_dummies(group):
    for _, devices in layout.group_rows(group, layout.centroid(group)):
        assert devices[0].dummy and devices[-1].dummy


def test_long_devices_split_in_series():
    layout.OTHERS.append(("long", "n", 1.0, 30.0, 1, "a", "g", "b"))
    try:
        parts = [device for device in layout.other_devices("n") if device.name == "long"]
    finally:
        layout.OTHERS.pop()
    assert [(part.drain, part.source, part.l) for part in parts] == [("a", "long_1", 15.0), ("long_1", "b", 15.0)]
