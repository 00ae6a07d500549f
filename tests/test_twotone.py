import math
from pathlib import Path

import numpy as np
import pytest

from fesmixcells import sizes
from fesmixcells.measure import (MeasureError, floor_bins, intercept, peak_of_dbm, read_waveforms, third_order,
                                 tone, TWOTONE_START, TWOTONE_STOP)
from fesmixcells.sizing import mixer as sizing
from tests import post_command

POST = Path(__file__).resolve().parent.parent / "benches" / "twotone" / "post.py"
F_RF, F_RF2, F_LO = 2.5e9, 2.52e9, 2.25e9
TIME = TWOTONE_START + 1e-12 * np.arange(round((TWOTONE_STOP - TWOTONE_START) / 1e-12) + 1)


def wave(*tones):
    return sum(amplitude * np.cos(2 * np.pi * frequency * TIME + phase) for amplitude, frequency, phase in tones)


def drive(p_dbm):
    peak = peak_of_dbm(p_dbm, 50)
    return peak, wave((peak, F_RF, 0.3), (peak, F_RF2, 1.1))


def cubic(p_dbm, gain, iip3_dbm, noise=0.0):
    """An IF of gain x + a3 x^3, with a3 set so that the intercept is iip3_dbm at the input."""
    peak, vrf = drive(p_dbm)
    a3 = -4 * gain / (3 * peak_of_dbm(iip3_dbm, 50) ** 2)
    x = wave((peak, 250e6, 0.3), (peak, 270e6, 1.1))
    vif = gain * x + a3 * x**3 + noise * np.random.default_rng(7).standard_normal(len(TIME))
    return third_order(TIME, vif, vrf, F_RF, F_RF2, F_LO, 50)


def tones(p_dbm, lower, upper, floor=0.0, gain=2.0, second_floor=0.0):
    """An IF of two fundamentals, IM3 products of the given amplitudes and tones on two floor bins."""
    peak, vrf = drive(p_dbm)
    vif = wave((gain * peak, 250e6, 0.2), (gain * peak, 270e6, 0.9), (lower, 230e6, 0.4), (upper, 290e6, 2.0),
               (floor, 100e6, 0.0), (second_floor, 330e6, 0.5))
    return third_order(TIME, vif, vrf, F_RF, F_RF2, F_LO, 50)


def test_cubic_gives_its_intercept():
    found = intercept(cubic(-25, 2.0, 4.0, noise=1e-6), cubic(-30, 2.0, 4.0, noise=1e-6))
    assert found["iip3_dbm"] == pytest.approx(4.0, abs=0.2)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.02)


def test_cubic_of_another_intercept():
    found = intercept(cubic(-25, 0.5, -6.0), cubic(-30, 0.5, -6.0))
    assert found["iip3_dbm"] == pytest.approx(-6.0, abs=0.2)


@pytest.mark.parametrize("lower, upper, worse", [(4e-5, 1e-5, "lower"), (1e-5, 4e-5, "upper")])
def test_worse_product_is_taken(lower, upper, worse):
    drop = 10 ** (-15 / 20)
    found = intercept(tones(-25, lower, upper), tones(-30, lower * drop, upper * drop))
    fundamental = 2.0 * peak_of_dbm(-25, 50)
    assert found["worse"] == worse
    assert found["iip3_dbm"] == pytest.approx(-25 + 10 * math.log10(fundamental / 4e-5), abs=1e-3)


@pytest.mark.parametrize("above, refused", [(19.9, True), (20.1, False)])
def test_product_near_the_floor(above, refused):
    product = 1e-5 * 10 ** (above / 20)
    drop = 10 ** (-15 / 20)
    high = tones(-25, product / drop, product / drop, floor=1e-5)
    low = tones(-30, product, product, floor=1e-5)
    if refused:
        with pytest.raises(MeasureError, match="above the floor"):
            intercept(high, low)
    else:
        assert intercept(high, low)["floor_margin_db"] == pytest.approx(above, abs=1e-3)


def test_product_under_the_floor_is_refused():
    with pytest.raises(MeasureError, match="above the floor"):
        intercept(cubic(-25, 2.0, 60.0, noise=1e-5), cubic(-30, 2.0, 60.0, noise=1e-5))


