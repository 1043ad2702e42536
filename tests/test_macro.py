import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from varbank import macro  # noqa: E402
from varbank.patterns import EDGE_NS, PERIOD_NS, clock_rise_ns  # noqa: E402
from varbank.spice import BenchError  # noqa: E402

VA = 1.3
STEP_NS = 0.01


def waveforms(delays_ns, cycles=macro.ACCESS_CYCLES, wrong_bit=None):
    """clk and 16 dout traces in s and V: each read puts its word on dout delays_ns[bit] after its clock edge."""
    stop = clock_rise_ns(len(cycles))
    time_ns = np.arange(0.0, stop + STEP_NS / 2, STEP_NS)
    clk = np.zeros_like(time_ns)
    for index in range(len(cycles)):
        rise = clock_rise_ns(index)
        clk = np.where((time_ns >= rise + EDGE_NS) & (time_ns < rise + PERIOD_NS / 2), VA, clk)
    words = np.zeros((len(time_ns), 16))
    word = 0
    for index, cycle in enumerate(cycles):
        if cycle.ce and not cycle.we:
            word = cycle.data ^ (1 << wrong_bit if wrong_bit is not None and index == len(cycles) - 2 else 0)
        for bit in range(16):
            start = clock_rise_ns(index) + (delays_ns[bit] if cycle.ce and not cycle.we else 0.0)
            words[time_ns >= start, bit] = VA * (word >> bit & 1)
    # a 50 ps ramp on every dout edge, so that its crossing lies between samples
    ramp = round(0.05 / STEP_NS)
    kernel = np.ones(ramp) / ramp
    traces = [np.convolve(words[:, bit], kernel)[:len(time_ns)] for bit in range(16)]
    return time_ns * 1e-9, clk, traces


def test_access_is_the_slowest_bit_known_answer():
    delays = [4.0] * 16
    delays[9] = 5.5
    time, clk, traces = waveforms(delays)
    # clk crosses va/2 95 ps after its nominal rise, dout 15 ps after its step
    assert macro.access_ns(macro.ACCESS_CYCLES, time, clk, traces, VA) == pytest.approx(5.5 - 0.08, abs=0.002)


def test_access_takes_the_worst_bit_in_either_order():
    early, late = [4.0] * 16, [4.0] * 16
    early[0], late[15] = 6.0, 6.0
    for delays in (early, late):
        time, clk, traces = waveforms(delays)
        assert macro.access_ns(macro.ACCESS_CYCLES, time, clk, traces, VA) == pytest.approx(6.0 - 0.08, abs=0.002)


def test_a_wrong_read_gives_no_access():
    time, clk, traces = waveforms([4.0] * 16, wrong_bit=3)
    assert macro.access_ns(macro.ACCESS_CYCLES, time, clk, traces, VA) is None


def test_missing_clock_edges_or_a_silent_bit_fail():
    time, clk, traces = waveforms([4.0] * 16)
    with pytest.raises(BenchError, match="clock edges"):
        macro.access_ns(macro.ACCESS_CYCLES, time, np.zeros_like(clk), traces, VA)
    # a bit that switches past the period in every read is out of time, and the read after it is wrong
    delays = [4.0] * 16
    delays[2] = PERIOD_NS + 1.0
    time, clk, traces = waveforms(delays)
    assert macro.access_ns(macro.ACCESS_CYCLES, time, clk, traces, VA) is None
    with pytest.raises(ValueError, match="dout traces"):
        macro.access_ns(macro.ACCESS_CYCLES, time, clk, traces[:15], VA)
