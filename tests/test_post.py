import os
from pathlib import Path

import pytest

from fesmixcells import post
from fesmixcells.measure import MeasureError
from tests import post_command

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SETTINGS = {"conv": ("F_RF", "F_LO"), "offset": ("F_LO",), "twotone": ("F_RF", "F_RF2", "F_LO", "R_REF")}
GOOD = {"F_RF": "2.5e9", "F_RF2": "2.52e9", "F_LO": "2.25e9", "R_REF": "50"}


class Recorder:
    def __init__(self):
        self.calls = []

    def __call__(self, folder, *values):
        self.calls.append((folder, values))
        return {"gain_db": 5.0, "worse": "lower"}


def run(monkeypatch, capsys, measurement, **settings):
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    for key, value in settings.items():
        if value is not None:
            monkeypatch.setenv(f"SIGNOFF_{key}", value)
    status = post.main("conv", measurement, ("F_RF", "F_LO"))
    out, err = capsys.readouterr()
    return status, out, err


@pytest.mark.parametrize("text", ["1e-300", "2.25e9", " 2.25e9 ", "1e300"])
def test_good_settings_reach_the_measurement_as_numbers(monkeypatch, capsys, tmp_path, text):
    measurement = Recorder()
    status, out, err = run(monkeypatch, capsys, measurement, DIR=str(tmp_path), F_RF="2.5e9", F_LO=text)
    assert status == 0 and not err
    assert measurement.calls == [(tmp_path, (2.5e9, float(text)))]
    assert out == "gain_db = 5.0000\n"


@pytest.mark.parametrize("text", ["0", "0.0", "-0", "-2.25e9", "inf", "-inf", "1e400", "nan", "NaN", "fast", "",
                                  "2.25 GHz"])
def test_bad_frequency_is_refused_by_name_before_measuring(monkeypatch, capsys, tmp_path, text):
    measurement = Recorder()
    status, out, err = run(monkeypatch, capsys, measurement, DIR=str(tmp_path), F_RF="2.5e9", F_LO=text)
    assert status == 2 and not out and not measurement.calls
    assert err.count("\n") == 1 and err.startswith("conv: SIGNOFF_F_LO is ")
    assert repr(text) in err


@pytest.mark.parametrize("missing", ["DIR", "F_RF", "F_LO"])
def test_missing_setting_is_refused_by_name(monkeypatch, capsys, tmp_path, missing):
    measurement = Recorder()
    settings = {"DIR": str(tmp_path), "F_RF": "2.5e9", "F_LO": "2.25e9", missing: None}
    status, out, err = run(monkeypatch, capsys, measurement, **settings)
    assert status == 2 and not out and not measurement.calls
    assert err == f"conv: SIGNOFF_{missing} is not set\n"


def test_run_that_cannot_be_measured_fails(monkeypatch, capsys, tmp_path):
    def measurement(folder, *values):
        raise MeasureError("no data in the waveform file")

    status, out, err = run(monkeypatch, capsys, measurement, DIR=str(tmp_path), F_RF="2.5e9", F_LO="2.25e9")
    assert status == 1 and not out
    assert err == "conv: no data in the waveform file\n"


@pytest.mark.parametrize("bench, name", [(bench, name) for bench, names in SETTINGS.items() for name in names])
@pytest.mark.parametrize("text", ["0", "inf", "nan"])
def test_each_bench_refuses_each_bad_setting(tmp_path, bench, name, text):
    settings = {f"SIGNOFF_{key}": value for key, value in GOOD.items() if key in SETTINGS[bench]}
    settings.update({"SIGNOFF_DIR": str(tmp_path), f"SIGNOFF_{name}": text})
    result = post_command.run(BENCHES / bench / "post.py", settings)
    assert result.returncode == 2 and not result.stdout
    assert result.stderr == f"{bench}: SIGNOFF_{name} is {text!r}, not a positive finite number\n"
