import math

import numpy as np
import pytest

from fesmixcells.measure import MeasureError, dbm, gain_db, mean, peak_of_dbm, read_waveforms, tone, window


def signal(*tones, offset=0.0):
    time = 4e-9 + 1e-12 * np.arange(8001)
    return time, offset + sum(a * np.cos(2 * np.pi * f * time + 0.7) for a, f in tones)


def test_small_tone_beside_a_large_one_is_read():
    time, values = signal((0.0123, 250e6), (0.5, 2.25e9), offset=0.9)
    reading = tone(time, values, 250e6, 4e-9, 12e-9, period=4e-9)
    assert abs(gain_db(reading, 0.0123)) < 0.05
    assert mean(time, values, 4e-9, 12e-9) == pytest.approx(0.9, rel=1e-9)


def test_window_of_part_periods_is_refused():
    time, values = signal((0.0123, 250e6), (0.5, 2.25e9))
    with pytest.raises(MeasureError, match="not a whole number"):
        tone(time, values, 250e6, 4e-9, 11.9e-9)
    stop = 4e-9 + 10 / 2.25e9
    tone(time, values, 2.25e9, 4e-9, stop)
    with pytest.raises(MeasureError, match="periods of 4e-09 s"):
        tone(time, values, 2.25e9, 4e-9, stop, period=4e-9)


def test_window_a_thousandth_of_a_period_short_is_refused():
    time, values = signal((0.0123, 250e6))
    with pytest.raises(MeasureError, match="1.999000 periods"):
        tone(time, values, 250e6, 4e-9, 12e-9 - 1e-3 * 4e-9)


@pytest.mark.parametrize("low, high", [(0.3, 0.1), (0.1, 0.3)])
def test_each_tone_follows_its_own_amplitude(low, high):
    time, values = signal((low, 250e6), (high, 500e6))
    assert tone(time, values, 250e6, 4e-9, 12e-9) == pytest.approx(low, rel=1e-9)
    assert tone(time, values, 500e6, 4e-9, 12e-9) == pytest.approx(high, rel=1e-9)


@pytest.mark.parametrize("text", [None, "", "1e-9 0.1 1e-9 zero\n", "0 0.1 0 0.2\n1e-9 0.1 1e-9\n"])
def test_bad_waveform_file_is_refused(tmp_path, text):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match="wave.txt"):
        read_waveforms(path, ["v1", "v2"])


def test_waveforms_read_back(tmp_path):
    time, first = signal((0.3, 250e6))
    second = np.sin(time * 1e9)
    np.savetxt(tmp_path / "wave.txt", np.column_stack([time, first, time, second]))
    read_time, vectors = read_waveforms(tmp_path / "wave.txt", ["v1", "v2"])
    assert np.array_equal(read_time, time)
    assert np.array_equal(vectors["v1"], first)
    assert np.array_equal(vectors["v2"], second)


def test_dbm_by_hand():
    assert abs(peak_of_dbm(-30, 50) - 0.01) < 1e-9
    assert abs(dbm(0.01, 50) + 30) < 1e-9
    assert abs(peak_of_dbm(5, 50) - 0.562) < 1e-3


def test_gain_of_no_output_is_refused():
    with pytest.raises(MeasureError):
        gain_db(0, 0.01)


def test_hann_window_leaks_a_tone_only_into_the_bins_beside_it():
    time = 300e-9 + 1e-12 * np.arange(100_001)
    values = 0.2 * np.cos(2 * np.pi * 250e6 * time + 0.4)
    read = lambda frequency: tone(time, values, frequency, 300e-9, 400e-9, hann=True)
    assert read(250e6) == pytest.approx(0.2, rel=1e-9)
    assert read(240e6) == pytest.approx(0.1, rel=1e-6) and read(260e6) == pytest.approx(0.1, rel=1e-6)
    assert read(230e6) < 1e-9 and read(270e6) < 1e-9


@pytest.mark.parametrize("rows, message", [
    ([[0, 0.1, 0, 0.2], [1e-12, 0.1, 1.001e-12, 0.2], [2e-12, 0.1, 2e-12, 0.2]], "wave.txt:2: time of v2 differs"),
    ([[0, 0.1, 0, 0.2], [1e-12, 0.1, 1e-12, 0.2], [1e-12, 0.1, 1e-12, 0.2]], "wave.txt:3: time is not strictly"),
    ([[0, 0.1, 0, 0.2], [2e-12, 0.1, 2e-12, 0.2], [1e-12, 0.1, 1e-12, 0.2]], "wave.txt:3: time is not strictly"),
])
def test_time_that_differs_or_does_not_increase_is_refused(tmp_path, rows, message):
    np.savetxt(tmp_path / "wave.txt", rows)
    with pytest.raises(MeasureError, match=message):
        read_waveforms(tmp_path / "wave.txt", ["v1", "v2"])


@pytest.mark.parametrize("jitter, refused", [(0.9e-6, False), (1.1e-6, True)])
def test_time_step_near_its_tolerance(jitter, refused):
    # one sample moved off the grid changes the steps either side of it, not the mean step
    time, values = signal((0.3, 250e6))
    time[4000] += jitter * 1e-12
    if refused:
        with pytest.raises(MeasureError, match="linearize"):
            window(time, values, 4e-9, 12e-9)
    else:
        assert len(window(time, values, 4e-9, 12e-9)[0]) == 8000


def test_steps_of_an_unlinearized_run_are_refused():
    # ngspice's own steps, as written without linearize
    time = 4e-9 + np.cumsum(np.tile([1e-12, 2e-12], 3000))
    with pytest.raises(MeasureError, match="linearize"):
        tone(time, np.cos(2 * np.pi * 250e6 * time), 250e6, 5e-9, 9e-9)


@pytest.mark.parametrize("periods, refused", [(999, False), (1001, True)])
def test_eight_samples_a_period(periods, refused):
    # 8 ns of 1 ps steps: 999 periods are 8.008 samples each, 1001 periods 7.992
    frequency = periods / 8e-9
    time, values = signal((0.3, frequency))
    if refused:
        with pytest.raises(MeasureError, match="fewer than 8"):
            tone(time, values, frequency, 4e-9, 12e-9)
    else:
        assert tone(time, values, frequency, 4e-9, 12e-9) == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("frequency", [0.0, -250e6, math.inf, math.nan])
def test_tone_of_no_finite_positive_frequency_is_refused(frequency):
    time, values = signal((0.3, 250e6))
    with pytest.raises(MeasureError, match="positive and finite"):
        tone(time, values, frequency, 4e-9, 12e-9)


@pytest.mark.parametrize("period", [0.0, -4e-9, math.inf, math.nan])
def test_window_period_of_no_finite_positive_length_is_refused(period):
    time, values = signal((0.3, 250e6))
    with pytest.raises(MeasureError, match="positive and finite"):
        tone(time, values, 250e6, 4e-9, 12e-9, period=period)
