"""Read capture of one column at every trim code, each read starting with dout opposite.

Both reads are judged at the master's closing edge, where the latch's own saeb falls through
Va/2 and shuts the master's input pull-down. The 0-read's margin runs from the master's
resolution (m2 through Va/2 toward the value held after a 0 is captured) to that edge. The
master follows the precharged bitline before every read, so a 1-read needs no resolution and
is judged by voltage instead: the bitline above the sense trip at that edge. Each margin must
agree in sign with what dout did.
"""
from dataclasses import dataclass

from . import waveform
from .patterns import EDGE_NS, NOMINAL_CODE

CODES = 8
SETUP_CODE = CODES - 1
ZERO_ROW = 0
ONE_ROW = 1
FIRST_READ_NS = 2.0
# The latest closing of the master, at code 7, came 3.2 ns after the phase started and the
# replica bitline took 4.2 ns of precharge to reach PRECHARGED_SHARE of Va (ss_cold, -40 C,
# samples 1 and 2, `signoff sim` on 2026-12-25); the phase and the precharge leave about twice that.
PHASE_NS = 6.0
PRECHARGE_NS = 9.0
SLOT_NS = PHASE_NS + PRECHARGE_NS
# the lowest code whose reads count against the project's row
UPPER_CODE = NOMINAL_CODE - 1
# a bitline that has not recovered this share of Va by the next read was not precharged
PRECHARGED_SHARE = 0.97


@dataclass(frozen=True)
class Read:
    code: int
    row: int
    expected: int
    judged: bool


def reads():
    """A setup read of the 1 row, then at each code a 0-read and a 1-read.

    Each judged read starts with dout holding the value opposite to the one it reads, left by
    the read before it. Below UPPER_CODE, where a 0-read may be lost by design, a setup read of
    the 0 row at the top code, where every read is right, comes between the two, so that the
    1-read still starts from a 0. From UPPER_CODE up a wrong read already fails the project's
    row, so the reads follow one another with no setup read; the read after a wrong one there
    starts with its own value and is counted wrong (see judge).
    """
    sequence = [Read(SETUP_CODE, ONE_ROW, 1, False)]
    for code in range(CODES):
        setup = [Read(SETUP_CODE, ZERO_ROW, 0, False)] if code < UPPER_CODE else []
        sequence += [Read(code, ZERO_ROW, 0, True), *setup, Read(code, ONE_ROW, 1, True)]
    return sequence


def phase_start_ns(index):
    return FIRST_READ_NS + index * SLOT_NS


def input_change_ns(index):
    """Row select and trim pins change halfway through the precharge before read index."""
    return phase_start_ns(index) - PRECHARGE_NS / 2


def stop_ns(count):
    return phase_start_ns(count)


def step_points(levels, changes, high="{vdd}"):
    """PWL text of a 0/1 pin that takes levels[k] from changes[k] on, 100 ps edges."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], changes[1:]):
        if level != points[-1][1]:
            points += [(start, points[-1][1]), (start + EDGE_NS, level)]
    return " ".join(f"{time:g}n {high if level else '0'}" for time, level in points)


def read_phase_points(count):
    """PWL text of rdb, low during each read phase."""
    points = ["0 {vdd}"]
    for index in range(count):
        start = phase_start_ns(index)
        points += [f"{start:g}n {{vdd}}", f"{start + EDGE_NS:g}n 0",
                   f"{start + PHASE_NS:g}n 0", f"{start + PHASE_NS + EDGE_NS:g}n {{vdd}}"]
    return " ".join(points)


# the bisection's bracket, as shares of Va, and its halvings: 0.6 Va / 2**14 is under 70 uV at 1.8 V
TRIP_LOW_SHARE, TRIP_HIGH_SHARE = 0.25, 0.85
TRIP_HALVINGS = 14


def trip_resolution(va):
    """Width of the trip's bracket after TRIP_HALVINGS halvings at supply va."""
    return (TRIP_HIGH_SHARE - TRIP_LOW_SHARE) * va / 2 ** TRIP_HALVINGS


def trip_from_bisection(text, va):
    """The rbl level at which the sense inverter's output falls through Va/2, from the deck's bisection.

    text holds the inverter's output at the bracket's two ends and the final bracket, as the
    deck writes it: s at the low end, s at the high end, the bracket's low and high rbl level.
    """
    words = text.split()
    if len(words) != 4:
        raise ValueError(f"the trip bisection wrote {len(words)} numbers, expected 4")
    s_low, s_high, low, high = map(float, words)
    if not s_low > va / 2 > s_high:
        raise ValueError(f"the sense inverter gives {s_low:.4g} V and {s_high:.4g} V at the ends of the trip "
                         f"bracket, which do not straddle Va/2")
    if not TRIP_LOW_SHARE * va <= low < high <= TRIP_HIGH_SHARE * va:
        raise ValueError(f"the trip bracket {low:.5g}..{high:.5g} V lies outside the searched range")
    # ngspice prints each level to six digits, about 5 uV here, so the bracket may end a little wider
    if high - low > 2 * trip_resolution(va):
        raise ValueError(f"the trip bracket {low:.5g}..{high:.5g} V was not halved {TRIP_HALVINGS} times")
    return (low + high) / 2


def value_at(time, values, moment):
    """Linear interpolation of values at moment, which must lie inside the waveform."""
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:.4g} s lies outside the waveform {time[0]:.4g}..{time[-1]:.4g} s")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            fraction = 0.0 if span == 0 else (moment - time[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def first_in(events, start, stop):
    inside = [moment for moment in events if start <= moment <= stop]
    return inside[0] if inside else None


