import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from varbank import waveform  # noqa: E402


def ramp(start, stop, low, high, points=101):
    time = [start + (stop - start) * k / (points - 1) for k in range(points)]
    values = [low + (high - low) * k / (points - 1) for k in range(points)]
    return time, values


def test_rising_and_falling_crossings():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert waveform.crossings(time, values, 0.25, +1) == pytest.approx([0.25])
    assert waveform.crossings(time, values, 0.25, -1) == pytest.approx([2.75])
    assert waveform.crossings(time, values, 0.25) == pytest.approx([0.25, 2.75])


def test_crossing_on_a_ramp_interpolates():
    time, values = ramp(1e-9, 2e-9, 0.0, 1.3)
    assert waveform.crossings(time, values, 0.65, +1) == pytest.approx([1.5e-9], rel=1e-6)
    assert waveform.crossings(time, values, 0.65, -1) == []


def test_delay_takes_the_last_event_after_each_edge():
    edges = [10.0, 30.0, 50.0]
    events = [4.0, 13.0, 14.0, 36.0, 75.0]
    assert waveform.settling_delays(edges, events, 20.0) == [4.0, 6.0, None]


def test_power_from_a_delivering_source():
    time = [0.0, 1e-6, 2e-6]
    delivering = [-1e-3, -1e-3, -1e-3]
    power = waveform.average_supply_power(time, [(1.3, delivering)], 0.0, 2e-6)
    assert power == pytest.approx(1.3e-3)


def test_power_sums_both_rails_with_their_own_volts():
    time = [0.0, 1e-6]
    va_current = [-100e-6, -100e-6]
    vmax_current = [-10e-6, -10e-6]
    power = waveform.average_supply_power(time, [(1.3, va_current), (1.8, vmax_current)], 0.0, 1e-6)
    assert power == pytest.approx(1.3 * 100e-6 + 1.8 * 10e-6)


def test_power_averages_a_pulse_over_the_window():
    time = [0.0, 1e-9, 1e-9 + 1e-15, 2e-9, 2e-9 + 1e-15, 20e-9]
    current = [0.0, 0.0, -2e-3, -2e-3, 0.0, 0.0]
    power = waveform.average_supply_power(time, [(1.0, current)], 0.0, 20e-9)
    assert power == pytest.approx(2e-3 / 20, rel=1e-3)


def test_returned_charge_lowers_the_average():
    time = [0.0, 1.0, 1.0 + 1e-9, 2.0]
    current = [-3e-3, -3e-3, 1e-3, 1e-3]
    power = waveform.average_supply_power(time, [(1.0, current)], 0.0, 2.0)
    assert power == pytest.approx(1e-3, rel=1e-6)


def test_absorbing_supply_is_an_error():
    time = [0.0, 1.0]
    with pytest.raises(ValueError, match="sign"):
        waveform.average_supply_power(time, [(1.3, [1e-3, 1e-3])], 0.0, 1.0)


def test_window_outside_the_waveform_is_an_error():
    with pytest.raises(ValueError):
        waveform.average_supply_power([0.0, 1.0], [(1.0, [-1.0, -1.0])], 0.5, 2.0)
