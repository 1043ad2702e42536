import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from varbank import capture  # noqa: E402

VA = 1.3
TRIP = 0.6
NS = 1e-9


CLOSING_NS = 0.1


def waves(outcomes, sequence=None, zero_high=False, step_ns=0.01):
    """Synthetic rd, sae, saeb, rbl, m2 and q for a read sequence, saeb falling CLOSING_NS after sae.

    outcomes[k] is (sae_ns, resolve_ns, right, rbl_at_sae) for read k, times counted from its
    phase start; resolve_ns is None where the master never resolves.
    """
    sequence = sequence or capture.reads()
    stop = capture.stop_ns(len(sequence))
    time = np.arange(0.0, stop + step_ns, step_ns)
    rd, sae, rbl, m2, q = (np.zeros_like(time) for _ in range(5))
    saeb = np.full_like(time, VA)
    rbl[:] = VA
    level_zero, level_one = (VA, 0.0) if zero_high else (0.0, VA)
    m2[:] = level_one
    held = 1 - sequence[0].expected
    q[:] = VA * held
    for index, read in enumerate(sequence):
        start = capture.phase_start_ns(index)
        end = start + capture.PHASE_NS
        sae_ns, resolve_ns, right, rbl_at_sae = outcomes[index]
        phase = (time >= start + 0.05) & (time < end)
        rd[phase] = VA
        sae[(time >= start + sae_ns) & (time < end)] = VA
        saeb[(time >= start + sae_ns + CLOSING_NS) & (time < end)] = 0.0
        rbl[phase] = np.interp(time[phase], [start, start + sae_ns], [VA, rbl_at_sae])
        if read.expected == 0 and resolve_ns is not None:
            m2[(time >= start + resolve_ns) & (time < end)] = level_zero
        held = read.expected if right else held
        q[time >= start + sae_ns + 0.3] = VA * held
    return time * NS, rd, sae, saeb, rbl, m2, q


def good(sequence=None, sae_ns=2.0, resolve_ns=1.6, rbl_one=1.2):
    sequence = sequence or capture.reads()
    return [(sae_ns, resolve_ns if read.expected == 0 else None, True,
             0.1 if read.expected == 0 else rbl_one) for read in sequence]


def judged(outcomes):
    return {(o.read.code, o.read.expected): o for o in outcomes if o.read.judged}


def test_sequence_reads_every_code_both_ways_starting_opposite():
    sequence = capture.reads()
    # a setup read between the two reads of each code below the counted ones only
    assert len(sequence) == 1 + 2 * capture.CODES + capture.UPPER_CODE
    held = None
    for read in sequence:
        if read.judged:
            assert held == 1 - read.expected
        held = read.expected
    pairs = {(read.code, read.expected) for read in sequence if read.judged}
    assert pairs == {(code, value) for code in range(capture.CODES) for value in (0, 1)}
    assert all(read.code == capture.SETUP_CODE for read in sequence if not read.judged)


def bracket_text(low, high, s_low=VA, s_high=0.0):
    return f"{s_low} {s_high} {low} {high}\n"


def test_trip_is_the_middle_of_the_final_bracket():
    width = capture.trip_resolution(VA)
    assert capture.trip_from_bisection(bracket_text(0.7, 0.7 + width), VA) == pytest.approx(0.7 + width / 2)


def test_trip_bisection_must_straddle_half_va_and_be_halved():
    width = capture.trip_resolution(VA)
    with pytest.raises(ValueError, match="straddle"):
        capture.trip_from_bisection(bracket_text(0.7, 0.7 + width, s_low=0.2), VA)
    with pytest.raises(ValueError, match="straddle"):
        capture.trip_from_bisection(bracket_text(0.7, 0.7 + width, s_high=1.0), VA)
    with pytest.raises(ValueError, match="halved"):
        capture.trip_from_bisection(bracket_text(0.7, 0.75), VA)
    with pytest.raises(ValueError, match="outside"):
        capture.trip_from_bisection(bracket_text(0.1, 0.1 + width), VA)
    with pytest.raises(ValueError, match="4"):
        capture.trip_from_bisection("1.3 0 0.7", VA)


