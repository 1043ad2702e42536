"""Access sequences of the whole-macro bench and their expected read data."""
from dataclasses import dataclass

WORDS = 16
BITS = 16
PERIOD_NS = 20.0
CLOCK_RISE_NS = 5.0
EDGE_NS = 0.1
IDLE_CYCLES = 2
STANDBY_NS = 100.0

# 16 distinct words whose 16 columns are distinct too, and no column is
# another's complement, so an aliased address or crossed data bit changes the read
DISTINCT_WORDS = (
    0xA09F, 0x953F, 0xF29D, 0x0FD6, 0x93BD, 0x95E6, 0x658C, 0x0CB1,
    0xF9EB, 0x3898, 0x0BEC, 0x8E81, 0xDBC4, 0x2217, 0x4A23, 0x6B4C,
)


@dataclass(frozen=True)
class Cycle:
    ce: int
    we: int
    address: int
    data: int


def checkerboard(address):
    return 0x5555 if address % 2 == 0 else 0xAAAA


def inverse_checkerboard(address):
    return checkerboard(address) ^ 0xFFFF


def distinct(address):
    return DISTINCT_WORDS[address]


# every corner runs the checkerboards, the typical corner alone the distinct words
CORNER_PATTERNS = (checkerboard, inverse_checkerboard)
TYPICAL_PATTERNS = (distinct,)


def write_read_cycles(patterns):
    """Idle cycles, then each pattern written and read back in address order."""
    cycles = [Cycle(0, 0, 0, 0)] * IDLE_CYCLES
    for pattern in patterns:
        cycles += [Cycle(1, 1, address, pattern(address)) for address in range(WORDS)]
        cycles += [Cycle(1, 0, address, pattern(address)) for address in range(WORDS)]
    return cycles


def macro_rw_cycles():
    return write_read_cycles(CORNER_PATTERNS)


def macro_words_cycles():
    return write_read_cycles(TYPICAL_PATTERNS)


def clock_rise_ns(index):
    return index * PERIOD_NS + CLOCK_RISE_NS


def input_change_ns(index):
    """Inputs of a cycle change at the falling edge before it, half a period from any capture."""
    return max(0.0, clock_rise_ns(index) - PERIOD_NS / 2)


def sample_ns(index):
    """Read data is sampled 1 ns before the next rising edge."""
    return clock_rise_ns(index + 1) - 1.0


def stop_ns(cycles, standby_ns=STANDBY_NS):
    """End of a run: the rising edge after the last cycle, then the stopped-clock interval."""
    return clock_rise_ns(len(cycles)) + standby_ns

# sense-delay code chosen by the trim bench at tt, used by the whole-macro bench
NOMINAL_CODE = 3


def address_step_cycles():
    """Rows 0111 and 1000 with opposite data, one data bit.

    Each block walks every step between the two rows once: write to write, write to
    read, read to write and read to read, up and down. The second block inverts the data.
    """
    low, high = 0b0111, 0b1000
    cycles = [Cycle(0, 0, 0, 0)] * IDLE_CYCLES
    for data in (0, 1):
        words = {low: data, high: 1 - data}
        for we, row in ((1, low), (1, high), (1, low), (0, high), (0, low), (1, high), (0, low), (0, high)):
            cycles.append(Cycle(1, we, row, words[row]))
    return cycles


# the end rows and the pair across the 0111 to 1000 step
CROSSING_ROWS = (0, 7, 8, 15)


def cross_rw_cycles():
    """Checkerboard words at the end rows and the middle pair written and read back, then their inverse."""
    cycles = [Cycle(0, 0, 0, 0)] * IDLE_CYCLES
    for pattern in (checkerboard, inverse_checkerboard):
        cycles += [Cycle(1, 1, row, pattern(row)) for row in CROSSING_ROWS]
        cycles += [Cycle(1, 0, row, pattern(row)) for row in CROSSING_ROWS]
    return cycles


# A wordline is below 1 mV 2.5 ns after the falling clock edge at ss_cold (-40 C). Its phase is given
# 4 ns, which still ends 6 ns before the next rising edge, where a stale row would fire.
WORDLINE_FALL_NS = 4.0


def phase_windows(cycles, we, row, allowance_ns):
    """Intervals in which a row's read (we = 0) or write (we = 1) wordline may be high.

    A phase runs from the cycle's rising edge to its falling edge, and its wordline
    is given allowance_ns more to fall.
    """
    return [(clock_rise_ns(index), clock_rise_ns(index) + PERIOD_NS / 2 + allowance_ns)
            for index, cycle in enumerate(cycles)
            if cycle.ce and cycle.we == we and cycle.address == row]


# March C- elements as the self-test runs them (rtl/march_bist.sv): direction, then the
# operations at each address, as (write, value)
MARCH_C_MINUS = (
    (+1, ((True, 0),)),
    (+1, ((False, 0), (True, 1))),
    (+1, ((False, 1), (True, 0))),
    (-1, ((False, 0), (True, 1))),
    (-1, ((False, 1), (True, 0))),
    (+1, ((False, 0),)),
)


def march_cycles():
    """Idle cycles, then March C- on one bit of every word, one operation a cycle."""
    cycles = [Cycle(0, 0, 0, 0)] * IDLE_CYCLES
    for direction, operations in MARCH_C_MINUS:
        addresses = range(WORDS) if direction > 0 else range(WORDS - 1, -1, -1)
        for address in addresses:
            cycles += [Cycle(1, int(write), address, value) for write, value in operations]
    return cycles
