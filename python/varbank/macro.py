"""Access time and power on the whole macro, in the trim bench's write-then-read sequence."""
import numpy as np

from . import waveform
from .patterns import BITS, PERIOD_NS, Cycle, clock_rise_ns
from .readback import score
from .spice import BenchError, preamble, supplies, transient
from .stimulus import access_pins, trim_pins

# Reads alternate between opposite words, so every dout bit switches both ways, and
# the last two writes flip every cell of their row. din is 0 in every read, so half of
# the data flip-flops fall at each timed read's edge, under a bit whose dout rises: of the
# din patterns run (design note "Access time depends on din activity") the slowest.
# The same cycles give the power.
ACCESS_CYCLES = [
    Cycle(0, 0, 0, 0),
    Cycle(1, 1, 0, 0x5555),
    Cycle(1, 0, 0, 0x5555),
    Cycle(1, 1, 15, 0xAAAA),
    Cycle(1, 0, 15, 0xAAAA),
    Cycle(1, 1, 15, 0x5555),
    Cycle(1, 0, 15, 0x5555),
    Cycle(1, 1, 0, 0xAAAA),
    Cycle(1, 0, 0, 0xAAAA),
    Cycle(0, 0, 0, 0),
]
DIN_IN_READS = 0x0000
POWER_CYCLES = range(1, 9)


def access_ns(cycles, time, clk, traces, va):
    """Clock to data in ns, the slowest bit of every read but the first; None after a wrong read.

    The first read starts from an unknown word, so timing uses the reads after it. A timed
    read whose dout does not switch within the period raises, since the sequence makes every
    bit switch in every timed read.
    """
    half = va / 2
    edges = waveform.crossings(time, clk, half, +1)
    if len(edges) < len(cycles):
        raise BenchError(f"{len(edges)} clock edges, expected {len(cycles)}")
    bad_bits, _ = score(cycles, np.asarray(time) * 1e9, traces, half)
    if bad_bits:
        print(f"macro: {bad_bits} bits read back wrong")
        return None
    timed = [index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.we][1:]
    if not timed:
        raise BenchError("the sequence has no timed read")
    delays = []
    for bit, trace in enumerate(traces):
        found = waveform.settling_delays([edges[index] for index in timed], waveform.crossings(time, trace, half),
                                         PERIOD_NS * 1e-9)
        if None in found:
            raise BenchError(f"dout{bit} did not switch in every timed read")
        delays += found
    return max(delays) * 1e9


def run(env, code, folders, with_power=False, name="macro"):
    """Access time in ns and, with_power, the power in uW of var_bank at one code.

    Either is None after a wrong read. One run holds about 3 GB.
    """
    va, vmax = env["vdd"], env["vmax"]
    cycles = ACCESS_CYCLES
    din = [f"din{bit}" for bit in range(BITS)]
    dout = [f"dout{bit}" for bit in range(BITS)]
    lines = [
        preamble(f"access time and power on var_bank at code {code}", env, env["temp"], ["var_bank"], folders),
        f".param vdd={va:g}",
        supplies(va, vmax),
    ]
    lines += access_pins(cycles, din, word_in_reads=DIN_IN_READS) + trim_pins(code)
    lines += [f"xbank clk ce we a0 a1 a2 a3 {' '.join(din)} trim0 trim1 trim2 {' '.join(dout)} va vmax vss var_bank"]
    lines += [f"c{pin} {pin} 0 10f" for pin in dout]
    names = ["v(clk)"] + [f"v({pin})" for pin in dout] + ["i(vva)", "i(vvmax)"]
    stop_ns = clock_rise_ns(len(cycles))
    time, values = transient(env, name, lines, names, f"tran 0.1n {stop_ns:g}n 0 0.25n")
    columns = dict(zip(names, values))
    try:
        access = access_ns(cycles, time, columns["v(clk)"], [columns[f"v({pin})"] for pin in dout], va)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    if access is None or not with_power:
        return access, None
    start = waveform.crossings(time, columns["v(clk)"], va / 2, +1)[POWER_CYCLES[0]]
    finish = start + len(POWER_CYCLES) * PERIOD_NS * 1e-9
    rails = [(va, columns["i(vva)"]), (vmax, columns["i(vvmax)"])]
    return access, waveform.average_supply_power(time, rails, start, finish) * 1e6