@pytest.mark.parametrize("zero_high", [False, True])
def test_margins_have_known_values(zero_high):
    time, rd, sae, saeb, rbl, m2, q = waves(good(sae_ns=2.0, resolve_ns=1.6, rbl_one=1.2), zero_high=zero_high)
    outcomes = capture.judge(time, VA, rd, sae, saeb, rbl, m2, q, TRIP, rbl)
    zero, one = judged(outcomes)[(3, 0)], judged(outcomes)[(3, 1)]
    assert zero.margin == pytest.approx(0.5 * NS, abs=0.02 * NS)
    assert one.margin == pytest.approx(1.2 - TRIP, abs=1e-3)
    assert zero.right and one.right
    assert capture.disagreements(outcomes) == []


def test_late_master_gives_a_negative_margin():
    outcomes = good()
    index = next(k for k, read in enumerate(capture.reads()) if read.judged and read.code == 0 and read.expected == 0)
    outcomes[index] = (2.0, 2.5, False, 0.1)
    time, rd, sae, saeb, rbl, m2, q = waves(outcomes)
    # the setup read of the 0 row after it restores dout, so the sequence goes on
    result = judged(capture.judge(time, VA, rd, sae, saeb, rbl, m2, q, TRIP, rbl))[(0, 0)]
    assert result.margin == pytest.approx(-0.4 * NS, abs=0.02 * NS)
    assert not result.right


def test_unresolved_master_is_bounded_by_the_phase():
    outcomes = good()
    index = next(k for k, read in enumerate(capture.reads()) if read.judged and read.code == 0 and read.expected == 0)
    outcomes[index] = (2.0, None, False, 0.9)
    time, rd, sae, saeb, rbl, m2, q = waves(outcomes)
    result = judged(capture.judge(time, VA, rd, sae, saeb, rbl, m2, q, TRIP, rbl))[(0, 0)]
    assert result.margin == pytest.approx((2.0 + CLOSING_NS - capture.PHASE_NS) * NS, abs=0.02 * NS)


def test_disagreement_between_margin_and_outcome_is_listed():
    outcomes = good()
    index = next(k for k, read in enumerate(capture.reads()) if read.judged and read.code == 5 and read.expected == 1)
    # bitline below the trip at sae, yet dout reads 1
    outcomes[index] = (2.0, None, True, 0.5)
    time, rd, sae, saeb, rbl, m2, q = waves(outcomes)
    found = capture.disagreements(capture.judge(time, VA, rd, sae, saeb, rbl, m2, q, TRIP, rbl))
    assert [(o.read.code, o.read.expected) for o in found] == [(5, 1)]


def test_read_after_a_wrong_read_counts_wrong_and_is_no_disagreement():
    sequence = capture.reads()
    outcomes = good(sequence)
    # a wrong 0-read at code 4 leaves dout at 1 for the 1-read that follows it
    index = next(k for k, read in enumerate(sequence) if read.judged and read.code == 4 and read.expected == 0)
    outcomes[index] = (2.0, None, False, 0.5)
    time, rd, sae, saeb, rbl, m2, q = waves(outcomes)
    result = capture.judge(time, VA, rd, sae, saeb, rbl, m2, q, TRIP, rbl)
    after = judged(result)[(4, 1)]
    assert after.unstarted and not after.right
    assert [(o.read.code, o.read.expected) for o in capture.disagreements(result)] == []
    values = capture.figures(result)
    assert values["wrong0_c4"] == 1 and values["wrong1_c4"] == 1 and values["wrong_reads_upper"] == 2
    assert values["unstarted0_c4"] == 0 and values["unstarted1_c4"] == 1


