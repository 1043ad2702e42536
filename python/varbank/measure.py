"""Bitcell measurements: hold margin, write margin and read-port currents."""

from pathlib import Path

import numpy as np


def read_wrdata(path, count):
    """Read an ngspice wrdata file of `count` vectors and return their scale and values.

    Every row holds one (scale, value) pair per vector. The scale columns must agree,
    so the file describes a single sweep.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    numbered = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
                if line.split()]
    table = numeric_table(path, numbered, 2 * count)
    scale = table[:, 0]
    for k in range(1, count):
        if not np.array_equal(table[:, 2 * k], scale):
            raise ValueError(f"{path}: vector {k + 1} has its own scale")
    return scale, [table[:, 2 * k + 1] for k in range(count)]


def numeric_table(path, numbered_fields, width):
    """Rows of `width` numbers from (line number, fields) pairs: two rows at least, every value finite."""
    rows = []
    for number, fields in numbered_fields:
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {' '.join(fields)!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return table


def _curve(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"{name}: x and y must be 1-D arrays of one length, got {x.shape} and {y.shape}")
    if x.size < 2:
        raise ValueError(f"{name}: at least 2 points needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: non-finite value")
    return x, y


def _along_diagonals(x, y, name):
    # a transfer curve falls, so c = y - x runs one way only
    c = y - x
    step = np.diff(c)
    if np.all(step < 0):
        return c[::-1], x[::-1]
    if np.all(step > 0):
        return c, x
    raise ValueError(f"{name}: not a falling transfer curve (y - x is not monotonic)")


def butterfly_squares(q, qb_of_q, qb, q_of_qb):
    """Largest squares in the two lobes of a butterfly plot, as (lobe_q1, lobe_q0) in volts.

    Curve 1 is the inverter driving qb, swept over q; curve 2 is the inverter driving q,
    swept over qb. Both are drawn in the (q, qb) plane. Along every diagonal qb - q = c the
    two curves are met at q1(c) and q2(c), and an axis-aligned square with these two points
    as opposite corners fits between falling curves, with side q2 - q1. The largest square
    of a lobe is the largest |q2 - q1| over the diagonals that cross it. The search is exact
    for the polylines given, because q2 - q1 is linear in c between their vertices.

    The lobe of state q = 1 (lower right) has q2 > q1, that of state q = 0 has q2 < q1.
    A lobe is a stretch of one sign closed by a crossing of the curves at both ends. A
    stretch that runs into the end of the sweep is the sliver beyond a stable point, or an
    open region of a cell with a single state, and has square 0.
    """
    x1, y1 = _curve(q, qb_of_q, "curve 1 (qb over q)")
    y2, x2 = _curve(qb, q_of_qb, "curve 2 (q over qb)")
    c1, q1_at = _along_diagonals(x1, y1, "curve 1 (qb over q)")
    c2, q2_at = _along_diagonals(x2, y2, "curve 2 (q over qb)")

    low = max(c1[0], c2[0])
    high = min(c1[-1], c2[-1])
    if not low < high:
        raise ValueError("the two curves share no diagonal, so they cannot form a butterfly")
    c = np.concatenate(([low, high], c1, c2))
    c = np.unique(c[(c >= low) & (c <= high)])

    separation = np.interp(c, c2, q2_at) - np.interp(c, c1, q1_at)
    return _lobe(separation), _lobe(-separation)


def _lobe(separation):
    # positive runs closed at both ends
    largest = 0.0
    start = None
    for k, value in enumerate(separation):
        if value > 0:
            if start is None:
                start = k
            continue
        if start is not None and start > 0:
            largest = max(largest, separation[start:k].max())
        start = None
    return float(largest)


def hold_margin(q, qb_of_q, qb, q_of_qb, state=1):
    """Hold margin: the square of the lobe of `state` (q = 1 or q = 0), or 0 when either lobe is missing.

    The cell is DC-symmetric, so the lobes are nominally equal. Taking one fixed lobe keeps
    the sample distribution unfolded, where the smaller of the two would bias the mean up
    and the sigma down.
    """
    if state not in (0, 1):
        raise ValueError(f"state must be 0 or 1, got {state!r}")
    lobe_q1, lobe_q0 = butterfly_squares(q, qb_of_q, qb, q_of_qb)
    if lobe_q1 == 0 or lobe_q0 == 0:
        return 0.0
    return lobe_q1 if state == 1 else lobe_q0


def flip_voltage(time, wwl, q, qb, start=1):
    """Write-wordline level at which a cell holding q = start flips, from a rising wordline sweep.

    The flip is the first point where the node that started high falls through the other,
    interpolated linearly.
    """
    time = np.asarray(time, dtype=float)
    wwl, q, qb = (np.asarray(v, dtype=float) for v in (wwl, q, qb))
    if start not in (0, 1):
        raise ValueError(f"start must be 0 or 1, got {start!r}")
    if time.ndim != 1 or any(v.shape != time.shape for v in (wwl, q, qb)):
        raise ValueError("time, wwl, q and qb must be 1-D arrays of one length")
    if time.size < 2:
        raise ValueError("at least 2 points needed")
    if not all(np.all(np.isfinite(v)) for v in (time, wwl, q, qb)):
        raise ValueError("non-finite value in the sweep")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time is not strictly increasing")
    if np.any(np.diff(wwl) < 0):
        raise ValueError("the write wordline is not a rising sweep")

    difference = q - qb if start == 1 else qb - q
    if difference[0] <= 0:
        raise ValueError(f"the cell does not hold q = {start} at the start (q - qb = {q[0] - qb[0]:.3g} V)")
    below = np.nonzero(difference <= 0)[0]
    if below.size == 0:
        raise ValueError(f"no flip up to wwl = {wwl[-1]:.3f} V")

    k = below[0]
    share = difference[k - 1] / (difference[k - 1] - difference[k])
    return wwl[k - 1] + share * (wwl[k] - wwl[k - 1])


def write_margin(time, wwl, q, qb, vmax, start=1):
    """Write margin in volts: the wordline rail vmax less the flipping wordline level."""
    return vmax - flip_voltage(time, wwl, q, qb, start)


def two_ramps(wwl, floor=1e-3):
    """Index slices of two rising wordline ramps to the same top, with a return to ground between.

    The first runs from the start to the first peak, the second from the last point at
    ground after it to the end.
    """
    wwl = np.asarray(wwl, dtype=float)
    if wwl.ndim != 1 or wwl.size < 4 or not np.all(np.isfinite(wwl)):
        raise ValueError("the wordline must be a finite 1-D sweep of 4 points at least")
    top = wwl.max()
    peak = int(np.argmax(wwl))
    grounded = np.nonzero(wwl[peak:] <= floor)[0]
    if grounded.size == 0:
        raise ValueError("the wordline never returns to ground after its first ramp")
    start = peak + int(grounded[-1])
    if wwl[start:].max() < top - floor:
        raise ValueError(f"the second ramp stops at {wwl[start:].max():.3f} V, short of {top:.3f} V")
    return slice(0, peak + 1), slice(start, wwl.size)


def check_stored(q, qb, va, bit):
    """Raise unless every cell stores `bit`, with its high node above 0.9 va and its low node below 0.1 va."""
    q = np.atleast_1d(np.asarray(q, dtype=float))
    qb = np.atleast_1d(np.asarray(qb, dtype=float))
    if q.ndim != 1 or q.shape != qb.shape or q.size == 0:
        raise ValueError("q and qb must be 1-D arrays of one length, one entry per cell")
    if bit not in (0, 1):
        raise ValueError(f"bit must be 0 or 1, got {bit!r}")
    high, low = (q, qb) if bit == 1 else (qb, q)
    wrong = np.nonzero(~((high > 0.9 * va) & (low < 0.1 * va)))[0]
    if wrong.size:
        cells = ", ".join(f"{k} (q {q[k]:.3f} V, qb {qb[k]:.3f} V)" for k in wrong)
        raise ValueError(f"cells not storing {bit}: {cells}")


def read_currents(selected_a, unselected_a):
    """Read-port current and leakage in uA, as magnitudes of two signed source currents.

    ngspice counts a source's current as flowing into its positive terminal, so the sign
    depends on how the ammeter is placed. Both ammeters must face the same way, so the two
    currents share a sign.
    """
    selected_a = float(selected_a)
    unselected_a = float(unselected_a)
    if not (np.isfinite(selected_a) and np.isfinite(unselected_a)):
        raise ValueError("non-finite read current")
    if selected_a * unselected_a < 0:
        raise ValueError(
            f"selected ({selected_a:.3g} A) and unselected ({unselected_a:.3g} A) currents "
            "flow opposite ways"
        )
    return abs(selected_a) * 1e6, abs(unselected_a) * 1e6
