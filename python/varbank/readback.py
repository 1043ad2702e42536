"""Read-back scoring of the whole-macro bench."""
import numpy as np

from .patterns import BITS, sample_ns


def word_at(time_ns, traces, threshold, at_ns):
    """Word on the dout pins at one instant, bit 0 first in traces."""
    word = 0
    for bit, trace in enumerate(traces):
        level = float(np.interp(at_ns, time_ns, trace))
        if level > threshold:
            word |= 1 << bit
    return word


def score(cycles, time_ns, traces, threshold, bits=BITS):
    """Returns (bad_bits, write_changes).

    bad_bits counts every compared bit not read back right, so a run that
    compares nothing scores every bit bad. write_changes counts dout bits that
    moved across a write cycle after the first read.
    """
    if len(traces) != bits:
        raise ValueError(f"expected {bits} dout traces, got {len(traces)}")
    time_ns = np.asarray(time_ns, dtype=float)
    if time_ns.size < 2 or np.any(np.diff(time_ns) < 0):
        raise ValueError("time must hold at least two increasing points")
    reads = [index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.we]
    if not reads:
        raise ValueError("the sequence holds no read")
    last = sample_ns(max(range(len(cycles))))
    if time_ns[-1] < last:
        raise ValueError(f"waveform ends at {time_ns[-1]:.1f} ns, before the last sample at {last:.1f} ns")

    compared = len(reads) * bits
    right = 0
    write_changes = 0
    held = None
    for index, cycle in enumerate(cycles):
        word = word_at(time_ns, traces, threshold, sample_ns(index))
        if cycle.ce and not cycle.we:
            right += bits - bin(word ^ cycle.data).count("1")
            held = word
        elif cycle.ce and cycle.we and held is not None:
            write_changes += bin(word ^ held).count("1")
    return compared - right, write_changes
