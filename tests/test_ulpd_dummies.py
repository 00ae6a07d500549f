from pathlib import Path

import pytest

from fesmixcells import magic, sizes
from fesmixcells.geometry import Layout
from fesmixcells.geometry_check import device_report
from fesmixcells.mixer import load_sizes
from fesmixcells.primitives import ulpd

SIZES = load_sizes(sizes.read())
DIFFUSION = {"MP": "pdiff", "MN": "ndiff"}


def write(layout, folder):
    magic.write(layout, folder)
    return Path(folder) / "gds" / f"{layout.name}.gds"


def fingers(layout, device):
    """The device's diffusion and the poly fingers across it, from the left."""
    island = next(r for r in layout.rects if r.layer == DIFFUSION[device])
    across = [r for r in layout.rects if r.layer == "poly" and r.x0 < island.x1 and island.x0 < r.x1
              and r.y0 < island.y0 and r.y1 > island.y1]
    return island, sorted(across, key=lambda r: r.x0)


def test_built_ulpd_passes_the_device_check(tmp_path):
    assert device_report(write(ulpd.layout(SIZES), tmp_path), "ulpd", "VSS") == []


@pytest.mark.parametrize("device", ["MP", "MN"])
def test_each_row_has_a_dummy_at_both_ends(device):
    fingers_drawn = len(fingers(ulpd.layout(SIZES), device)[1])
    assert fingers_drawn == {"MP": SIZES.pfet_fingers, "MN": SIZES.nfet_fingers}[device] + 2


@pytest.mark.parametrize("device", ["MP", "MN"])
@pytest.mark.parametrize("end", ["left", "right"])
def test_ulpd_without_one_dummy_fails_the_device_check(tmp_path, device, end):
    whole = ulpd.layout(SIZES)
    island, found = fingers(whole, device)
    gone = found[0 if end == "left" else -1]
    copy = Layout(whole.name, [r for r in whole.rects if r is not gone], list(whole.labels))
    place = f"island at ({island.x0 / 1000:.3f}, {island.y0 / 1000:.3f}) um"
    assert device_report(write(copy, tmp_path), "ulpd", "VSS") == [
        f"{place}: {end} end is not a dummy finger (its sides are on 2 nets)"]


@pytest.mark.parametrize("device", ["MP", "MN"])
def test_junctions_cover_the_drawn_strips(device):
    island, found = fingers(ulpd.layout(SIZES), device)
    params = dict(next(d for d in ulpd.netlist(SIZES).devices if d.name == device).params)

    # every strip between and beyond the fingers, dummies' outer strips included
    across = island.width - sum(r.width for r in found)
    strips = len(found) + 1
    area = across * island.height * 1e-6
    perimeter = 2 * (across + strips * island.height) * 1e-3
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(area, rel=1e-5)
    assert float(params["pd"]) + float(params["ps"]) == pytest.approx(perimeter, rel=1e-5)
