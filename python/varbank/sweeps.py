"""Readers of the block-sweep files that the yield-model bench writes."""
from pathlib import Path

import numpy as np


def read_table(path, count):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames: scale and `count` vectors.

    The first line names the scale and the vectors. Every later line holds the scale and
    one value a vector.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such sweep file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty sweep file")
    header, rows = lines[0], lines[1:]
    if len(header) != count + 1:
        raise ValueError(f"{path}: header names {len(header)} columns, expected {count + 1}")
    table = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != count + 1:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {count + 1}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {' '.join(fields)!r}") from None
    if len(table) < 2:
        raise ValueError(f"{path}: {len(table)} data rows, at least 2 needed")
    values = np.array(table)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: non-finite value")
    return values[:, 0], [values[:, column] for column in range(1, count + 1)]


def read_records(path, kinds):
    """Lines 'KIND INDEX VALUE...' echoed by a deck, as {kind: {index: [values]}}.

    kinds maps each expected kind to its count of values. An unknown kind, a wrong count
    or a non-numeric value fails.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such record file")
    records = {kind: {} for kind in kinds}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind not in kinds:
            raise ValueError(f"{path}:{number}: unknown record {kind!r}")
        if len(fields) != kinds[kind] + 2:
            raise ValueError(f"{path}:{number}: {kind} needs {kinds[kind]} values, got {len(fields) - 2}")
        try:
            index = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable record {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite value")
        if index in records[kind]:
            raise ValueError(f"{path}:{number}: {kind} {index} recorded twice")
        records[kind][index] = values
    return records
