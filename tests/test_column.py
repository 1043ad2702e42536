import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from varbank.column import END_ROWS, ROWS, column_pins, column_rw_cycles  # noqa: E402


def stored_rows(cycles):
    """Contents of every row before each cycle, from the writes so far."""
    rows, states = [None] * ROWS, []
    for cycle in cycles:
        states.append(list(rows))
        if cycle.ce and cycle.we:
            rows[cycle.address] = cycle.data
    return states


def test_each_end_row_read_with_both_values_and_others_opposite():
    cycles = column_rw_cycles()
    reads = []
    for cycle, rows in zip(cycles, stored_rows(cycles)):
        if cycle.ce and not cycle.we:
            assert rows[cycle.address] == cycle.data
            assert all(rows[row] == 1 - cycle.data for row in range(ROWS) if row != cycle.address)
            reads.append((cycle.address, cycle.data))
    assert sorted(reads) == sorted((row, value) for row in END_ROWS for value in (0, 1))


def test_every_pin_has_a_source_and_a_series_resistor():
    lines = column_pins(column_rw_cycles())
    names = [f"{kind}{row}" for kind in ("wwl", "rwl") for row in range(ROWS)] + ["d", "we_en", "pre_b", "sae"]
    for name in names:
        assert any(line.startswith(f"v{name} {name}_s 0 ") for line in lines)
        assert any(line.startswith(f"r{name} {name}_s {name} ") for line in lines)
