import math
from pathlib import Path

import numpy as np
import pytest

from fesmixcells import sizes
from fesmixcells.measure import MeasureError, mean, offset, read_waveforms
from fesmixcells.sizing import mixer as sizing
from tests import post_command

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "offset" / "post.py"
CORNERS = {corner["name"]: corner for corner in sizing.corners()}


def waveform(folder, dc, stop=8e-9):
    """An offset.txt as the bench writes it: 1 ps steps, a DC offset under LO feedthrough and its harmonic."""
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    vif = dc + 2e-3 * np.sin(2 * np.pi * 2.25e9 * time) + 5e-4 * np.cos(2 * np.pi * 4.5e9 * time)
    np.savetxt(folder / "offset.txt", np.column_stack([time, vif]))
    return folder / "offset.txt"


@pytest.mark.parametrize("dc", [3.2e-3, -0.7e-3])
def test_offset_is_the_mean_over_whole_lo_periods(tmp_path, dc):
    assert offset(waveform(tmp_path, dc), 2.25e9)["vos_mv"] == pytest.approx(dc * 1e3, abs=1e-6)


def test_window_of_part_lo_periods_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="periods of the LO"):
        offset(waveform(tmp_path, 1e-3), 2.3e9)


def test_short_run_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="not inside the data"):
        offset(waveform(tmp_path, 1e-3, stop=6e-9), 2.25e9)


def post(folder, **environment):
    return post_command.run(POST, {"SIGNOFF_DIR": str(folder), "SIGNOFF_F_LO": "2.25e9", **environment})


def test_post_prints_the_offset(tmp_path):
    waveform(tmp_path, -4.5e-3)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "vos_mv = -4.5000"


def test_post_of_missing_or_garbled_run_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode == 1 and "cannot read" in result.stderr and not result.stdout
    path = waveform(tmp_path, 1e-3)
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    result = post(tmp_path)
    assert result.returncode == 1 and "not all numbers" in result.stderr and not result.stdout


def test_post_without_the_lo_frequency_fails(tmp_path):
    result = post(tmp_path, SIGNOFF_F_LO=None)
    assert result.returncode == 2 and "SIGNOFF_F_LO" in result.stderr


def test_start_up_is_long_enough(tmp_path):
    # one mismatch sample, run 100 ns longer than the bench
    deck = (ROOT / "benches" / "offset" / "offset.sp").read_text()
    assert "tran 1p 8n 0 2p" in deck
    deck = deck.replace("tran 1p 8n 0 2p", "tran 1p 104n 0 2p")
    sizing.run_deck("offset", CORNERS["tt"], tmp_path, sizes.read(), deck=deck, seed=1)
    time, waves = read_waveforms(tmp_path / "offset.txt", ["vif"])
    early = offset(tmp_path / "offset.txt", 2.25e9)["vos_mv"]
    late = mean(time, waves["vif"], 100e-9, 104e-9) * 1e3
    assert abs(early) > 0.5
    assert early == pytest.approx(late, abs=0.05)


def test_post_with_a_garbled_lo_frequency_fails(tmp_path):
    waveform(tmp_path, 1e-3)
    result = post(tmp_path, SIGNOFF_F_LO="fast")
    assert result.returncode == 2 and "fast" in result.stderr and not result.stdout


@pytest.mark.parametrize("f_lo", [0.0, -2.25e9, math.inf, math.nan])
def test_lo_frequency_of_no_finite_positive_value_is_refused(tmp_path, f_lo):
    with pytest.raises(MeasureError, match="LO frequency must be positive and finite"):
        offset(waveform(tmp_path, 1e-3), f_lo)