@dataclass
class Outcome:
    read: Read
    right: bool
    margin: float
    closing_s: float
    # the read started with dout holding its own value, after a wrong read before it
    unstarted: bool = False


def zero_level_high(time, m2, va, sequence=None):
    """Whether m2 sits high while the master holds a 0, from the setup reads of the 0 row.

    m2 is read just before each such phase ends, with sae high and the master closed.
    """
    sequence = sequence or reads()
    levels = set()
    for index, read in enumerate(sequence):
        if not read.judged and read.expected == 0:
            end = (phase_start_ns(index) + PHASE_NS) * 1e-9
            levels.add(value_at(time, m2, end - 0.1e-9) > va / 2)
    if len(levels) != 1:
        raise ValueError("m2 does not hold one level across the setup reads of a 0")
    return levels.pop()


def judge(time, va, rd, sae, saeb, rbl, m2, q, trip_v, replica, sequence=None):
    """Outcome of every read in the sequence; raises where the bench's own conditions fail.

    A read must start with q opposite to its value (a setup read excepted), the bitline and
    the sense delay's replica bitline precharged, and sae must rise and saeb fall within its
    phase. The 0-read's margin is in seconds and the 1-read's in volts, both positive when the
    read has margin.
    """
    sequence = sequence or reads()
    half = va / 2
    outcomes = []
    rd_rises = waveform.crossings(time, rd, half, +1)
    sae_rises = waveform.crossings(time, sae, half, +1)
    closings = waveform.crossings(time, saeb, half, -1)
    master_zero = waveform.crossings(time, m2, half, -1 if not zero_level_high(time, m2, va, sequence) else +1)
    for index, read in enumerate(sequence):
        start = phase_start_ns(index) * 1e-9
        end = start + PHASE_NS * 1e-9
        slot_end = start + SLOT_NS * 1e-9
        label = f"read {index} (row {read.row} at code {read.code})"

        rise = first_in(rd_rises, start, end)
        if rise is None:
            raise ValueError(f"{label}: rd does not rise in its phase")
        sae_time = first_in(sae_rises, rise, end)
        if sae_time is None:
            raise ValueError(f"{label}: sae does not rise in its phase")
        closing = first_in(closings, sae_time, end)
        if closing is None:
            raise ValueError(f"{label}: saeb does not fall in its phase")
        for name, trace in (("rbl", rbl), ("the replica bitline", replica)):
            if value_at(time, trace, rise) < PRECHARGED_SHARE * va:
                raise ValueError(f"{label}: {name} is not precharged when rd rises")
        before = value_at(time, q, rise) > half
        after = value_at(time, q, min(slot_end, time[-1]) - 0.05e-9) > half
        unstarted = read.judged and before == bool(read.expected)
        if unstarted and not (index and outcomes[-1].read.judged and not outcomes[-1].right):
            raise ValueError(f"{label}: dout already holds {read.expected} when the read starts")

        if read.expected == 0:
            resolved = first_in(master_zero, rise, end)
            # an unresolved master is given the whole phase, so its margin is a bound
            margin = closing - (resolved if resolved is not None else end)
        else:
            margin = value_at(time, rbl, closing) - trip_v
        # a read that could not start from the opposite value shows nothing of its own, so it is
        # counted wrong; it follows a wrong read, which fails the row already
        outcomes.append(Outcome(read, after == bool(read.expected) and not unstarted, margin, closing, unstarted))
    return outcomes


def disagreements(outcomes):
    """Judged reads whose margin and outcome differ in sign; a read that could not start is left out."""
    return [outcome for outcome in outcomes
            if outcome.read.judged and not outcome.unstarted and (outcome.margin > 0) != outcome.right]


def figures(outcomes):
    """Printed figures: each code's margins and wrong reads, the upper codes' wrong reads and the lowest right code.

    A failed setup read breaks the sequence that the next reads rely on, so it raises.
    """
    for outcome in outcomes:
        if not outcome.read.judged and not outcome.right:
            raise ValueError(f"setup read of row {outcome.read.row} at code {outcome.read.code} is wrong")
    by_code = {}
    for outcome in outcomes:
        if outcome.read.judged:
            by_code.setdefault(outcome.read.code, {})[outcome.read.expected] = outcome
    if sorted(by_code) != list(range(CODES)) or any(sorted(pair) != [0, 1] for pair in by_code.values()):
        raise ValueError("the sequence does not hold a 0-read and a 1-read at every code")

    values = {}
    for code in range(CODES):
        zero, one = by_code[code][0], by_code[code][1]
        values[f"margin0_c{code}_ns"] = zero.margin * 1e9
        values[f"margin1_c{code}_mv"] = one.margin * 1e3
        values[f"wrong0_c{code}"] = int(not zero.right)
        values[f"wrong1_c{code}"] = int(not one.right)
        # a read that started with its own value is counted wrong above; these say which
        values[f"unstarted0_c{code}"] = int(zero.unstarted)
        values[f"unstarted1_c{code}"] = int(one.unstarted)
    values["wrong_reads_upper"] = sum(values[f"wrong{kind}_c{code}"]
                                      for code in range(UPPER_CODE, CODES) for kind in (0, 1))
    right = [not (values[f"wrong0_c{code}"] or values[f"wrong1_c{code}"]) for code in range(CODES)]
    lowest = None
    for code in range(CODES - 1, -1, -1):
        if not right[code]:
            break
        lowest = code
    if lowest is not None:
        values["lowest_right_code"] = lowest
    return values
