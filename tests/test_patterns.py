import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from varbank.patterns import (BITS, DISTINCT_WORDS, PERIOD_NS, STANDBY_NS, WORDS,  # noqa: E402
                              address_step_cycles, checkerboard, clock_rise_ns, input_change_ns,
                              macro_rw_cycles, macro_words_cycles, sample_ns, stop_ns)
from varbank.readback import score  # noqa: E402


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
    assert scored(cycles, words)[1] == 4


def test_address_steps_use_opposite_data_in_rows_7_and_8():
    writes = [cycle for cycle in address_step_cycles() if cycle.ce and cycle.we]
    assert {cycle.address for cycle in writes} == {0b0111, 0b1000}
    assert writes[0].data != writes[1].data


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
