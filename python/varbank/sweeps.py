"""Readers of the block-sweep files that the yield-model bench writes."""
from pathlib import Path

import numpy as np

from .measure import numeric_table


def read_table(path, count):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames: scale and `count` vectors.

    The first line names the scale and the vectors. Every later line holds the scale and
    one value a vector.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such sweep file")
    numbered = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
                if line.split()]
    if not numbered:
        raise ValueError(f"{path}: empty sweep file")
    header = numbered[0][1]
    if len(header) != count + 1:
        raise ValueError(f"{path}: header names {len(header)} columns, expected {count + 1}")
    values = numeric_table(path, numbered[1:], count + 1)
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
