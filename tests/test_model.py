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


def test_master_times_add_the_wordline_discharge_and_resolve():
    assert model.master_times(0.5e-9, [1.0e-9, 1.2e-9], [0.3e-9, 0.2e-9]) == pytest.approx([1.8e-9, 1.9e-9])
    with pytest.raises(ValueError, match="against"):
        model.master_times(0.5e-9, [1.0e-9, 1.2e-9], [0.3e-9])
    with pytest.raises(ValueError, match="finite"):
        model.master_times(0.5e-9, [1.0e-9, float("nan")], [0.3e-9, 0.2e-9])


def test_zero_read_margin_known_answer():
    # sae at 2.0 +- 0.1 ns, master less its own closing at 1.5 +- 0.2 ns (sample sigmas), noise 0.05 ns:
    # margin 0.5 ns, sigma sqrt(0.1^2 + 0.2^2 + 0.05^2) = 0.2291 ns
    saes = [2.0e-9 - 0.1e-9 / math.sqrt(2), 2.0e-9 + 0.1e-9 / math.sqrt(2)]
    masters = [1.6e-9 - 0.2e-9 / math.sqrt(2), 1.6e-9 + 0.2e-9 / math.sqrt(2)]
    closings = [0.1e-9, 0.1e-9]
    mean, sigma = model.zero_read_margin(saes, masters, closings, [0.05e-9, 0.05e-9])
    assert mean == pytest.approx(0.5e-9)
    assert sigma == pytest.approx(0.22913e-9, rel=1e-4)
    # Q(0.5 / 0.22913) = Q(2.1822) = 0.014547
    assert model.zero_read_failure(saes, masters, closings, [0.05e-9] * 2) == pytest.approx(0.014547, rel=1e-3)


def test_zero_read_margin_takes_each_latch_with_its_own_closing():
    # a late master whose own saeb is late as well loses nothing: the lags are 1.0 ns each
    saes = [2.0e-9, 2.2e-9]
    mean, sigma = model.zero_read_margin(saes, [1.1e-9, 1.4e-9], [0.1e-9, 0.4e-9], [0.0, 0.0])
    assert mean == pytest.approx(1.1e-9)
    assert sigma == pytest.approx(np.std(saes, ddof=1))
    # the same closings paired the other way round spread the lags
    _, paired_wrongly = model.zero_read_margin(saes, [1.1e-9, 1.4e-9], [0.4e-9, 0.1e-9], [0.0, 0.0])
    assert paired_wrongly > sigma


def test_zero_read_margin_is_sae_less_master_not_the_reverse():
    closings = [0.0, 0.0]
    early_master = model.zero_read_margin([2.0e-9, 2.1e-9], [1.0e-9, 1.1e-9], closings, [0.0, 0.0])
    late_master = model.zero_read_margin([1.0e-9, 1.1e-9], [2.0e-9, 2.1e-9], closings, [0.0, 0.0])
    assert early_master[0] == pytest.approx(1.0e-9)
    assert late_master[0] == pytest.approx(-1.0e-9)
    assert model.zero_read_failure([2.0e-9, 2.1e-9], [1.0e-9, 1.1e-9], closings, [0.0, 0.0]) < 1e-6
    assert model.zero_read_failure([1.0e-9, 1.1e-9], [2.0e-9, 2.1e-9], closings, [0.0, 0.0]) > 1 - 1e-6
    # a later closing gives the master more time
    later = model.zero_read_margin([1.0e-9, 1.1e-9], [2.0e-9, 2.1e-9], [1.5e-9, 1.5e-9], [0.0, 0.0])
    assert later[0] == pytest.approx(0.5e-9)


def test_zero_read_failure_grows_as_sae_comes_early_or_spreads():
    masters = [1.0e-9, 1.1e-9, 0.9e-9, 1.05e-9, 0.95e-9]
    closings = [0.05e-9] * 5
    noise = [0.01e-9] * 5
    late = model.zero_read_failure([2.0e-9, 2.05e-9, 1.95e-9], masters, closings, noise)
    early = model.zero_read_failure([1.2e-9, 1.25e-9, 1.15e-9], masters, closings, noise)
    assert late < 1e-6 < early
    # the same mean sae with twice its spread fails more
    narrow = model.zero_read_failure([1.5e-9, 1.55e-9, 1.45e-9], masters, closings, noise)
    wide = model.zero_read_failure([1.5e-9, 1.6e-9, 1.4e-9], masters, closings, noise)
    assert narrow < wide


