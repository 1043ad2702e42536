import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import (
    butterfly_squares,
    check_stored,
    flip_voltage,
    hold_margin,
    read_currents,
    read_wrdata,
    two_ramps,
    write_margin,
)


# wrdata reader

def write_text(path, text):
    path.write_text(text)
    return path


def test_wrdata_pairs(tmp_path):
    path = write_text(tmp_path / "sweep.txt", " 0.0  1.3  0.0  0.0 \n 0.5  0.2  0.5  1.1 \n 1.0  0.0  1.0  1.3 \n")
    scale, (first, second) = read_wrdata(path, 2)
    assert scale.tolist() == [0.0, 0.5, 1.0]
    assert first.tolist() == [1.3, 0.2, 0.0]
    assert second.tolist() == [0.0, 1.1, 1.3]


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such wrdata file"):
        read_wrdata(tmp_path / "absent.txt", 2)


def test_wrdata_short_row(tmp_path):
    path = write_text(tmp_path / "short.txt", "0 1 0 2\n1 1 1\n")
    with pytest.raises(ValueError, match=r"short.txt:2: 3 columns, expected 4"):
        read_wrdata(path, 2)


def test_wrdata_non_numeric(tmp_path):
    path = write_text(tmp_path / "garbled.txt", "0 1 0 2\n1 nope 1 2\n")
    with pytest.raises(ValueError, match=r"garbled.txt:2: non-numeric"):
        read_wrdata(path, 2)


def test_wrdata_nan(tmp_path):
    path = write_text(tmp_path / "nan.txt", "0 1 0 2\n1 nan 1 2\n")
    with pytest.raises(ValueError, match="non-finite"):
        read_wrdata(path, 2)


def test_wrdata_empty(tmp_path):
    path = write_text(tmp_path / "empty.txt", "\n")
    with pytest.raises(ValueError, match="0 data rows"):
        read_wrdata(path, 1)


def test_wrdata_two_scales(tmp_path):
    path = write_text(tmp_path / "scales.txt", "0 1 0 2\n1 1 2 2\n")
    with pytest.raises(ValueError, match="own scale"):
        read_wrdata(path, 2)


# butterfly curves

def piecewise_inverter(vin, vdd, low, high):
    return np.interp(vin, [0.0, low, high, vdd], [vdd, vdd, 0.0, 0.0])


def step_pair(vdd, threshold_1, threshold_2):
    q = np.array([0.0, threshold_1, threshold_1, vdd])
    qb_of_q = np.array([vdd, vdd, 0.0, 0.0])
    qb = np.array([0.0, threshold_2, threshold_2, vdd])
    q_of_qb = np.array([vdd, vdd, 0.0, 0.0])
    return q, qb_of_q, qb, q_of_qb


def swapped(q, qb_of_q, qb, q_of_qb):
    return qb, q_of_qb, q, qb_of_q


def test_symmetric_piecewise_square():
    # a piecewise-linear pair with vil + vih = vdd has its largest square equal to vil
    vdd = 1.3
    sweep = np.linspace(0.0, vdd, 131)
    curve = piecewise_inverter(sweep, vdd, 0.45, 0.85)
    lobe_q1, lobe_q0 = butterfly_squares(sweep, curve, sweep, curve)
    assert lobe_q1 == pytest.approx(0.45, abs=1e-9)
    assert lobe_q0 == pytest.approx(0.45, abs=1e-9)
    assert hold_margin(sweep, curve, sweep, curve) == pytest.approx(0.45, abs=1e-9)


def test_ideal_step_square_is_half_supply():
    lobe_q1, lobe_q0 = butterfly_squares(*step_pair(1.2, 0.6, 0.6))
    assert lobe_q1 == pytest.approx(0.6, abs=1e-12)
    assert lobe_q0 == pytest.approx(0.6, abs=1e-12)


