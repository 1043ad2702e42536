"""Access sequence and pin waveforms of the column bench."""
from .patterns import EDGE_NS, IDLE_CYCLES, PERIOD_NS, Cycle, clock_rise_ns

ROWS = 16
END_ROWS = (0, ROWS - 1)

# phase edges after the cycle's clock edge, as the control block places them
ENABLE_NS = 2.0
WORDLINE_NS = 2.2
SENSE_NS = 4.2
PHASE_END_NS = PERIOD_NS / 2
DISABLE_NS = PHASE_END_NS + 0.2


def column_rw_cycles():
    """Each end row written and read with both values while every other row holds the opposite.

    A stored 0 discharges rbl, so reading a 1 is hardest with 15 leaking neighbours at 0,
    and reading a 0 is slowest with none of them helping.
    """
    cycles = [Cycle(0, 0, 0, 0)] * IDLE_CYCLES
    for value in (0, 1):
        cycles += [Cycle(1, 1, row, 1 - value) for row in range(ROWS)]
        for row in END_ROWS:
            cycles += [Cycle(1, 1, row, value), Cycle(1, 0, row, value), Cycle(1, 1, row, 1 - value)]
    return cycles


def windows(cycles, selected, start_ns, end_ns):
    """High intervals of a pin that is raised in the selected cycles."""
    return [(clock_rise_ns(index) + start_ns, clock_rise_ns(index) + end_ns)
            for index, cycle in enumerate(cycles) if selected(cycle)]


def pulses(intervals, level):
    """PWL text of a pin that sits at 0 and rises to level over each interval, 100 ps edges."""
    points = ["0 0"]
    for start, end in intervals:
        points += [f"{start:g}n 0", f"{start + EDGE_NS:g}n {level}", f"{end:g}n {level}", f"{end + EDGE_NS:g}n 0"]
    return " ".join(points)


def data_pulses(cycles, level):
    """The data pin changes mid-way through the low phase before each write."""
    intervals, held, start = [], 0, None
    for index, cycle in enumerate(cycles):
        if not (cycle.ce and cycle.we) or cycle.data == held:
            continue
        change = clock_rise_ns(index) - PERIOD_NS / 4
        if cycle.data:
            start = change
        else:
            intervals.append((start, change))
        held = cycle.data
    if held:
        intervals.append((start, clock_rise_ns(len(cycles))))
    return pulses(intervals, level)


def column_pins(cycles):
    """Source lines for the column's wordlines and control pins."""
    lines = []
    writing = lambda cycle: cycle.ce and cycle.we  # noqa: E731
    reading = lambda cycle: cycle.ce and not cycle.we  # noqa: E731
    for kind, selected in (("wwl", writing), ("rwl", reading)):
        for row in range(ROWS):
            chosen = windows(cycles, lambda cycle: selected(cycle) and cycle.address == row,
                             WORDLINE_NS, PHASE_END_NS)
            text = f"pwl({pulses(chosen, '{vmax}')})" if chosen else "0"
            lines += [f"v{kind}{row} {kind}{row}_s 0 {text}", f"r{kind}{row} {kind}{row}_s {kind}{row} 300"]
    logic = {
        "d": data_pulses(cycles, "{vdd}"),
        "we_en": pulses(windows(cycles, writing, ENABLE_NS, DISABLE_NS), "{vdd}"),
        "pre_b": pulses(windows(cycles, reading, ENABLE_NS, DISABLE_NS), "{vdd}"),
        "sae": pulses(windows(cycles, reading, SENSE_NS, PHASE_END_NS), "{vdd}"),
    }
    for name, text in logic.items():
        lines += [f"v{name} {name}_s 0 pwl({text})", f"r{name} {name}_s {name} 1k"]
    return lines
