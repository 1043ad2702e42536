"""Read-back scoring of the whole-macro bench."""
import numpy as np

from .patterns import BITS, clock_rise_ns, phase_windows, sample_ns


def word_at(time_ns, traces, threshold, at_ns):
    """Word on the dout pins at one instant, bit 0 first in traces."""
    word = 0
    for bit, trace in enumerate(traces):
        level = float(np.interp(at_ns, time_ns, trace))
        if level > threshold:
            word |= 1 << bit
    return word


def crossing_times(time_ns, trace, threshold):
    """Times where a trace crosses threshold either way, linearly interpolated."""
    trace = np.asarray(trace, dtype=float)
    above = trace >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    before, after = trace[index] - threshold, trace[index + 1] - threshold
    share = before / (before - after)
    return time_ns[index] + share * (time_ns[index + 1] - time_ns[index])


def stray_crossings(cycles, time_ns, traces, threshold):
    """Crossings of threshold on dout that belong to no read.

    A read may move dout from its own clock edge to its sample point. Every other
    crossing from the first read's sample point on counts, so a glitch that recovers
    between two samples counts twice.
    """
    reads = [index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.we]
    windows = np.array([(clock_rise_ns(index), sample_ns(index)) for index in reads])
    count = 0
    for trace in traces:
        for moment in crossing_times(time_ns, trace, threshold):
            if moment <= windows[0, 1]:
                continue
            if np.any((windows[:, 0] <= moment) & (moment <= windows[:, 1])):
                continue
            count += 1
    return count


def score(cycles, time_ns, traces, threshold, bits=BITS):
    """Returns (bad_bits, stray_changes).

    bad_bits counts every compared bit not read back right, so a run that
    compares nothing scores every bit bad. stray_changes counts the crossings
    of threshold on dout outside the reads' own output changes.
    """
    if len(traces) != bits:
        raise ValueError(f"expected {bits} dout traces, got {len(traces)}")
    time_ns = np.asarray(time_ns, dtype=float)
    if time_ns.size < 2 or np.any(np.diff(time_ns) < 0):
        raise ValueError("time must hold at least two increasing points")
    if any(np.shape(trace) != time_ns.shape for trace in traces):
        raise ValueError("every dout trace must have one point per time point")
    reads = [index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.we]
    if not reads:
        raise ValueError("the sequence holds no read")
    last = sample_ns(max(range(len(cycles))))
    if time_ns[-1] < last:
        raise ValueError(f"waveform ends at {time_ns[-1]:.1f} ns, before the last sample at {last:.1f} ns")

    return len(wrong_bits(cycles, time_ns, traces, threshold)), stray_crossings(cycles, time_ns, traces, threshold)


def wrong_bits(cycles, time_ns, traces, threshold):
    """(cycle, address, bit, expected) of every bit read back wrong."""
    wrong = []
    for index, cycle in enumerate(cycles):
        if not cycle.ce or cycle.we:
            continue
        word = word_at(time_ns, traces, threshold, sample_ns(index))
        for bit in range(len(traces)):
            if (word ^ cycle.data) >> bit & 1:
                wrong.append((index, cycle.address, bit, cycle.data >> bit & 1))
    return wrong


def wordline_name(we, row):
    return f"{'rw'[we]}wl{row}"


def stray_wordline_peak(cycles, time_ns, wordlines, allowance_ns):
    """Highest level of any wordline outside its own row's phases.

    wordlines maps (we, row) to a trace, we = 0 for the read wordline and 1 for the
    write wordline. Returns (volts, (we, row), time_ns) of the highest point.
    """
    time_ns = np.asarray(time_ns, dtype=float)
    if time_ns.size < 2 or np.any(np.diff(time_ns) < 0):
        raise ValueError("time must hold at least two increasing points")
    if not wordlines:
        raise ValueError("no wordline traces")
    peak = None
    for (we, row), trace in sorted(wordlines.items()):
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time_ns.shape:
            raise ValueError(f"wordline {wordline_name(we, row)} has {trace.size} points, time has {time_ns.size}")
        if not np.all(np.isfinite(trace)):
            raise ValueError(f"wordline {wordline_name(we, row)} holds a non-finite value")
        outside = np.ones(time_ns.shape, dtype=bool)
        for start, stop in phase_windows(cycles, we, row, allowance_ns):
            outside &= ~((time_ns >= start) & (time_ns <= stop))
        if not outside.any():
            continue
        index = np.flatnonzero(outside)[np.argmax(trace[outside])]
        if peak is None or trace[index] > peak[0]:
            peak = (float(trace[index]), (we, row), float(time_ns[index]))
    if peak is None:
        raise ValueError("every wordline sample lies inside a phase, so nothing was measured")
    return peak