def test_read_that_starts_with_its_own_value_after_a_right_read_fails():
    sequence = capture.reads()
    time, rd, sae, saeb, rbl, m2, q = waves(good(sequence))
    # dout forced to 1 before the 1-read at code 5, although the 0-read before it was right
    index = next(k for k, read in enumerate(sequence) if read.judged and read.code == 5 and read.expected == 1)
    start = capture.phase_start_ns(index) * NS
    q[(time > start - 0.02 * NS) & (time < start + 0.5 * NS)] = VA
    with pytest.raises(ValueError, match="already holds"):
        capture.judge(time, VA, rd, sae, saeb, rbl, m2, q, TRIP, rbl)


def test_bitline_not_precharged_fails():
    time, rd, sae, saeb, rbl, m2, q = waves(good())
    start = capture.phase_start_ns(4) * NS
    rbl[(time > start - 1 * NS) & (time < start + 0.2 * NS)] = 0.5 * VA
    with pytest.raises(ValueError, match="precharged"):
        capture.judge(time, VA, rd, sae, saeb, rbl, m2, q, TRIP, rbl)


def test_missing_sae_or_saeb_fails():
    for name in ("sae", "saeb"):
        time, rd, sae, saeb, rbl, m2, q = waves(good())
        start = capture.phase_start_ns(6) * NS
        phase = (time > start) & (time < start + capture.PHASE_NS * NS)
        if name == "sae":
            sae[phase] = 0.0
        else:
            saeb[phase] = VA
        with pytest.raises(ValueError, match=f"{name} does not"):
            capture.judge(time, VA, rd, sae, saeb, rbl, m2, q, TRIP, rbl)


def outcome(code, expected, right, margin=1.0, judged_read=True):
    return capture.Outcome(capture.Read(code, expected, expected, judged_read), right, margin, 0.0)


def all_right():
    return [outcome(code, value, True) for code in range(capture.CODES) for value in (0, 1)]


def test_figures_count_wrong_reads_and_the_lowest_right_code():
    outcomes = all_right()
    for index, item in enumerate(outcomes):
        if item.read.code <= 1 and item.read.expected == 0:
            outcomes[index] = outcome(item.read.code, 0, False, -1.0)
    values = capture.figures(outcomes)
    assert values["wrong0_c0"] == 1 and values["wrong0_c1"] == 1 and values["wrong1_c1"] == 0
    assert values["lowest_right_code"] == 2
    assert values["wrong_reads_upper"] == 0
    assert values["margin0_c2_ns"] == pytest.approx(1e9)


def test_a_hole_in_the_window_sets_the_lowest_right_code_above_it():
    for hole, kind in ((5, 1), (4, 0)):
        outcomes = all_right()
        outcomes = [outcome(o.read.code, o.read.expected, False) if (o.read.code, o.read.expected) == (hole, kind)
                    else o for o in outcomes]
        values = capture.figures(outcomes)
        assert values["lowest_right_code"] == hole + 1
        assert values["wrong_reads_upper"] == 1


def test_no_right_top_code_prints_no_lowest_code():
    outcomes = [outcome(o.read.code, o.read.expected, o.read.code != capture.CODES - 1) for o in all_right()]
    assert "lowest_right_code" not in capture.figures(outcomes)


def test_wrong_setup_read_or_missing_code_fails():
    with pytest.raises(ValueError, match="setup"):
        capture.figures(all_right() + [outcome(capture.SETUP_CODE, 0, False, judged_read=False)])
    with pytest.raises(ValueError, match="every code"):
        capture.figures(all_right()[:-1])


def test_replica_bitline_not_precharged_fails():
    time, rd, sae, saeb, rbl, m2, q = waves(good())
    replica = rbl.copy()
    start = capture.phase_start_ns(9) * NS
    replica[(time > start - 1 * NS) & (time < start + 0.2 * NS)] = 0.8 * VA
    with pytest.raises(ValueError, match="replica"):
        capture.judge(time, VA, rd, sae, saeb, rbl, m2, q, TRIP, replica)