def test_zero_read_margin_fails_on_missing_or_garbled_input():
    closings = [0.0, 0.0]
    with pytest.raises(ValueError, match="two values"):
        model.zero_read_margin([2.0e-9], [1.0e-9, 1.1e-9], closings, [0.0])
    with pytest.raises(ValueError, match="two values"):
        model.zero_read_margin([2.0e-9, 2.1e-9], [], [], [0.0])
    with pytest.raises(ValueError, match="against"):
        model.zero_read_margin([2.0e-9, 2.1e-9], [1.0e-9, 1.1e-9], [0.0], [0.0])
    with pytest.raises(ValueError, match="non-finite"):
        model.zero_read_margin([2.0e-9, float("nan")], [1.0e-9, 1.1e-9], closings, [0.0])
    with pytest.raises(ValueError, match="finite"):
        model.zero_read_margin([2.0e-9, 2.1e-9], [1.0e-9, 1.1e-9], [0.0, float("inf")], [0.0])
    with pytest.raises(ValueError, match="noise"):
        model.zero_read_margin([2.0e-9, 2.1e-9], [1.0e-9, 1.1e-9], closings, [])
    with pytest.raises(ValueError, match="noise"):
        model.zero_read_margin([2.0e-9, 2.1e-9], [1.0e-9, 1.1e-9], closings, [-1e-12])
    with pytest.raises(ValueError, match="sigma"):
        model.zero_read_failure([2.0e-9, 2.0e-9], [1.0e-9, 1.0e-9], closings, [0.0, 0.0])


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
    assert model.access_error_pct(modelled, {3: 5.0, 4: 5.0, 5: 6.0}, {4: 5.2}) == pytest.approx(10.0)
    assert model.access_error_pct(modelled, {3: 6.0, 4: 5.0, 5: 5.4}, {4: 5.2}) == pytest.approx(100 / 6)
    # a model above and below the transistors counts the same
    assert model.access_error_pct({3: 4.5, 4: 5.5, 5: 5.0}, {3: 5.0, 4: 5.0, 5: 5.0}, {5: 5.0}) == pytest.approx(10.0)


def test_access_error_takes_the_macro_when_it_is_worst_and_the_slice_when_it_is():
    modelled = {3: 4.9, 4: 5.0, 5: 5.1}
    slices = {3: 4.9, 4: 5.0, 5: 5.1}
    # model 5.0 against the macro's 5.5 is 9.09% short, the slices agree
    assert model.access_error_pct(modelled, slices, {4: 5.5}) == pytest.approx(100 * 0.5 / 5.5)
    # the other way round: the macro agrees and one slice code is 8% off
    assert model.access_error_pct(modelled, {3: 4.9, 4: 5.0, 5: 5.1 / 1.08}, {4: 5.0}) == pytest.approx(8.0)


def test_access_error_needs_three_codes_and_the_macro():
    assert model.access_error_pct({3: 5.0, 4: 5.0, 5: 5.0}, {3: 5.0, 4: 5.0}, {4: 5.0}) is None
    assert model.access_error_pct({3: 5.0, 4: 5.0, 5: 5.0}, {3: 5.0, 4: 5.0, 5: 5.0}, {}) is None
    with pytest.raises(ValueError, match="code 6"):
        model.access_error_pct({3: 5.0, 4: 5.0, 5: 5.0}, {3: 5.0, 4: 5.0, 6: 5.0}, {4: 5.0})
    with pytest.raises(ValueError, match="code 2"):
        model.access_error_pct({3: 5.0, 4: 5.0, 5: 5.0}, {3: 5.0, 4: 5.0, 5: 5.0}, {2: 5.0})
    with pytest.raises(ValueError, match="positive"):
        model.access_error_pct({3: 5.0, 4: 5.0, 5: 5.0}, {3: 5.0, 4: 5.0, 5: 5.0}, {4: 0.0})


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


# the bench's own readers

def bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("yield_bench", Path(__file__).resolve().parents[1] / "benches"
                                                  / "yield_model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


YIELD = bench()


def master_wave(time, start, resolve_at, rising):
    """m2 at one rail until resolve_at, then a 20 ps swing to the other, around a 1.3 V supply."""
    low, high = (0.0, 1.3) if rising else (1.3, 0.0)
    return np.interp(time, [0.0, resolve_at - 10e-12, resolve_at + 10e-12, 1.0], [low, low, high, high])


def test_resolve_times_known_answer_in_both_directions():
    start = YIELD.LATCH_FALL_NS * 1e-9
    time = np.linspace(0.0, start + 3e-9, 3001)
    # rbl falls 1 V/ns from 1.3 V, so it crosses 0.8 V 0.5 ns into the fall
    rbl = np.where(time < start, 1.3, np.maximum(1.3 - (time - start) * 1e9, 0.2))
    falling = master_wave(time, start, start + 0.8e-9, rising=False)
    rising = master_wave(time, start, start + 1.1e-9, rising=True)
    resolves = YIELD.resolve_times(time, rbl, [falling, rising], [0.8, 0.7], 1.3, "test")
    assert resolves == pytest.approx([0.3e-9, 0.5e-9], abs=2e-12)


def test_resolve_times_of_a_stalled_master_and_an_untouched_trip():
    start = YIELD.LATCH_FALL_NS * 1e-9
    time = np.linspace(0.0, start + 3e-9, 3001)
    rbl = np.where(time < start, 1.3, np.maximum(1.3 - (time - start) * 1e9, 0.2))
    stalled = np.full_like(time, 1.3)
    assert YIELD.resolve_times(time, rbl, [stalled], [0.8], 1.3, "test") == [None]
    with pytest.raises(YIELD.BenchError, match="trip"):
        YIELD.resolve_times(time, rbl, [stalled], [0.1], 1.3, "test")


def test_rbl_fall_of_a_constant_current():
    ports = {"rbl": np.linspace(0.2, 1.8, 41), "reads": [np.full(41, 10e-6), np.full(41, 30e-6)]}
    fall = YIELD.rbl_fall(1.3, ports, 40e-15)
    # 20 uA into 40 fF is 0.5 V/ns, so 1.1 V down to 0.2 V takes 2.2 ns
    assert fall[0] == (0.0, 1.3)
    assert fall[-1][0] == pytest.approx(2.2e-9, rel=1e-9)
    assert fall[-1][1] == pytest.approx(0.2)
    assert len(fall) == YIELD.LATCH_FALL_POINTS


def test_array_header_switches_mismatch_on_and_needs_a_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 klu\n")
    env = YIELD.array_env({"header": header, "folder": tmp_path})
    assert "MC_MM_SWITCH=1" in env["header"].read_text() and env["header"] != header
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=7 klu\n")
    assert YIELD.array_env({"header": header, "folder": tmp_path})["header"] == header
    header.write_text(".param MC_MM_SWITCH=0\n.option klu\n")
    with pytest.raises(YIELD.BenchError, match="seed"):
        YIELD.array_env({"header": header, "folder": tmp_path})
    header.write_text(".option seed=1\n")
    with pytest.raises(YIELD.BenchError, match="MC_MM_SWITCH"):
        YIELD.array_env({"header": header, "folder": tmp_path})


def control_gates():
    from varbank.netlist import instances
    text = (Path(__file__).resolve().parents[1] / "circuits" / "control.spice").read_text()
    return {words[0]: words for words in instances(text, "control")}


def test_sae_gate_copy_is_the_control_blocks_own():
    gates = control_gates()
    for tag, rd, ground in (("copy", "va", "0"), ("7", "rd", "vss")):
        copy = [line.split() for line in YIELD.sae_gate("sae_in", "sae_out", tag, rd=rd, ground=ground)]
        # the gates that control.spice has between sae_raw and sae, in signal order
        assert [words[0] for words in copy] == ["xsan_" + tag, "xsai_" + tag]
        rename = {"sae_raw": "sae_in", "sae": "sae_out", "rd": rd, "va": "va", "vss": ground}
        for words in copy:
            original = gates[words[0].rsplit("_", 1)[0]]
            assert words[-1] == original[-1]
            assert words[1:-1] == [rename.get(net, f"{net}_{tag}") for net in original[1:-1]]


def test_sae_gate_copy_has_no_read_enable_of_its_own():
    lines = [line.split() for line in YIELD.sae_gate("sae_in", "sae")]
    assert "rd" not in sum(lines, [])
    assert all(words[-3:-1] == ["va", "0"] for words in lines)


def test_closing_delays_known_answer():
    time = np.linspace(0.0, YIELD.LATCH_FALL_NS * 1e-9, 2501)
    sae = np.interp(time, [0.0, 0.5e-9, 0.7e-9, 1.0], [0.0, 0.0, 1.3, 1.3])
    # sae crosses 0.65 V at 0.6 ns; the saebs fall through it 40 ps and 90 ps later
    saebs = [np.interp(time, [0.0, at - 10e-12, at + 10e-12, 1.0], [1.3, 1.3, 0.0, 0.0]) for at in (0.64e-9, 0.69e-9)]
    assert YIELD.closing_delays(time, sae, saebs, 1.3, "test") == pytest.approx([40e-12, 90e-12], abs=2e-12)
    # a saeb that stays high leaves its master open
    assert YIELD.closing_delays(time, sae, [saebs[0], np.full_like(time, 1.3)], 1.3, "test")[1] is None
    with pytest.raises(YIELD.BenchError, match="sae does not rise"):
        YIELD.closing_delays(time, np.zeros_like(time), saebs, 1.3, "test")


def periphery_file(path, sae_rise_ns):
    """A periphery table at 1.3 V: clock edges at 5 and 25 ns, falling at 15 and 35 ns, one read."""
    time = np.linspace(0.0, 36e-9, 3601)

    def step(rise_ns, fall_ns=None, high=1.3):
        corners = [0.0, rise_ns * 1e-9, (rise_ns + 0.1) * 1e-9]
        values = [0.0, 0.0, high]
        if fall_ns is not None:
            corners += [fall_ns * 1e-9, (fall_ns + 0.1) * 1e-9]
            values += [high, 0.0]
        return np.interp(time, corners + [1.0], values + [values[-1]])

    clk = step(5.0, 15.0) + step(25.0, 35.0)
    columns = [clk, step(27.0), step(27.5, high=1.71), step(28.5), step(sae_rise_ns)]
    rows = [" ".join(f"{value:.6e}" for value in (moment, *(column[index] for column in columns)))
            for index, moment in enumerate(time)]
    path.write_text(" time v(clk) v(rd) v(rwl0) v(sae_raw) v(sae)\n" + "\n".join(rows) + "\n")


def test_read_periphery_stages_and_a_sae_after_the_read_phase(tmp_path):
    periphery_file(tmp_path / "periphery0_3.txt", 29.0)
    periphery_file(tmp_path / "periphery0_4.txt", 35.5)
    result = YIELD.read_periphery({"folder": tmp_path}, "periphery", [1.3], [3, 4], 1.71)
    assert result[(1.3, 3)]["clock_to_rd"] == pytest.approx(2.0, abs=0.005)
    assert result[(1.3, 3)]["rd_to_sae_raw"] == pytest.approx(1.5, abs=0.005)
    assert result[(1.3, 3)]["sae_raw_to_sae"] == pytest.approx(0.5, abs=0.005)
    assert len(result[(1.3, 3)]["sae_edge"]) == YIELD.EDGE_POINTS + 1
    # the clock falls at 35 ns and ends the read phase before this sae
    assert result[(1.3, 4)] is None


def test_sae_pulse_follows_the_edge_then_falls_before_the_read():
    time = np.linspace(0.0, 20e-9, 20001)
    sae = np.interp(time, [0.0, 10e-9, 10.4e-9, 20e-9], [0.0, 0.0, 1.3, 1.3])
    edge = YIELD.edge_points(time, sae, 10.2e-9, YIELD.SAE_BEFORE_NS, YIELD.SAE_AFTER_NS, YIELD.LATCH_SAE_NS)
    pulse = YIELD.sae_pulse(edge)
    moments = [moment for moment, _ in pulse]
    assert moments == sorted(moments) and len(set(moments)) == len(moments)
    assert len(edge) == YIELD.EDGE_POINTS + 1
    # the edge crosses 0.65 V SAE_BEFORE_NS after LATCH_SAE_NS, and sae is low again before rbl falls
    crossing = YIELD.waveform.crossings([m for m, _ in pulse], [v for _, v in pulse], 0.65, +1)
    assert crossing[0] == pytest.approx((YIELD.LATCH_SAE_NS + YIELD.SAE_BEFORE_NS) * 1e-9, abs=5e-12)
    assert pulse[-2][1] == 0.0 and pulse[-2][0] < YIELD.LATCH_FALL_NS * 1e-9


def test_compared_codes_are_the_nominal_code_and_its_neighbours():
    assert YIELD.COMPARE_CODES == [2, 3, 4]


def test_delay_decks_split_the_draws_without_a_gap_or_repeat():
    copies = [copy for deck in range(YIELD.DELAY_DECKS) for copy in YIELD.delay_copies(deck)]
    assert copies == list(range(YIELD.DELAY_DRAWS))


def test_a_later_delay_deck_draws_from_its_own_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=7 klu\n.temp 27\n")
    env = {"header": header, "folder": tmp_path}
    text = YIELD.reseeded(env, YIELD.DELAY_SEED_OFFSET, "delays1")["header"].read_text()
    assert f".option seed={7 + YIELD.DELAY_SEED_OFFSET} klu" in text
    assert ".param MC_MM_SWITCH=1" in text and header.read_text().count("seed=7 ") == 1


def test_a_header_without_one_seed_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option klu\n")
    with pytest.raises(YIELD.BenchError, match="0 fixed seeds"):
        YIELD.reseeded({"header": header, "folder": tmp_path}, 1000, "delays1")