def test_lopsided_reports_lobe_of_q1_in_both_orders():
    # the q = 1 lobe is the box q in [t1, vdd] by qb in [0, t2]
    curves = step_pair(1.0, 0.4, 0.7)
    assert butterfly_squares(*curves) == pytest.approx((0.6, 0.3), abs=1e-12)
    assert hold_margin(*curves) == pytest.approx(0.6, abs=1e-12)

    assert butterfly_squares(*swapped(*curves)) == pytest.approx((0.3, 0.6), abs=1e-12)
    assert hold_margin(*swapped(*curves)) == pytest.approx(0.3, abs=1e-12)


def tanh_inverter(vin, vdd, threshold, gain):
    return 0.5 * vdd * (1.0 - np.tanh(gain * (vin - threshold)))


def brute_force_lobe(f_lower, f_upper_inverse, start, stop, vdd):
    # lower-left corners along the lower boundary, upper-right corners left of the upper one
    best = 0.0
    sides = np.linspace(0.0, vdd, 4001)
    for x0 in np.linspace(start, stop, 1001):
        y0 = f_lower(x0)
        fits = x0 + sides <= f_upper_inverse(y0 + sides)
        if not fits[0]:
            continue
        count = sides.size if fits.all() else np.argmin(fits)
        best = max(best, sides[count - 1])
    return best


def test_smooth_mismatched_pair_matches_brute_force():
    vdd = 1.3
    sweep = np.linspace(0.0, vdd, 651)
    qb_of_q = tanh_inverter(sweep, vdd, 0.58, 9.0)
    q_of_qb = tanh_inverter(sweep, vdd, 0.70, 7.0)

    def f1(x):
        return tanh_inverter(x, vdd, 0.58, 9.0)

    def f2(y):
        return tanh_inverter(y, vdd, 0.70, 7.0)

    # the metastable crossing sits off the diagonal, so the lobes split there
    middle = np.linspace(0.4, 0.9, 50001)
    q_meta = middle[np.argmin(np.abs(f2(f1(middle)) - middle))]
    q1_reference = brute_force_lobe(f1, f2, q_meta, vdd, vdd)

    # the q = 0 lobe is the q = 1 lobe of the pair read the other way round
    qb_meta = f1(q_meta)
    q0_reference = brute_force_lobe(f2, f1, qb_meta, vdd, vdd)

    lobe_q1, lobe_q0 = butterfly_squares(sweep, qb_of_q, sweep, q_of_qb)
    assert abs(lobe_q1 - lobe_q0) > 0.03
    assert lobe_q1 == pytest.approx(q1_reference, abs=2e-3)
    assert lobe_q0 == pytest.approx(q0_reference, abs=2e-3)


def single_state_pair():
    # inverter 2 pulls q down only to 0.6 V, so only q = 1 is stable
    q = np.array([0.0, 0.5, 0.5, 1.0])
    qb_of_q = np.array([1.0, 1.0, 0.0, 0.0])
    qb = np.array([0.0, 0.5, 0.5, 1.0])
    q_of_qb = np.array([1.0, 1.0, 0.6, 0.6])
    return q, qb_of_q, qb, q_of_qb


def test_lopsided_reports_lobe_of_q0_in_both_orders():
    curves = step_pair(1.0, 0.4, 0.7)
    assert hold_margin(*curves, state=0) == pytest.approx(0.3, abs=1e-12)
    assert hold_margin(*swapped(*curves), state=0) == pytest.approx(0.6, abs=1e-12)


def test_hold_margin_rejects_unknown_state():
    with pytest.raises(ValueError, match="state must be"):
        hold_margin(*step_pair(1.0, 0.5, 0.5), state=2)


def test_single_state_cell_has_no_margin_in_both_orders():
    curves = single_state_pair()
    assert butterfly_squares(*curves) == (0.0, 0.0)
    assert hold_margin(*curves) == 0.0
    assert hold_margin(*swapped(*curves)) == 0.0
    assert hold_margin(*curves, state=0) == 0.0
    assert hold_margin(*swapped(*curves), state=0) == 0.0


