"""Tests of the transient figures against waveforms with known answers."""

import math

import numpy as np
import pytest

from snel import measure

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def write_wave(path, time, value, level=None):
    if level is None:
        rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, value))
        path.write_text(f"time v(vout)\n{rows}\n")
    else:
        level = np.broadcast_to(level, time.shape)
        rows = "\n".join(f"{t:.12e} {v:.12e} {x:.12e}" for t, v, x in zip(time, value, level))
        path.write_text(f"time v(vout) v(level)\n{rows}\n")
    return str(path)


def decay(time, start, level, size, tau):
    after = np.clip(time - start, 0, None)
    return np.where(time < start, level, level + size * np.exp(-after / tau))


def dip(time, start, size, tau, ramp=0.1e-6):
    """A deviation of the given size reached linearly in ramp, then an exponential return."""
    after = time - start
    rising = size * np.clip(after / ramp, 0, 1)
    return np.where(after < ramp, rising, size * np.exp(-np.clip(after - ramp, 0, None) / tau))


def test_settle_of_exponential():
    time = np.linspace(0, 20e-6, 20001)
    value = decay(time, 2e-6, 1.2, 0.1, 1e-6)
    found = measure.settle_time(time, value, 2e-6, 20e-6, 0.012)
    assert found == pytest.approx(1e-6 * math.log(0.1 / 0.012), rel=1e-3)


def test_settle_sign_does_not_matter():
    time = np.linspace(0, 20e-6, 20001)
    rising = measure.settle_time(time, decay(time, 2e-6, 1.2, -0.1, 1e-6), 2e-6, 20e-6, 0.012)
    falling = measure.settle_time(time, decay(time, 2e-6, 1.2, 0.1, 1e-6), 2e-6, 20e-6, 0.012)
    assert rising == pytest.approx(falling, rel=1e-6)


def test_settle_inside_band_is_zero():
    time = np.linspace(0, 1e-6, 101)
    assert measure.settle_time(time, np.full_like(time, 1.2), 0, 1e-6, 0.012) == 0.0


def test_never_settled_gives_whole_window():
    time = np.linspace(0, 100e-6, 1001)
    value = np.full_like(time, 1.0)
    assert measure.settle_time(time, value, 0, 100e-6, 0.024, level=1.2) == pytest.approx(100e-6)


