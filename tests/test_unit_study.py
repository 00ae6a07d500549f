import math
import re

import pytest

from fesmixcells.characterisation import unit_array as study
from fesmixcells.characterisation.unit_array import Bias, StudyError
from fesmixcells.primitives import array


def committed_vsg():
    return float(re.search(r"^\.param vsg = (\S+)$", study.BENCH.read_text(), re.M).group(1))


@pytest.mark.parametrize("target, expected", [(0.0, 0.0), (1e-9, 1e-10), (15.0, 1.5), (20.0, 2.0)])
def test_interpolate_inside_its_range(target, expected):
    assert study.interpolate([0.0, 1.0, 2.0], [0.0, 10.0, 20.0], target) == pytest.approx(expected)


@pytest.mark.parametrize("target", [-1e-9, 20.000001, math.nan])
def test_interpolate_outside_its_range_is_refused(target):
    with pytest.raises(StudyError, match="never carries"):
        study.interpolate([0.0, 1.0, 2.0], [0.0, 10.0, 20.0], target)


def test_sweep_that_never_reaches_the_target_is_refused():
    with pytest.raises(StudyError, match="from 0.9 to 1.6 V never carries 2.38e-06 A"):
        study.interpolate([0.9, 1.25, 1.6], [1e-7, 1e-6, 2e-6], 2.38e-6)


def test_falling_sweep_is_refused():
    with pytest.raises(StudyError, match="never carries"):
        study.interpolate([0.0, 1.0, 2.0], [20.0, 10.0, 0.0], 15.0)


def test_empty_sweep_is_refused():
    with pytest.raises(StudyError):
        study.interpolate([], [], 2.38e-6)


def test_pelgrom_against_a_hand_calculation():
    # two halves of 1 by 2 um: 4 um2, so 8 / V * 5.856 mV um / 2 um = 0.023424
    sizes = array.Sizes(finger_width=1000, length=2000)
    assert study.pelgrom(sizes, 8.0) == pytest.approx(0.023424)


def test_table_has_one_row_a_size():
    results = []
    for area, spread in ((4.0, 0.03), (12.25, 0.012)):
        width, length = study.SIZES[area]
        results.append({"area": area, "sizes": array.Sizes(finger_width=width, length=length),
                        "bias": Bias(1.25, 0.48, 0.24, 0.32, 0.12, 7.1), "mean": 2.38e-6, "spread": spread,
                        "pelgrom": spread, "dnl": math.sqrt(15) * spread})
    lines = study.table(results).splitlines()
    assert len(lines) == 2 + len(results)
    assert lines[2].startswith("| 4 | 1 by 2 | 1.2500 |")
    assert lines[3].startswith("| 12.25 | 1.75 by 3.5 | 1.2500 |")


@pytest.mark.parametrize("kind", ["holds a file", "is a file"])
def test_main_refuses_a_used_folder(tmp_path, capsys, kind):
    folder = tmp_path / "run"
    if kind == "holds a file":
        folder.mkdir()
        (folder / "old.txt").write_text("old\n")
    else:
        folder.write_text("old\n")
    assert study.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.err.splitlines() == [f"unit array: {folder} is not a new or empty folder"]
    assert captured.out == ""


def test_bench_text_is_the_committed_deck():
    assert study.bench_text(committed_vsg()) == study.BENCH.read_text()


# ngspice
def test_bias_gives_the_committed_vsg(tmp_path):
    found = study.bias(array.Sizes(), tmp_path)
    assert found.vsg == pytest.approx(committed_vsg(), abs=0.5e-3)


# ngspice
def test_simulated_spread_agrees_with_pelgrom(tmp_path):
    sizes = array.Sizes()
    found = study.bias(sizes, tmp_path / "bias")
    _, spread = study.spread(sizes, committed_vsg(), tmp_path / "spread", count=400)
    assert spread == pytest.approx(study.pelgrom(sizes, found.gm_over_id), rel=0.1)