def test_smooth_single_state_cell_has_no_margin_in_both_orders():
    vdd = 1.3
    sweep = np.linspace(0.0, vdd, 651)
    qb_of_q = tanh_inverter(sweep, vdd, 0.2, 4.0)
    q_of_qb = tanh_inverter(sweep, vdd, 0.65, 4.0)

    # one fixed point of the loop, so the cell is monostable
    loop = tanh_inverter(tanh_inverter(sweep, vdd, 0.2, 4.0), vdd, 0.65, 4.0) - sweep
    assert np.count_nonzero(np.diff(np.sign(loop))) == 1

    # the open region beyond the one crossing is no lobe
    assert butterfly_squares(sweep, qb_of_q, sweep, q_of_qb) == (0.0, 0.0)
    assert hold_margin(sweep, qb_of_q, sweep, q_of_qb) == 0.0
    assert hold_margin(sweep, q_of_qb, sweep, qb_of_q) == 0.0


def test_butterfly_rejects_bad_curves():
    sweep = np.linspace(0.0, 1.3, 11)
    curve = piecewise_inverter(sweep, 1.3, 0.45, 0.85)
    with pytest.raises(ValueError, match="one length"):
        butterfly_squares(sweep, curve[:-1], sweep, curve)
    with pytest.raises(ValueError, match="at least 2"):
        butterfly_squares(sweep[:1], curve[:1], sweep, curve)
    with pytest.raises(ValueError, match="non-finite"):
        butterfly_squares(sweep, np.where(sweep > 1.0, np.nan, curve), sweep, curve)
    folded = curve.copy()
    folded[5] = 1.3
    with pytest.raises(ValueError, match="not a falling transfer curve"):
        butterfly_squares(sweep, curve, sweep, folded)
    with pytest.raises(ValueError, match="share no diagonal"):
        butterfly_squares(sweep, curve, sweep + 5.0, curve)


# write margin

def write_sweep(flip_at, step=0.01, offset=0.003):
    wwl = np.arange(0.0, 2.11, step) + offset
    time = wwl / 2.11 * 8e-6
    q = np.clip(0.65 - 5.0 * (wwl - flip_at), 0.0, 1.3)
    qb = np.clip(0.65 + 5.0 * (wwl - flip_at), 0.0, 1.3)
    return time, wwl, q, qb


def test_flip_voltage_interpolated():
    assert flip_voltage(*write_sweep(0.9)) == pytest.approx(0.9, abs=1e-9)


def test_write_margin_is_vmax_less_flip():
    assert write_margin(*write_sweep(0.9), vmax=1.71) == pytest.approx(0.81, abs=1e-9)
    assert write_margin(*write_sweep(1.95), vmax=1.71) == pytest.approx(-0.24, abs=1e-9)


def test_write_margin_takes_first_flip():
    time, wwl, q, qb = write_sweep(0.9)
    q[wwl > 1.5], qb[wwl > 1.5] = 1.3, 0.0
    assert flip_voltage(time, wwl, q, qb) == pytest.approx(0.9, abs=1e-9)


def test_write_margin_no_flip():
    time, wwl, q, qb = write_sweep(3.0)
    with pytest.raises(ValueError, match="no flip"):
        write_margin(time, wwl, q, qb, vmax=1.71)


def test_write_margin_wrong_direction():
    # a cell that starts at q = 0 is the other write, which this figure never takes
    time, wwl, q, qb = write_sweep(0.9)
    with pytest.raises(ValueError, match="does not hold q = 1"):
        write_margin(time, wwl, qb, q, vmax=1.71)


def test_write_margin_of_a_one():
    # writing q from 0 to 1: the same sweep read with the nodes swapped
    time, wwl, q, qb = write_sweep(1.1)
    assert flip_voltage(time, wwl, qb, q, start=0) == pytest.approx(1.1, abs=1e-9)
    assert write_margin(time, wwl, qb, q, vmax=1.71, start=0) == pytest.approx(0.61, abs=1e-9)
    with pytest.raises(ValueError, match="does not hold q = 0"):
        flip_voltage(time, wwl, q, qb, start=0)
    with pytest.raises(ValueError, match="start must be"):
        flip_voltage(time, wwl, q, qb, start=-1)