@pytest.mark.parametrize("slope, refused", [(3.31, True), (3.29, False), (2.69, True), (2.71, False)])
def test_slope_near_its_bounds(slope, refused):
    high = tones(-25, 4e-5, 4e-5)
    low = tones(-30, 4e-5 * 10 ** (-slope * 5 / 20), 4e-5 * 10 ** (-slope * 5 / 20))
    if refused:
        with pytest.raises(MeasureError, match="grows"):
            intercept(high, low)
    else:
        assert intercept(high, low)["im3_slope"] == pytest.approx(slope, abs=1e-3)


def test_spur_that_does_not_scale_is_refused():
    with pytest.raises(MeasureError, match="upper IM3 product grows -?0.00"):
        intercept(tones(-25, 4e-5, 4e-5), tones(-30, 4e-5 * 10 ** (-15 / 20), 4e-5))


def test_unequal_tones_are_refused():
    peak, _ = drive(-25)
    vrf = wave((peak, F_RF, 0.0), (peak * 0.97, F_RF2, 0.0))
    with pytest.raises(MeasureError, match="tones differ"):
        third_order(TIME, wave((1e-2, 250e6, 0)), vrf, F_RF, F_RF2, F_LO, 50)


def test_floor_bins_hold_no_product():
    bins = floor_bins((F_RF, F_RF2), F_LO, 1e7, 1.08e9)
    assert 230e6 not in bins and 220e6 not in bins and 210e6 not in bins and 750e6 not in bins
    assert 100e6 in bins and 330e6 in bins


def post(folder, **environment):
    return post_command.run(POST, {"SIGNOFF_DIR": str(folder), "SIGNOFF_F_RF": str(F_RF), "SIGNOFF_F_RF2": str(F_RF2),
                                   "SIGNOFF_F_LO": str(F_LO), "SIGNOFF_R_REF": "50", **environment})


def write(folder, name, p_dbm):
    peak, vrf = drive(p_dbm)
    a3 = -4 * 2.0 / (3 * peak_of_dbm(4.0, 50) ** 2)
    x = wave((peak, 250e6, 0.3), (peak, 270e6, 1.1))
    vif = 2.0 * x + a3 * x**3 + 1e-6 * np.random.default_rng(3).standard_normal(len(TIME))
    np.savetxt(folder / name, np.column_stack([TIME, vif, TIME, vrf]))


def test_post_prints_the_intercept(tmp_path):
    write(tmp_path, "twotone.txt", -25)
    write(tmp_path, "twotone_low.txt", -30)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert found["iip3_dbm"] == pytest.approx(4.0, abs=0.2)


def test_post_without_the_lower_run_fails(tmp_path):
    write(tmp_path, "twotone.txt", -25)
    result = post(tmp_path)
    assert result.returncode == 1 and "twotone_low.txt" in result.stderr and not result.stdout


def test_post_of_garbled_run_fails(tmp_path):
    write(tmp_path, "twotone.txt", -25)
    write(tmp_path, "twotone_low.txt", -30)
    with open(tmp_path / "twotone_low.txt", "a") as file:
        file.write("4.0e-07 0.01 4.0e-07\n")
    result = post(tmp_path)
    assert result.returncode == 1 and "columns" in result.stderr and not result.stdout


def test_post_without_a_tone_frequency_fails(tmp_path):
    result = post(tmp_path, SIGNOFF_F_RF=None)
    assert result.returncode == 2 and "SIGNOFF_F_RF" in result.stderr


def test_one_tone_leaves_the_im3_bins_clear(tmp_path):
    # the bench's first run with the second tone off: the bins two away from the IF tone hold only
    # the drift of the bias, which must stay 90 dB under the tone
    deck = (POST.parent / "twotone.sp").read_text()
    first, second = "VRFPB RFPB 0 sin(0 {tone_peak / 2} {f_rf2})", "VRFNB RFNB 0 sin(0 {-tone_peak / 2} {f_rf2})"
    assert first in deck and second in deck and "alterparam" in deck
    deck = deck.replace(first, "VRFPB RFPB 0 0").replace(second, "VRFNB RFNB 0 0")
    deck = deck[:deck.index("alterparam")] + ".endc\n.end\n"
    corner = next(corner for corner in sizing.corners() if corner["name"] == "tt")
    sizing.run_deck("twotone", corner, tmp_path, sizes.read(), deck=deck)
    time, waves = read_waveforms(tmp_path / "twotone.txt", ["vif", "vrf"])
    level = lambda frequency: tone(time, waves["vif"], frequency, TWOTONE_START, TWOTONE_STOP, hann=True)
    for frequency in (230e6, 270e6):
        assert 20 * math.log10(level(frequency) / level(250e6)) < -90


