import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from varbank.patterns import (BITS, DISTINCT_WORDS, PERIOD_NS, STANDBY_NS, WORDS,  # noqa: E402
                              address_step_cycles, checkerboard, clock_rise_ns, cross_rw_cycles, input_change_ns,
                              macro_rw_cycles, macro_words_cycles, phase_windows, sample_ns, stop_ns)
from varbank.readback import wrong_bits, score, stray_wordline_peak  # noqa: E402


def columns(words):
    return [sum(((word >> bit) & 1) << row for row, word in enumerate(words)) for bit in range(BITS)]


def test_distinct_words_separate_rows_and_columns():
    assert len(set(DISTINCT_WORDS)) == WORDS
    assert len(set(columns(DISTINCT_WORDS))) == BITS


def test_checkerboard_alternates_rows_and_columns():
    for row in range(WORDS - 1):
        assert checkerboard(row) ^ checkerboard(row + 1) == 0xFFFF
    assert checkerboard(0) & 0b11 == 0b01


def accesses(cycles, write):
    return [cycle for cycle in cycles if cycle.ce and cycle.we == write]


def test_sequence_writes_then_reads_each_pattern():
    cycles = macro_rw_cycles()
    reads, writes = accesses(cycles, 0), accesses(cycles, 1)
    assert len(reads) == len(writes) == 2 * WORDS
    assert [cycle.address for cycle in reads[:WORDS]] == list(range(WORDS))


def test_corners_run_the_checkerboards_and_typical_the_distinct_words():
    assert {cycle.data for cycle in accesses(macro_rw_cycles(), 0)} == {0x5555, 0xAAAA}
    words = macro_words_cycles()
    assert [cycle.data for cycle in accesses(words, 1)] == list(DISTINCT_WORDS)
    assert [cycle.data for cycle in accesses(words, 0)] == list(DISTINCT_WORDS)


def test_only_the_checkerboard_run_has_a_standby_interval():
    cycles = macro_words_cycles()
    assert stop_ns(cycles, standby_ns=0.0) == clock_rise_ns(len(cycles))
    assert stop_ns(macro_rw_cycles()) == clock_rise_ns(len(macro_rw_cycles())) + STANDBY_NS


def test_inputs_change_half_a_period_from_the_capturing_edge():
    assert clock_rise_ns(3) - input_change_ns(3) == pytest.approx(PERIOD_NS / 2)
    assert sample_ns(3) < clock_rise_ns(4)


# behavioural macro and waveform synthesis

def run_memory(cycles, alias_a3=False, swap_read_rows=None, cross_bits=None):
    """dout word after each cycle of a 16x16 memory, with an optional wiring fault."""
    memory = [0] * WORDS
    dout, words = 0, []
    for cycle in cycles:
        address = cycle.address & 0b0111 if alias_a3 else cycle.address
        if cycle.ce and cycle.we:
            memory[address] = cycle.data
        elif cycle.ce:
            row = address
            if swap_read_rows and row in swap_read_rows:
                row = swap_read_rows[1 - swap_read_rows.index(row)]
            dout = memory[row]
            if cross_bits:
                first, second = cross_bits
                bit_first, bit_second = (dout >> first) & 1, (dout >> second) & 1
                dout &= ~((1 << first) | (1 << second))
                dout |= (bit_second << first) | (bit_first << second)
        words.append(dout)
    return words


def traces_of(cycles, words, va=1.3, bits=BITS):
    """Piecewise-constant dout traces that change 4 ns after each rising edge."""
    time = [0.0]
    levels = [[0.0] for _ in range(bits)]
    for index, word in enumerate(words):
        moment = clock_rise_ns(index) + 4.0
        for bit in range(bits):
            value = va if (word >> bit) & 1 else 0.0
            levels[bit] += [levels[bit][-1], value]
        time += [moment, moment + 0.1]
    time.append(stop_ns(cycles))
    for bit in range(bits):
        levels[bit].append(levels[bit][-1])
    return np.array(time), [np.array(level) for level in levels]