def two_ramp_sweep(top=2.11):
    rise = np.linspace(0.0, top, 201)
    return np.concatenate(([0.0, 0.0], rise, np.linspace(top, 0.0, 11)[1:], [0.0, 0.0], rise))


def test_two_ramps_are_split_at_ground():
    wwl = two_ramp_sweep()
    first, second = two_ramps(wwl)
    assert wwl[first][0] == 0.0 and wwl[first][-1] == pytest.approx(2.11)
    assert np.all(np.diff(wwl[first]) >= 0) and np.all(np.diff(wwl[second]) >= 0)
    assert wwl[second][0] == 0.0 and wwl[second].size == 201
    assert second.start == first.stop + 12


def test_two_ramps_reject_a_short_second_ramp_or_none():
    wwl = two_ramp_sweep()
    with pytest.raises(ValueError, match="short of"):
        two_ramps(wwl[:-50])
    with pytest.raises(ValueError, match="never returns to ground"):
        two_ramps(np.linspace(0.0, 2.11, 50))
    with pytest.raises(ValueError, match="finite"):
        two_ramps(np.where(wwl > 2.0, np.nan, wwl))


def test_write_margin_rejects_bad_sweeps():
    time, wwl, q, qb = write_sweep(0.9)
    with pytest.raises(ValueError, match="one length"):
        flip_voltage(time, wwl, q[:-1], qb)
    with pytest.raises(ValueError, match="not a rising sweep"):
        flip_voltage(time, wwl[::-1], q, qb)
    with pytest.raises(ValueError, match="strictly increasing"):
        flip_voltage(time[::-1], wwl, q, qb)
    with pytest.raises(ValueError, match="non-finite"):
        flip_voltage(time, wwl, np.where(wwl > 1.0, np.nan, q), qb)


# read port

def test_read_currents_are_magnitudes_of_either_sign():
    assert read_currents(-50e-6, -1e-6) == pytest.approx((50.0, 1.0))
    assert read_currents(50e-6, 1e-6) == pytest.approx((50.0, 1.0))
    assert read_currents(-25e-6, -0.5e-6) == pytest.approx((25.0, 0.5))


def test_read_currents_keep_their_order():
    assert read_currents(-1e-6, -50e-6) == pytest.approx((1.0, 50.0))


def test_read_currents_opposite_ways():
    with pytest.raises(ValueError, match="opposite ways"):
        read_currents(-50e-6, 1e-9)
    with pytest.raises(ValueError, match="opposite ways"):
        read_currents(50e-6, -1e-9)


def test_read_currents_non_finite():
    with pytest.raises(ValueError, match="non-finite"):
        read_currents(float("nan"), 1e-9)


def test_check_stored_accepts_held_states():
    check_stored([0.001] * 16, [1.299] * 16, 1.3, bit=0)
    check_stored([1.299, 1.3], [0.0, 0.002], 1.3, bit=1)


def test_check_stored_names_wrong_cell():
    q = np.full(16, 0.001)
    qb = np.full(16, 1.299)
    q[7], qb[7] = 1.3, 0.0
    with pytest.raises(ValueError, match=r"not storing 0: 7 \(q 1.300 V, qb 0.000 V\)"):
        check_stored(q, qb, 1.3, bit=0)
    with pytest.raises(ValueError, match=r"not storing 1: 0 \(q 0.001 V, qb 1.299 V\), 1 "):
        check_stored(q, qb, 1.3, bit=1)


def test_check_stored_rejects_metastable_and_garbled():
    with pytest.raises(ValueError, match="not storing 0"):
        check_stored([0.65], [0.66], 1.3, bit=0)
    with pytest.raises(ValueError, match="one length"):
        check_stored([0.0, 0.0], [1.3], 1.3, bit=0)
    with pytest.raises(ValueError, match="bit must be"):
        check_stored([0.0], [1.3], 1.3, bit=2)
