import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from varbank.patterns import Cycle  # noqa: E402
from varbank.stimulus import data_levels, pwl  # noqa: E402

# idle, write 0x5, read, write 0xA, read, idle
CYCLES = [Cycle(0, 0, 0, 0), Cycle(1, 1, 3, 0x5), Cycle(1, 0, 3, 0x5),
          Cycle(1, 1, 9, 0xA), Cycle(1, 0, 9, 0xA), Cycle(0, 0, 0, 0)]


def test_data_held_through_reads():
    assert data_levels(CYCLES, 0) == [0, 1, 1, 0, 0, 0]
    assert data_levels(CYCLES, 1) == [0, 0, 0, 1, 1, 1]


def test_given_word_in_reads():
    assert data_levels(CYCLES, 0, word_in_reads=0x0) == [0, 1, 0, 0, 0, 0]
    assert data_levels(CYCLES, 1, word_in_reads=0x0) == [0, 0, 0, 1, 0, 1]
    assert data_levels(CYCLES, 2, word_in_reads=0x4) == [0, 1, 1, 0, 1, 0]


def test_idle_cycles_keep_the_written_word():
    cycles = [Cycle(1, 1, 0, 1), Cycle(0, 0, 0, 0), Cycle(0, 1, 0, 0)]
    assert data_levels(cycles, 0, word_in_reads=0x0) == [1, 1, 1]


def test_pwl_steps_only_where_the_level_changes():
    text = pwl([0, 1, 1, 0], [0.0, 15.0, 35.0, 55.0])
    assert text == "0n 0 15n 0 15.1n {vdd} 55n {vdd} 55.1n 0"