def scored(cycles, words):
    time, traces = traces_of(cycles, words)
    return score(cycles, time, traces, threshold=0.65)


def test_clean_memory_reads_back_every_bit():
    cycles = macro_rw_cycles()
    assert scored(cycles, run_memory(cycles)) == (0, 0)


def test_one_flipped_bit_counts_once():
    cycles = macro_rw_cycles()
    words = run_memory(cycles)
    last_read = max(index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.we)
    words[last_read] ^= 1 << 5
    assert scored(cycles, words) == (1, 0)


def test_wrong_bits_name_the_cycle_row_and_bit():
    cycles = macro_rw_cycles()
    words = run_memory(cycles)
    last_read = max(index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.we)
    words[last_read] ^= 1 << 5
    time, traces = traces_of(cycles, words)
    expected = cycles[last_read].data >> 5 & 1
    assert wrong_bits(cycles, time, traces, 0.65) == [(last_read, cycles[last_read].address, 5, expected)]


def test_stuck_dout_fails_every_other_bit():
    cycles = macro_rw_cycles()
    bad, _ = scored(cycles, [0] * len(cycles))
    expected_ones = sum(bin(cycle.data).count("1") for cycle in cycles if cycle.ce and not cycle.we)
    assert bad == expected_ones


@pytest.mark.parametrize("fault", [dict(alias_a3=True), dict(swap_read_rows=(2, 4)), dict(cross_bits=(0, 2))])
def test_wiring_faults_fail_the_distinct_words(fault):
    cycles = macro_words_cycles()
    bad, _ = scored(cycles, run_memory(cycles, **fault))
    assert bad > 0

    # the checkerboards alone pass these faults, so the typical distinct-word run must stay
    cycles = macro_rw_cycles()
    bad, _ = scored(cycles, run_memory(cycles, **fault))
    assert bad == 0


def test_dout_moving_in_a_write_is_counted():
    cycles = macro_rw_cycles()
    words = run_memory(cycles)
    first_read = next(index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.we)
    later_write = next(index for index, cycle in enumerate(cycles) if index > first_read and cycle.we)
    words[later_write] = words[later_write - 1] ^ 0x000F
    words[later_write + 1] = words[later_write - 1]
    # out in one write and back in the next: two crossings on each of four bits
    assert scored(cycles, words)[1] == 8


def with_pulse(cycles, words, bit, start, stop, va=1.3):
    """Traces on a 0.05 ns grid, with one bit inverted from start to stop."""
    time, traces = traces_of(cycles, words, va=va)
    grid = np.linspace(0.0, time[-1], int(time[-1] / 0.05) + 1)
    traces = [np.interp(grid, time, trace) for trace in traces]
    pulse = (grid >= start) & (grid <= stop)
    traces[bit][pulse] = va - traces[bit][pulse]
    return grid, traces


def first_write_after_a_read(cycles):
    first_read = next(index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.we)
    return next(index for index, cycle in enumerate(cycles) if index > first_read and cycle.we)


def test_glitch_recovering_within_a_write_is_counted():
    cycles = macro_rw_cycles()
    write = first_write_after_a_read(cycles)
    start = clock_rise_ns(write) + 2.0
    time, traces = with_pulse(cycles, run_memory(cycles), 3, start, start + 0.3)
    # both samples around the write see the held word
    assert score(cycles, time, traces, threshold=0.65) == (0, 2)


def test_glitch_in_standby_is_counted():
    cycles = macro_rw_cycles()
    start = stop_ns(cycles) - 40.0
    time, traces = with_pulse(cycles, run_memory(cycles), 15, start, start + 0.5)
    assert score(cycles, time, traces, threshold=0.65) == (0, 2)


