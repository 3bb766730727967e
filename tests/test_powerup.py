# ---------------------------------------------------------------------------
# test_powerup.py  Power-up figures from synthetic waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from pelta import modesbench, powerup, stepbench, topbench
from pelta.settling import LSB


def bump(height, at=2.0, width=1.0, base=1.0):
    """BASE with a triangle of HEIGHT on top, centred at AT, from t = 0 to 6."""
    time = np.array([0.0, at - width / 2, at, at + width / 2, 6.0])
    return time, np.array([base, base, base + height, base, base])


# ---------------------------------------------------------------- rise above a level

def test_rise_above_reads_the_height_of_a_bump():
    time, value = bump(0.02)
    assert powerup.rise_above(time, value, 0.0, 6.0, 1.0) == pytest.approx(0.02)
    assert powerup.rise_above(time, value, 0.0, 6.0, 1.01) == pytest.approx(0.01)


def test_rise_above_is_zero_below_the_level():
    time, value = bump(-0.3)
    assert powerup.rise_above(time, value, 0.0, 6.0, 1.0) == 0.0


def test_rise_above_sees_only_its_window():
    time, value = bump(0.02, at=4.0)
    assert powerup.rise_above(time, value, 0.0, 3.0, 1.0) == 0.0
    # half way down the triangle's rising side
    assert powerup.rise_above(time, value, 0.0, 3.75, 1.0) == pytest.approx(0.01)


def test_the_higher_of_two_bumps_counts_in_either_order():
    time = np.array([0.0, 1.0, 1.5, 2.0, 3.0, 3.5, 4.0, 6.0])
    first = np.array([0.0, 0.0, 0.004, 0.0, 0.0, 0.009, 0.0, 0.0])
    second = np.array([0.0, 0.0, 0.009, 0.0, 0.0, 0.004, 0.0, 0.0])
    assert powerup.rise_above(time, first, 0.0, 6.0, 0.0) == pytest.approx(0.009)
    assert powerup.rise_above(time, second, 0.0, 6.0, 0.0) == pytest.approx(0.009)


def test_a_window_outside_the_waveform_fails():
    time, value = bump(0.02)
    with pytest.raises(ValueError):
        powerup.rise_above(time, value, 0.0, 7.0, 1.0)
    with pytest.raises(ValueError):
        powerup.rise_above(time, value, 3.0, 2.0, 1.0)


def test_a_garbled_waveform_fails():
    with pytest.raises(ValueError):
        powerup.rise_above([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.0, 1.0, 0.0)
    with pytest.raises(ValueError):
        powerup.rise_above([0.0, 1.0], [0.0, float("nan")], 0.0, 1.0, 0.0)


# ---------------------------------------------------------------- time to the held level

def test_held_time_of_an_exponential_approach():
    time = np.linspace(0, 30e-6, 30001)
    value = 1.9 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / 1e-6))
    # 1.9 exp(-t / tau) = 0.5 LSB at t = tau ln(1.9 / 0.5 LSB), from the ramp's end at 1 us
    expected = 2e-6 + 1e-6 * np.log(1.9 / (0.5 * LSB)) - 1e-6
    assert powerup.held_time(time, value, 1e-6, 30e-6, 1.9) == pytest.approx(expected, rel=1e-3)


def test_held_time_counts_the_last_departure():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 10.0])
    value = np.array([0.0, 1.0, 1.0, 1.2, 1.0, 1.0])
    # back within 0.5 LSB of 1.0 just after t = 4, 3 after the start at 1
    assert powerup.held_time(time, value, 1.0, 10.0, 1.0) == pytest.approx(3.0, abs=0.01)


def test_an_output_that_never_reaches_its_level_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(ValueError):
        powerup.held_time(time, np.full_like(time, 0.99), 1.0, 10.0, 1.0)


# ---------------------------------------------------------------- inrush

def test_inrush_of_a_triangle_pulse():
    time = np.array([0.0, 1e-6, 1.5e-6, 2e-6, 5e-6])
    current = np.array([0.0, 0.0, 100e-6, 0.0, 0.0])
    peak, charge = powerup.inrush(time, current, 0.0, 5e-6)
    assert peak == pytest.approx(100e-6)
    assert charge == pytest.approx(0.5 * 100e-6 * 1e-6)


def test_inrush_takes_only_its_window():
    time = np.array([0.0, 1e-6, 1.5e-6, 2e-6, 5e-6])
    current = np.array([0.0, 0.0, 100e-6, 0.0, 0.0])
    peak, charge = powerup.inrush(time, current, 0.0, 1.5e-6)
    assert peak == pytest.approx(100e-6)
    assert charge == pytest.approx(0.25 * 100e-6 * 1e-6)


# ---------------------------------------------------------------- bench figures

def ramp(points=4001, stop=stepbench.RAMP_STOP):
    return np.linspace(0, stop, points)


def test_ramp_lines_read_the_bump_and_the_release():
    time = ramp()
    level = 1.9
    vout = np.where(time < 12e-6, 0.0, level * (1 - np.exp(-(time - 12e-6) / 0.5e-6)))
    vout = vout + np.where((time > 20e-6) & (time < 21e-6), 0.003, 0.0)
    release = np.where(time >= 12e-6, 3.3, 0.0)
    lines = stepbench.ramp_lines(time, vout, np.zeros_like(time), release, level, 3.3)
    figures = dict(line.split(" = ") for line in lines.splitlines())
    assert float(figures["ramp_above_mv"]) == pytest.approx(3.0, abs=0.05)
    assert float(figures["ramp_release_us"]) == pytest.approx(12.0, abs=0.02)
    # back within 0.5 LSB at the end of the bump, 11 us after the ramp
    assert float(figures["ramp_settle_us"]) == pytest.approx(11.0, abs=0.02)


