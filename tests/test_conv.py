import math
from pathlib import Path

import numpy as np
import pytest

from tests import post_command

POST = Path(__file__).resolve().parent.parent / "benches" / "conv" / "post.py"


def waveforms(folder, if_peak=0.0178, leak=1e-6):
    """A conv.txt as the bench writes it: 1 ps steps to 12 ns, RF 10 mV, LO 0.562 V, 4 mA of supply."""
    time = np.arange(0, 12e-9 + 0.5e-12, 1e-12)
    vif = if_peak * np.cos(2 * np.pi * 250e6 * time) + leak * np.sin(2 * np.pi * 2.25e9 * time) + 0.02
    vrf = 0.01 * np.sin(2 * np.pi * 2.5e9 * time)
    vlo = 0.562 * np.sin(2 * np.pi * 2.25e9 * time)
    idd = 4e-3 + 1e-4 * np.sin(2 * np.pi * 4.5e9 * time)
    np.savetxt(folder / "conv.txt", np.column_stack([time, vif, time, vrf, time, vlo, time, idd]))


def post(folder, **environment):
    return post_command.run(POST, {"SIGNOFF_DIR": str(folder), "SIGNOFF_F_RF": "2.5e9", "SIGNOFF_F_LO": "2.25e9",
                                   **environment})


def figures(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_known_tones_give_known_figures(tmp_path):
    waveforms(tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    # 20 log10(17.8 mV / 10 mV) = 5.008 dB; 20 log10(0.562 V / 1 uV) = 114.99 dB
    assert found["gain_db"] == pytest.approx(5.008, abs=0.01)
    assert found["idd_ma"] == pytest.approx(4.0, abs=1e-3)
    assert found["lo_if_db"] == pytest.approx(114.99, abs=0.05)


def test_gain_follows_the_if_tone(tmp_path):
    waveforms(tmp_path, if_peak=0.0089)
    assert figures(post(tmp_path))["gain_db"] == pytest.approx(20 * math.log10(0.89), abs=0.01)


def test_missing_waveforms_fail(tmp_path):
    result = post(tmp_path)
    assert result.returncode == 1 and "cannot read" in result.stderr and not result.stdout


def test_garbled_waveforms_fail(tmp_path):
    waveforms(tmp_path)
    with open(tmp_path / "conv.txt", "a") as file:
        file.write("1.2e-08 nan-ish\n")
    result = post(tmp_path)
    assert result.returncode == 1 and not result.stdout


def test_short_run_fails(tmp_path):
    waveforms(tmp_path)
    lines = (tmp_path / "conv.txt").read_text().splitlines()
    (tmp_path / "conv.txt").write_text("\n".join(lines[:10000]) + "\n")
    result = post(tmp_path)
    assert result.returncode == 1 and "not inside the data" in result.stderr


def test_missing_corner_parameter_fails(tmp_path):
    waveforms(tmp_path)
    result = post(tmp_path, SIGNOFF_F_LO=None)
    assert result.returncode == 2 and "SIGNOFF_F_LO" in result.stderr
