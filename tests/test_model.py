import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from varbank import model, sweeps  # noqa: E402


# gaussian tail and combination

def test_tail_at_four_point_seven_five_sigma():
    # Q(4.75) = 1.0171e-6, and 1e-6 is reached at 4.7534 sigma
    assert model.gaussian_tail(4.75, 1.0) == pytest.approx(1.0171e-6, rel=1e-3)
    assert model.gaussian_tail(0.4753424, 0.1) == pytest.approx(1e-6, rel=1e-4)


def test_tail_follows_the_ratio_and_its_sign():
    assert model.gaussian_tail(0.0, 0.3) == pytest.approx(0.5)
    assert model.gaussian_tail(-2.0, 1.0) == pytest.approx(1 - model.gaussian_tail(2.0, 1.0))
    # twice the sigma at the same mean is a far larger tail, not the same one
    assert model.gaussian_tail(0.5, 0.1) < 1e-6 < model.gaussian_tail(0.5, 0.2)


def test_tail_needs_a_spread():
    with pytest.raises(ValueError, match="sigma"):
        model.gaussian_tail(1.0, 0.0)
    with pytest.raises(ValueError, match="finite"):
        model.gaussian_tail(float("nan"), 1.0)


def test_mean_sigma_uses_n_minus_one():
    mean, sigma = model.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(ValueError, match="two values"):
        model.mean_sigma([1.0])


def test_bit_failure_combines_mechanisms():
    assert model.bit_failure({"write": 0.0, "read": 0.0}) == 0.0
    assert model.bit_failure({"write": 1e-3, "read": 2e-3}) == pytest.approx(1 - 0.999 * 0.998)
    assert model.bit_failure({"capture": 1.0, "read": 1e-9}) == 1.0
    with pytest.raises(ValueError, match="outside"):
        model.bit_failure({"write": 1.5})


# cell margins

def test_write_margins_subtract_the_flip_from_vmax():
    assert model.write_margins(1.71, [1.2, 1.9]) == pytest.approx([0.51, -0.19])


def test_ratio_margin_known_answer():
    # 30 uA over 15 x 10 nA is 200, ten times the floor of 20
    assert model.ratio_margin(30e-6, 10e-9) == pytest.approx(math.log(10.0))
    assert model.ratio_margin(-30e-6, -10e-9) == pytest.approx(math.log(10.0))


def test_ratio_failure_rises_as_leakage_grows():
    reads = [30e-6, 31e-6, 29e-6, 30.5e-6]
    low = model.ratio_failure(reads, [1e-9, 1.1e-9, 0.9e-9, 1.05e-9])
    high = model.ratio_failure(reads, [10e-9, 11e-9, 9e-9, 10.5e-9])
    assert low < high


# sense timing

def test_discharge_time_of_a_constant_current():
    rbl = np.linspace(0.2, 1.8, 81)
    current = np.full_like(rbl, 20e-6)
    # 40 fF from 1.3 V to 0.8 V at 20 uA is 1 ns
    assert model.discharge_time(40e-15, rbl, current, 1.3, 0.8) == pytest.approx(1e-9, rel=1e-9)


def test_discharge_time_of_a_linear_current():
    rbl = np.linspace(0.2, 1.8, 1601)
    current = 1e-4 * rbl
    # C / g x ln(va / trip) for I = g V
    expected = 40e-15 / 1e-4 * math.log(1.3 / 0.65)
    assert model.discharge_time(40e-15, rbl, current, 1.3, 0.65) == pytest.approx(expected, rel=1e-4)


def test_discharge_time_needs_a_sweep_that_spans_the_swing():
    rbl = np.linspace(0.9, 1.8, 10)
    with pytest.raises(ValueError, match="span"):
        model.discharge_time(40e-15, rbl, np.full_like(rbl, 1e-5), 1.3, 0.8)


def test_zero_read_failure_grows_as_sae_comes_early():
    discharges = [1.0e-9, 1.1e-9, 0.9e-9, 1.05e-9, 0.95e-9]
    noise = [0.01e-9] * 5
    late = model.zero_read_failure(2.0e-9, discharges, noise)
    early = model.zero_read_failure(1.2e-9, discharges, noise)
    assert late < 1e-6 < early


def test_droop_failure_known_answer():
    # margin mean 1.3 - 0.8 - 15 x 1 nA x 1 ns / 10 fF = 0.5 - 1.5 mV
    trips = [0.79, 0.81, 0.80, 0.80]
    leaks = [0.9e-9, 1.1e-9, 1.0e-9, 1.0e-9]
    probability = model.droop_failure(1.3, trips, leaks, 1e-9, 10e-15, 0.005)
    trip_sigma = np.std(trips, ddof=1)
    leak_sigma = np.std(leaks, ddof=1)
    sigma = math.sqrt(trip_sigma**2 + 0.005**2 + 15 * (leak_sigma * 1e-9 / 10e-15) ** 2)
    assert probability == pytest.approx(model.gaussian_tail(0.5 - 1.5e-3, sigma))


# access