def test_glitch_before_the_first_read_is_ignored():
    cycles = macro_rw_cycles()
    start = clock_rise_ns(4) + 2.0
    time, traces = with_pulse(cycles, run_memory(cycles), 0, start, start + 0.3)
    assert score(cycles, time, traces, threshold=0.65) == (0, 0)


def test_glitch_at_a_read_edge_counts_only_before_it():
    cycles = macro_rw_cycles()
    words = run_memory(cycles)
    reads = [index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.we]
    edge = clock_rise_ns(reads[5])
    time, traces = with_pulse(cycles, words, 7, edge - 0.6, edge - 0.3)
    assert score(cycles, time, traces, threshold=0.65) == (0, 2)
    time, traces = with_pulse(cycles, words, 7, edge + 0.3, edge + 0.6)
    assert score(cycles, time, traces, threshold=0.65) == (0, 0)


def test_address_steps_use_opposite_data_in_rows_7_and_8():
    writes = [cycle for cycle in address_step_cycles() if cycle.ce and cycle.we]
    assert {cycle.address for cycle in writes} == {0b0111, 0b1000}
    assert writes[0].data != writes[1].data


def test_address_steps_walk_every_step_both_ways():
    cycles = [cycle for cycle in address_step_cycles() if cycle.ce]
    steps = {(first.we, second.we, first.address, second.address) for first, second in zip(cycles, cycles[1:])
             if first.address != second.address}
    expected = {(we_first, we_second, rows[0], rows[1]) for we_first in (0, 1) for we_second in (0, 1)
                for rows in ((0b0111, 0b1000), (0b1000, 0b0111))}
    assert steps == expected


def test_address_steps_write_each_row_before_reading_it():
    written = set()
    for cycle in address_step_cycles():
        if cycle.ce and cycle.we:
            written.add(cycle.address)
        elif cycle.ce:
            assert cycle.address in written


def test_crossing_sequence_reads_back_both_checkerboards():
    cycles = cross_rw_cycles()
    assert scored(cycles, run_memory(cycles)) == (0, 0)
    reads = [cycle for cycle in cycles if cycle.ce and not cycle.we]
    assert [cycle.address for cycle in reads] == [0, 7, 8, 15] * 2
    # every bit is read as a 0 and as a 1, and rows 7 and 8 hold opposite words
    assert {cycle.data for cycle in reads} == {0x5555, 0xAAAA}
    for first, second in zip(reads[:4], reads[4:]):
        assert first.data ^ second.data == 0xFFFF
    assert reads[1].data ^ reads[2].data == 0xFFFF


def test_crossing_sequence_catches_a_stuck_bit():
    cycles = cross_rw_cycles()
    words = [word | 0x0100 for word in run_memory(cycles)]
    assert scored(cycles, words)[0] == 4


# wordlines outside their phases

def step_wordlines(cycles, time, rise_ns=2.0, high=1.71, allowance=1.5):
    """Wordline traces that rise rise_ns after the edge and fall allowance / 2 after the falling edge."""
    traces = {}
    for row in range(WORDS):
        for we in (0, 1):
            trace = np.zeros_like(time)
            for start, stop in phase_windows(cycles, we, row, allowance):
                trace[(time >= start + rise_ns) & (time <= stop - allowance / 2)] = high
            traces[(we, row)] = trace
    return traces


def step_grid(cycles):
    return np.linspace(0.0, stop_ns(cycles), int(stop_ns(cycles) / 0.05) + 1)


def test_phase_windows_follow_the_sequence():
    cycles = address_step_cycles()
    reads_of_8 = [index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.we and cycle.address == 8]
    windows = phase_windows(cycles, 0, 8, 2.0)
    assert windows == [(clock_rise_ns(index), clock_rise_ns(index) + PERIOD_NS / 2 + 2.0) for index in reads_of_8]
    assert phase_windows(cycles, 1, 3, 2.0) == []