@pytest.mark.parametrize("first_db, second_db, refused", [
    (0.0, 0.09, False), (0.09, 0.0, False), (0.0, 0.11, True), (0.11, 0.0, True)])
def test_tones_near_their_match(first_db, second_db, refused):
    peak = peak_of_dbm(-25, 50)
    vrf = wave((peak * 10 ** (first_db / 20), F_RF, 0.3), (peak * 10 ** (second_db / 20), F_RF2, 1.1))
    vif = wave((2 * peak, 250e6, 0.2), (2 * peak, 270e6, 0.9))
    if refused:
        with pytest.raises(MeasureError, match="tones differ"):
            third_order(TIME, vif, vrf, F_RF, F_RF2, F_LO, 50)
    else:
        found = third_order(TIME, vif, vrf, F_RF, F_RF2, F_LO, 50)
        assert found["input_dbm"] == pytest.approx(-25 + (first_db + second_db) / 2, abs=1e-6)


@pytest.mark.parametrize("vrf, message", [(drive(-25)[1][:-1], "of one length"),
                                          (np.where(TIME < 350e-9, drive(-25)[1], np.nan), "positive peak")])
def test_missing_or_garbled_input_wave_fails(vrf, message):
    with pytest.raises(MeasureError, match=message):
        third_order(TIME, wave((1e-2, 250e6, 0)), vrf, F_RF, F_RF2, F_LO, 50)


@pytest.mark.parametrize("first, second", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_floor_is_the_greatest_free_bin(first, second):
    assert tones(-25, 4e-5, 4e-5, floor=first, second_floor=second)["floor"] == pytest.approx(3e-6, rel=1e-6)


DROP = 10 ** (-15 / 20)


@pytest.mark.parametrize("lower, upper, high_floor, low_floor, least", [
    (4e-4, 6e-4, 1e-6, 1e-6, 20 * math.log10(4e-4 * DROP / 1e-6)),
    (6e-4, 4e-4, 1e-6, 1e-6, 20 * math.log10(4e-4 * DROP / 1e-6)),
    (4e-4, 6e-4, 1e-5, 1e-7, 20 * math.log10(4e-4 / 1e-5)),
    (6e-4, 4e-4, 1e-5, 1e-7, 20 * math.log10(4e-4 / 1e-5)),
])
def test_floor_margin_is_the_least_of_the_four(lower, upper, high_floor, low_floor, least):
    # the least sits in the lower run with equal floors, and in the higher run under its higher floor
    high = tones(-25, lower, upper, floor=high_floor)
    low = tones(-30, lower * DROP, upper * DROP, floor=low_floor)
    assert intercept(high, low)["floor_margin_db"] == pytest.approx(least, abs=1e-3)


@pytest.mark.parametrize("drop, refused", [(0.99, True), (1.01, False)])
def test_runs_near_their_least_separation(drop, refused):
    high = tones(-25, 4e-5, 4e-5)
    low = tones(-25 - drop, 4e-5 * 10 ** (-3 * drop / 20), 4e-5 * 10 ** (-3 * drop / 20))
    if refused:
        with pytest.raises(MeasureError, match="at least 1 dB needed"):
            intercept(high, low)
    else:
        assert intercept(high, low)["im3_slope"] == pytest.approx(3, abs=1e-3)


def test_runs_given_in_the_wrong_order_are_refused():
    high = tones(-25, 4e-5, 4e-5)
    low = tones(-30, 4e-5 * DROP, 4e-5 * DROP)
    with pytest.raises(MeasureError, match="-5.00 dB apart"):
        intercept(low, high)


@pytest.mark.parametrize("change", [
    lambda run: run["sides"].pop("upper"),
    lambda run: run.pop("floor"),
    lambda run: run.update(floor=math.nan),
    lambda run: run.update(floor=-1e-6),
    lambda run: run.update(input_dbm=math.inf),
    lambda run: run["sides"].update(lower=(0.0, run["sides"]["lower"][1])),
    lambda run: run["sides"].update(lower=(run["sides"]["lower"][0], -run["sides"]["lower"][1])),
    lambda run: run["sides"].update(lower=run["sides"]["lower"][:1]),
    lambda run: run["sides"].update(lower=(str(run["sides"]["lower"][0]), run["sides"]["lower"][1])),
])
def test_missing_or_garbled_run_fails(change):
    high = tones(-25, 4e-5, 4e-5)
    low = tones(-30, 4e-5 * DROP, 4e-5 * DROP)
    change(low)
    with pytest.raises(MeasureError, match="a two-tone run needs"):
        intercept(high, low)
