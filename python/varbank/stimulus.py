"""PWL text for the pins of a bench, from an access sequence."""
from .patterns import EDGE_NS, PERIOD_NS, clock_rise_ns, input_change_ns


def pwl(levels, changes):
    """PWL points for a pin that takes levels[k] (0 or 1) from changes[k] on."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], changes[1:]):
        if level != points[-1][1]:
            points.append((start, points[-1][1]))
            points.append((start + EDGE_NS, level))
    return " ".join(f"{time:g}n {'{vdd}' if level else '0'}" for time, level in points)


def clock(count):
    points = ["0 0"]
    for index in range(count):
        rise = clock_rise_ns(index)
        fall = rise + PERIOD_NS / 2
        points += [f"{rise:g}n 0", f"{rise + EDGE_NS:g}n {{vdd}}", f"{fall:g}n {{vdd}}", f"{fall + EDGE_NS:g}n 0"]
    return " ".join(points)


def pin(name, text):
    return [f"v{name} {name}_s 0 pwl({text})", f"r{name} {name}_s {name} 1k"]


def static_pin(name, level):
    return [f"v{name} {name}_s 0 {'{vdd}' if level else '0'}", f"r{name} {name}_s {name} 1k"]


def data_levels(cycles, bit, word_in_reads=None):
    """Levels of one data pin, cycle by cycle.

    The pin carries the written word in write cycles and keeps it in idle cycles.
    In reads it keeps it too or, where word_in_reads is given, carries that word.
    """
    levels, held = [], 0
    for cycle in cycles:
        if cycle.ce and cycle.we:
            held = (cycle.data >> bit) & 1
        reading = cycle.ce and not cycle.we
        levels.append((word_in_reads >> bit) & 1 if reading and word_in_reads is not None else held)
    return levels


def access_pins(cycles, data_pins, word_in_reads=None):
    """Lines for clk, ce, we, a0..a3 and the data pins, all through 1 kohm with 100 ps edges.

    The data pins follow data_levels.
    """
    changes = [input_change_ns(index) for index in range(len(cycles))]
    lines = pin("clk", clock(len(cycles)))
    lines += pin("ce", pwl([cycle.ce for cycle in cycles], changes))
    lines += pin("we", pwl([cycle.we for cycle in cycles], changes))
    for bit in range(4):
        lines += pin(f"a{bit}", pwl([(cycle.address >> bit) & 1 for cycle in cycles], changes))
    for bit, name in enumerate(data_pins):
        lines += pin(name, pwl(data_levels(cycles, bit, word_in_reads), changes))
    return lines


def trim_pins(code):
    lines = []
    for bit in range(3):
        lines += static_pin(f"trim{bit}", (code >> bit) & 1)
    return lines