def test_access_is_the_sum_of_the_stages():
    stages = {"clock_to_rd": 2.0, "rd_to_sae_raw": 1.5, "sae_raw_to_sae": 0.4, "sae_to_dout": 0.6}
    assert model.access_time(stages) == pytest.approx(4.5)
    del stages["sae_to_dout"]
    with pytest.raises(ValueError, match="sae_to_dout"):
        model.access_time(stages)


def test_capture_fails_past_the_read_phase():
    assert model.capture_failure(9.9) == 0.0
    assert model.capture_failure(10.1) == 1.0


def test_access_error_takes_the_worst_code_in_either_order():
    modelled = {3: 5.0, 4: 5.2, 5: 5.4}
    assert model.access_error_pct(modelled, {3: 5.0, 4: 5.0, 5: 6.0}) == pytest.approx(10.0)
    assert model.access_error_pct(modelled, {3: 6.0, 4: 5.0, 5: 5.4}) == pytest.approx(100 / 6)
    # a model above and below the transistors counts the same
    assert model.access_error_pct({3: 4.5, 4: 5.5, 5: 5.0}, {3: 5.0, 4: 5.0, 5: 5.0}) == pytest.approx(10.0)


def test_access_error_needs_three_codes():
    assert model.access_error_pct({3: 5.0, 4: 5.0, 5: 5.0}, {3: 5.0, 4: 5.0}) is None
    with pytest.raises(ValueError, match="code 6"):
        model.access_error_pct({3: 5.0, 4: 5.0, 5: 5.0}, {3: 5.0, 4: 5.0, 6: 5.0})


# trim and vmin

def test_chosen_code_from_the_model_sense_failures():
    failures = {code: (1e-3 if code < 2 else 1e-9) for code in range(8)}
    assert model.chosen_code(failures) == 4
    assert model.chosen_code({code: 0.5 for code in range(8)}) is None
    with pytest.raises(ValueError, match="codes"):
        model.chosen_code({0: 1e-9})


SWEEP = [1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8]


def test_vmin_is_the_lowest_passing_level():
    failures = dict(zip(SWEEP, [1e-2, 1e-5, 5e-7, 1e-9, 1e-10, 1e-11, 1e-12, 1e-12, 1e-12]))
    assert model.vmin(failures) == 1.2


def test_vmin_with_a_failing_top_point_is_none():
    failures = dict(zip(SWEEP, [1e-9] * 8 + [1e-3]))
    assert model.vmin(failures) is None
    failures[1.8] = None
    assert model.vmin(failures) is None


def test_vmin_stops_at_a_failing_level_inside_the_sweep():
    failures = dict(zip(SWEEP, [1e-9, 1e-9, 1e-9, 1e-3, 1e-9, 1e-9, 1e-9, 1e-9, 1e-9]))
    assert model.vmin(failures) == 1.4
    failures[1.3] = None
    assert model.vmin(failures) == 1.4


def test_vmin_refuses_a_hole_in_the_sweep():
    failures = dict(zip(SWEEP, [1e-9] * 9))
    del failures[1.4]
    with pytest.raises(ValueError, match="hole"):
        model.vmin(failures)


# sweep files

def test_read_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vr0) i(vr1)\n 0.2 1e-6 2e-6\n 0.4 3e-6 4e-6\n")
    scale, (first, second) = sweeps.read_table(path, 2)
    assert list(scale) == [0.2, 0.4]
    assert list(first) == [1e-6, 3e-6]
    assert list(second) == [2e-6, 4e-6]


def test_read_table_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweeps.read_table(tmp_path / "none.txt", 2)
    path = tmp_path / "sweep.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty"):
        sweeps.read_table(path, 2)
    path.write_text(" v-sweep i(vr0)\n 0.2 1e-6\n 0.4 3e-6\n")
    with pytest.raises(ValueError, match="header"):
        sweeps.read_table(path, 2)
    path.write_text(" v-sweep i(vr0) i(vr1)\n 0.2 1e-6 2e-6\n 0.4 3e-6\n")
    with pytest.raises(ValueError, match="columns"):
        sweeps.read_table(path, 2)
    path.write_text(" v-sweep i(vr0) i(vr1)\n 0.2 1e-6 2e-6\n 0.4 3e-6 nan\n")
    with pytest.raises(ValueError, match="non-finite"):
        sweeps.read_table(path, 2)
    path.write_text(" v-sweep i(vr0) i(vr1)\n 0.2 1e-6 2e-6\n 0.4 3e-6 x\n")
    with pytest.raises(ValueError, match="non-numeric"):
        sweeps.read_table(path, 2)


def test_read_records(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("trip 0 0.78 -12.0\nnoise 0 0.005\n")
    records = sweeps.read_records(path, {"trip": 2, "noise": 1})
    assert records == {"trip": {0: [0.78, -12.0]}, "noise": {0: [0.005]}}


def test_read_records_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweeps.read_records(tmp_path / "none.txt", {"noise": 1})
    path = tmp_path / "noise.txt"
    for text, message in (("noise 0\n", "needs"), ("hum 0 1\n", "unknown"), ("noise 0 x\n", "unreadable"),
                          ("noise 0 1\nnoise 0 2\n", "twice")):
        path.write_text(text)
        with pytest.raises(ValueError, match=message):
            sweeps.read_records(path, {"noise": 1})