def test_ramp_lines_fail_without_a_release():
    time = ramp()
    with pytest.raises(ValueError):
        stepbench.ramp_lines(time, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time), 0.0, 3.3)


def test_powerup_lines_take_code_0_against_avss_and_the_held_code_against_its_level():
    time = np.linspace(0, modesbench.PD_STOP, 29001)
    update = 2.5e-6
    held = 1.9
    # 4 mV while code 0 is held, then 2 mV past the held level
    vout = np.where(time < 3e-6, 0.0, held)
    vout = vout + np.where((time > 1.5e-6) & (time < 2e-6), 0.004, 0.0)
    vout = vout + np.where((time > 6e-6) & (time < 7e-6), 0.002, 0.0)
    waves = {"v(vout)": vout, "i(vavdd)": np.zeros_like(time),
             "v(xmacro.xcore.release)": np.where(time > 5.1e-6, 3.3, 0.0), "v(avdd)": np.full_like(time, 3.3)}
    figures = dict(line.split(" = ") for line in modesbench.powerup_lines(time, waves, held).splitlines())
    assert float(figures["powerup_code0_mv"]) == pytest.approx(4.0, abs=0.01)
    assert float(figures["powerup_above_mv"]) == pytest.approx(2.0, abs=0.01)
    assert float(figures["powerup_over_mv"]) == pytest.approx(4.0, abs=0.01)
    assert float(figures["release_us"]) == pytest.approx(5.1 - topbench.RAMP[1] * 1e6, abs=0.01)
    assert float(figures["powerup_us"]) == pytest.approx(7.0 - topbench.RAMP[1] * 1e6, abs=0.01)


def test_closed_switches_follow_a_ramping_avdd():
    avdd = np.array([0.0, 1.0, 2.0, 3.3])
    low = np.zeros(4)
    tracking = avdd - 0.1
    lagging = np.array([0.0, 1.0, 1.5, 3.3])
    assert modesbench.closed_switches([low], [tracking], avdd) == 0
    assert modesbench.closed_switches([low], [lagging], avdd) == 1
    # against the final AVDD alone, the tracking gate would count as closed
    assert modesbench.closed_switches([low], [tracking], 3.3) == 1


def test_release_time_ignores_an_avdd_too_low_to_drive():
    time = np.linspace(0, 10e-6, 1001)
    avdd = np.clip((time - 0.1e-6) / 1e-6, 0, 1) * 3.3
    # the release line sits at AVDD / 2 + 1 mV from the start, as at an
    # AVDD of a few millivolts, and rises at 5 us
    early = np.where(time < 5e-6, avdd / 2 + 1e-3, avdd)
    assert modesbench.release_time(time, early, avdd) == pytest.approx(
        (0.1e-6 + modesbench.DRIVE_LEVEL / 3.3 * 1e-6) - topbench.RAMP[1], abs=2e-8)
    late = np.where(time < 5e-6, 0.0, avdd)
    assert modesbench.release_time(time, late, avdd) == pytest.approx(5e-6 - topbench.RAMP[1], abs=2e-8)
    with pytest.raises(ValueError):
        modesbench.release_time(time, np.zeros_like(time), avdd)


def spikes(heights, times):
    """An idle AVDD current of 20 uA with a 10 ns triangle of each height at each time."""
    time = np.linspace(0, modesbench.PD_STOP, 290001)
    current = np.full_like(time, 20e-6)
    for height, at in zip(heights, times):
        current += height * np.clip(1 - np.abs(time - at) / 10e-9, 0, None)
    return time, current


def test_entry_peak_reads_the_spike_after_pd_rises():
    entry = modesbench.PD_HIGH + 20e-9
    time, current = spikes([4e-3], [entry])
    assert modesbench.entry_peak(time, current) == pytest.approx(4.02e-3, rel=1e-3)


def test_entry_peak_ignores_the_power_up_and_the_wake():
    inside = modesbench.PD_HIGH + 20e-9
    time, current = spikes([2e-3, 1e-4, 3e-3], [5e-6, inside, modesbench.PD_LOW + 50e-9])
    assert modesbench.entry_peak(time, current) == pytest.approx(1.2e-4, rel=1e-2)


def test_entry_peak_takes_the_higher_of_two_spikes_in_either_order():
    early, late = modesbench.PD_HIGH + 20e-9, modesbench.PD_HIGH + 300e-9
    for heights in ([1e-3, 3e-3], [3e-3, 1e-3]):
        time, current = spikes(heights, [early, late])
        assert modesbench.entry_peak(time, current) == pytest.approx(3.02e-3, rel=1e-3)


def test_entry_peak_fails_on_a_short_or_garbled_waveform():
    time, current = spikes([1e-3], [modesbench.PD_HIGH + 20e-9])
    short = time < modesbench.PD_HIGH + 0.2e-6
    with pytest.raises(ValueError):
        modesbench.entry_peak(time[short], current[short])
    current[np.searchsorted(time, modesbench.PD_HIGH + 0.1e-6)] = float("nan")
    with pytest.raises(ValueError):
        modesbench.entry_peak(time, current)
