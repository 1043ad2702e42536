"""Timing and power measurements on transient waveforms."""


def crossings(time, values, level, direction=0):
    """Times where values cross level, linearly interpolated.

    direction is +1 for rising, -1 for falling and 0 for both.
    """
    if len(time) != len(values):
        raise ValueError("time and values differ in length")
    found = []
    for index in range(1, len(time)):
        before = values[index - 1] - level
        after = values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (rising and direction >= 0) or (falling and direction <= 0):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def settling_delays(edges, events, window):
    """Time from each edge to the last event within window after it, None where there is none."""
    delays = []
    for edge in edges:
        later = [event - edge for event in events if 0 < event - edge <= window]
        delays.append(max(later) if later else None)
    return delays


def average_supply_power(time, supplies, start, stop):
    """Mean power delivered by supply sources between start and stop.

    supplies holds (volts, currents), with currents as ngspice reports a
    voltage source: positive into its positive terminal, so a source that
    delivers power shows a negative current.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start}..{stop} lies outside the waveform {time[0]}..{time[-1]}")
    energy = 0.0
    for volts, currents in supplies:
        if len(currents) != len(time):
            raise ValueError("time and current differ in length")
        energy += -volts * _integral(time, currents, start, stop)
    power = energy / (stop - start)
    if power <= 0:
        raise ValueError(f"supplies absorb {-power:.3g} W on average: check the current sign")
    return power


def _value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def _integral(time, values, start, stop):
    points = [(start, _value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, _value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