def test_clean_steps_leave_no_stray_level():
    cycles = address_step_cycles()
    time = step_grid(cycles)
    level, _, _ = stray_wordline_peak(cycles, time, step_wordlines(cycles, time), 1.5)
    assert level == 0.0


@pytest.mark.parametrize("we, row, index", [(1, 0b1000, 16), (0, 0b0111, 17), (1, 0b0111, 13), (0, 0b1000, 16),
                                           (0, 3, 9)])
def test_old_row_rising_again_is_caught(we, row, index):
    # a wordline fires for 200 ps after the edge of a cycle that does not address it,
    # as the previous row would in the race of the phase delay
    cycles = address_step_cycles()
    assert not (cycles[index].we == we and cycles[index].address == row)
    time = step_grid(cycles)
    traces = step_wordlines(cycles, time)
    edge = clock_rise_ns(index)
    traces[(we, row)][(time >= edge + 1.0) & (time <= edge + 1.2)] = 0.4
    level, which, moment = stray_wordline_peak(cycles, time, traces, 1.5)
    assert level == pytest.approx(0.4)
    assert which == (we, row)
    assert edge + 1.0 <= moment <= edge + 1.2


def test_other_wordline_of_the_addressed_row_is_caught():
    # the write wordline of a row rising during a read of that same row
    cycles = address_step_cycles()
    time = step_grid(cycles)
    traces = step_wordlines(cycles, time)
    start, _ = phase_windows(cycles, 0, 0b0111, 1.5)[0]
    traces[(1, 0b0111)][(time >= start + 3.0) & (time <= start + 3.5)] = 0.9
    level, which, _ = stray_wordline_peak(cycles, time, traces, 1.5)
    assert (level, which) == (pytest.approx(0.9), (1, 0b0111))


def test_late_fall_is_caught_past_the_allowance():
    cycles = address_step_cycles()
    time = step_grid(cycles)
    _, stop = phase_windows(cycles, 1, 0b1000, 1.5)[0]
    traces = step_wordlines(cycles, time)
    traces[(1, 0b1000)][(time > stop - 1.0) & (time <= stop + 0.5)] = 1.71
    assert stray_wordline_peak(cycles, time, traces, 1.5)[0] == pytest.approx(1.71)
    assert stray_wordline_peak(cycles, time, traces, 2.5)[0] == 0.0


def test_stray_peak_rejects_garbled_traces():
    cycles = address_step_cycles()
    time = step_grid(cycles)
    traces = step_wordlines(cycles, time)
    short = dict(traces)
    short[(0, 5)] = traces[(0, 5)][:-1]
    with pytest.raises(ValueError, match="rwl5 has"):
        stray_wordline_peak(cycles, time, short, 1.5)
    broken = dict(traces)
    broken[(1, 9)] = np.where(time > 100.0, np.nan, traces[(1, 9)])
    with pytest.raises(ValueError, match="wwl9 holds a non-finite"):
        stray_wordline_peak(cycles, time, broken, 1.5)
    with pytest.raises(ValueError, match="no wordline"):
        stray_wordline_peak(cycles, time, {}, 1.5)


def test_wrong_trace_count_fails():
    cycles = macro_rw_cycles()
    time, traces = traces_of(cycles, run_memory(cycles))
    with pytest.raises(ValueError, match="dout traces"):
        score(cycles, time, traces[:-1], threshold=0.65)


def test_short_waveform_fails():
    cycles = macro_rw_cycles()
    time, traces = traces_of(cycles, run_memory(cycles))
    cut = time < sample_ns(len(cycles) - 10)
    with pytest.raises(ValueError, match="ends at"):
        score(cycles, time[cut], [trace[cut] for trace in traces], threshold=0.65)


def test_unordered_time_fails():
    cycles = macro_rw_cycles()
    time, traces = traces_of(cycles, run_memory(cycles))
    with pytest.raises(ValueError, match="increasing"):
        score(cycles, time[::-1], traces, threshold=0.65)