def test_step_figures_pick_each_edge(tmp_path):
    time = np.linspace(0, 100e-6, 100001)
    value = 1.2 - dip(time, 20e-6, 0.150, 0.5e-6) + dip(time, 60e-6, 0.060, 2e-6)
    figures = measure.step_figures(write_wave(tmp_path / "step.txt", time, value, 1.2), 20e-6, 60e-6, 100e-6, 0.01)
    assert figures["undershoot_mv"] == pytest.approx(150, rel=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(60, rel=1e-3)
    assert figures["settle_up_us"] == pytest.approx(0.1 + 0.5 * math.log(0.150 / 0.012), rel=1e-2)
    assert figures["settle_down_us"] == pytest.approx(0.1 + 2 * math.log(0.060 / 0.012), rel=1e-2)


@pytest.mark.parametrize("first, second", [(0.150, 0.040), (0.040, 0.150)])
def test_step_takes_the_worst_edge(tmp_path, first, second):
    time = np.linspace(0, 100e-6, 100001)
    value = 1.2 - dip(time, 20e-6, first, 0.5e-6) - dip(time, 60e-6, second, 0.5e-6)
    figures = measure.step_figures(write_wave(tmp_path / "step.txt", time, value, 1.2), 20e-6, 60e-6, 100e-6, 0.01)
    assert figures["undershoot_mv"] == pytest.approx(1e3 * max(first, second), rel=1e-3)


def test_startup_time(tmp_path):
    time = np.linspace(0, 100e-6, 10001)
    value = 1.2 * (1 - np.exp(-time / 5e-6))
    figures = measure.startup_figures(write_wave(tmp_path / "start.txt", time, value, 1.2), 100e-6, 0.02)
    assert figures["settle_us"] == pytest.approx(5 * math.log(1.2 / 0.024), rel=1e-3)


def test_startup_band_follows_the_code(tmp_path):
    time = np.linspace(0, 100e-6, 10001)
    value = 0.9 * (1 - np.exp(-time / 5e-6))
    figures = measure.startup_figures(write_wave(tmp_path / "start.txt", time, value, 0.9), 100e-6, 0.02)
    assert figures["settle_us"] == pytest.approx(5 * math.log(1 / 0.02), rel=1e-3)


def test_startup_without_level_fails(tmp_path):
    time = np.linspace(0, 100e-6, 101)
    path = write_wave(tmp_path / "start.txt", time, np.full_like(time, 1.2))
    assert measure.main(["startup", path, "--stop", "100e-6", "--fraction", "0.02"]) == 1


@pytest.mark.parametrize("name", ["garbled_wave.txt", "headless_wave.txt", "absent_wave.txt"])
def test_bad_input_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(f"{CASES}/{name}")
    assert measure.main(["startup", f"{CASES}/{name}", "--stop", "2e-6", "--fraction", "0.02"]) == 1


def test_window_outside_waveform_fails(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    path = write_wave(tmp_path / "short.txt", time, np.full_like(time, 1.2), 1.2)
    with pytest.raises(measure.MeasureError):
        measure.step_figures(path, 2e-6, 6e-6, 100e-6, 0.01)


LINE_WINDOWS = [(20e-6, 60e-6), (60e-6, 100e-6), (140e-6, 180e-6), (180e-6, 220e-6)]


def line_wave(sizes, shift=0.0):
    """A rise or dip at each supply edge, with the settled level moved by shift from the first edge on."""
    time = np.linspace(0, 220e-6, 220001)
    value = 1.2 + shift * (time >= 20e-6)
    for (start, _), size in zip(LINE_WINDOWS, sizes):
        value = value + dip(time, start, size, 1e-6)
    return time, value


def test_line_figures_known_answer(tmp_path):
    time, value = line_wave([0.120, -0.080, 0.030, -0.150])
    figures = measure.line_figures(write_wave(tmp_path / "line.txt", time, value), LINE_WINDOWS, 0.012)
    assert figures["dev_mv"] == pytest.approx(150, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(0.1 + math.log(0.150 / 0.012), rel=1e-2)


@pytest.mark.parametrize("sizes", [[0.150, 0.020, 0.020, 0.020], [0.020, 0.020, 0.020, -0.150]])
def test_line_takes_the_worst_edge(tmp_path, sizes):
    time, value = line_wave(sizes)
    figures = measure.line_figures(write_wave(tmp_path / "line.txt", time, value), LINE_WINDOWS, 0.012)
    assert figures["dev_mv"] == pytest.approx(150, rel=1e-3)


def test_line_deviation_is_from_the_settled_level(tmp_path):
    time, value = line_wave([0.050, 0.0, 0.0, 0.0], shift=0.005)
    figures = measure.line_figures(write_wave(tmp_path / "line.txt", time, value), LINE_WINDOWS, 0.012)
    assert figures["dev_mv"] == pytest.approx(50, rel=1e-3)


def test_line_without_window_fails(tmp_path):
    time, value = line_wave([0.1, 0.1, 0.1, 0.1])
    with pytest.raises(measure.MeasureError):
        measure.line_figures(write_wave(tmp_path / "line.txt", time, value), [], 0.012)


@pytest.mark.parametrize("name", ["garbled_wave.txt", "headless_wave.txt", "absent_wave.txt"])
def test_line_bad_input_fails(name):
    assert measure.main(["line", f"{CASES}/{name}", "--window", "0", "1e-6", "--band", "0.012"]) == 1


CHANGE_WINDOWS = [(20e-6, 60e-6), (60e-6, 100e-6)]


def change_wave(old, new, kick, dip_size, tau=1e-6):
    """A code change at 20 us and back at 60 us: a kick up at each break, an exponential move to each
    level from 1 us later, and a dip below the new level on the way down."""
    time = np.linspace(0, 100e-6, 100001)
    value = np.full_like(time, old)
    level = np.where((time > 20e-6) & (time <= 60e-6), 18 / round(18 / new), 18 / round(18 / old))
    for start, first, second in ((20e-6, old, new), (60e-6, new, old)):
        after = time >= start
        moving = time >= start + 1e-6
        move = second + (first - second) * np.exp(-(time - start - 1e-6) / tau)
        value = np.where(moving, move, value)
        value = value + kick * dip(time, start, 1.0, 0.2e-6) * after
        if second < first:
            value = value - dip_size * dip(time, start + 10e-6, 1.0, 0.5e-6) * after
    return time, value, level


def test_change_excursions_against_old_and_new_levels(tmp_path):
    time, value, level = change_wave(1.5, 0.9, 0.040, 0.120)
    figures = measure.change_figures(write_wave(tmp_path / "change.txt", time, value, level), CHANGE_WINDOWS, 0.01)
    assert figures["overshoot_mv"] == pytest.approx(40, rel=2e-2)
    assert figures["undershoot_mv"] == pytest.approx(120, rel=2e-2)


def test_change_settles_to_the_new_code(tmp_path):
    time, value, level = change_wave(0.9, 1.5, 0.0, 0.0, tau=2e-6)
    figures = measure.change_figures(write_wave(tmp_path / "change.txt", time, value, level), CHANGE_WINDOWS, 0.01)
    assert figures["settle_up_us"] == pytest.approx(1 + 2 * math.log(0.6 / 0.015), rel=1e-2)
    assert figures["settle_down_us"] == pytest.approx(1 + 2 * math.log(0.6 / 0.009), rel=1e-2)


def test_change_without_a_change_fails(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    path = write_wave(tmp_path / "change.txt", time, np.full_like(time, 1.2), 1.2)
    with pytest.raises(measure.MeasureError):
        measure.change_figures(path, CHANGE_WINDOWS, 0.01)


def test_change_without_window_or_level_fails(tmp_path):
    time, value, level = change_wave(1.5, 0.9, 0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.change_figures(write_wave(tmp_path / "change.txt", time, value, level), [], 0.01)
    bare = write_wave(tmp_path / "bare.txt", time, value)
    assert measure.main(["change", bare, "--window", "20e-6", "60e-6", "--fraction", "0.01"]) == 1


def test_short_current_and_settle(tmp_path):
    time = np.linspace(0, 20e-6, 20001)
    current = np.where(time < 2.5e-6, 0.0, 12.0 + 8.0 * np.exp(-(time - 2.5e-6) / 0.3e-6))
    path = tmp_path / "short.txt"
    path.write_text("time short_ma\n" + "\n".join(f"{t:.12e} {i:.12e}" for t, i in zip(time, current)) + "\n")
    figures = measure.short_figures(str(path), 2e-6, 20e-6, 0.05)
    assert figures["current_ma"] == pytest.approx(12.0, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(0.5 + 0.3 * math.log(8.0 / 0.6), rel=1e-2)


def test_short_without_current_fails(tmp_path):
    time = np.linspace(0, 20e-6, 201)
    path = tmp_path / "short.txt"
    path.write_text("time short_ma\n" + "\n".join(f"{t:.12e} 0" for t in time) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.short_figures(str(path), 2e-6, 20e-6, 0.05)
    assert measure.main(["short", str(path), "--start", "2e-6", "--stop", "20e-6", "--fraction", "0.05"]) == 1


RELEASE_WINDOW, FAST_WINDOW = (15e-6, 70e-6), (85e-6, 140e-6)


def release_wave(code, slow, fast):
    """vout held low by the short, then a bump of the given size above the code after each opening."""
    time = np.linspace(0, 140e-6, 140001)
    value = np.full_like(time, code)
    for (start, stop), size in ((RELEASE_WINDOW, slow), (FAST_WINDOW, fast)):
        shorted = (time >= start - 13e-6) & (time < start + 1e-6)
        value = np.where(shorted, 0.05, value)
        value = value + size * dip(time, start + 1e-6, 1.0, 2e-6) * (time >= start + 1e-6)
    return time, value


@pytest.mark.parametrize("slow, fast", [(0.080, 0.030), (0.030, 0.080)])
def test_release_figures_of_each_opening(tmp_path, slow, fast):
    time, value = release_wave(1.5, slow, fast)
    figures = measure.release_figures(write_wave(tmp_path / "release.txt", time, value, 1.5),
                                      RELEASE_WINDOW, FAST_WINDOW, 0.02)
    assert figures["overshoot_mv"] == pytest.approx(1e3 * slow, rel=1e-2)
    assert figures["fast_overshoot_mv"] == pytest.approx(1e3 * fast, rel=1e-2)
    assert figures["settle_us"] == pytest.approx(1.1 + 2 * math.log(slow / 0.03), rel=1e-2)
    assert figures["fast_settle_us"] == pytest.approx(1.1 + 2 * math.log(fast / 0.03), rel=1e-2)


def test_release_under_the_code_rises_by_zero(tmp_path):
    time, value = release_wave(1.2, -0.050, -0.010)
    figures = measure.release_figures(write_wave(tmp_path / "release.txt", time, value, 1.2),
                                      RELEASE_WINDOW, FAST_WINDOW, 0.02)
    assert figures["overshoot_mv"] == 0.0
    assert figures["settle_us"] == pytest.approx(1.1 + 2 * math.log(0.050 / 0.024), rel=1e-2)
    assert figures["fast_settle_us"] == pytest.approx(1.0, rel=1e-2)


def test_release_without_level_fails(tmp_path):
    time, value = release_wave(1.2, 0.05, 0.05)
    bare = write_wave(tmp_path / "release.txt", time, value)
    assert measure.main(["release", bare, "--window", "15e-6", "70e-6", "--fast", "85e-6", "140e-6",
                         "--fraction", "0.02"]) == 1
