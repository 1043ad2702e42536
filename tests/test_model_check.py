import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_check", ROOT / "benches" / "model_check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)


# readers

def test_figures_known_answer_and_garbled_values():
    assert check.figures("margin0_c4_ns = 0.25\nwrong0_c4 = 1\nnoise\n", "log") == {"margin0_c4_ns": 0.25,
                                                                                    "wrong0_c4": 1.0}
    with pytest.raises(check.CheckError, match="not a number"):
        check.figures("margin0_c4_ns = 0.2x\n", "log")
    with pytest.raises(check.CheckError, match="twice"):
        check.figures("wrong0_c4 = 1\nwrong0_c4 = 0\n", "log")
    with pytest.raises(check.CheckError, match="finite"):
        check.figures("wrong0_c4 = nan\n", "log")


LINE = ("sense at va 1.2, code 4: 0-read margin 0.5123 ns, sigma 0.0981 ns, failure 3.1e-07; "
        "1-read failure 1.2e-15")


def test_sense_lines_known_answer():
    text = "at 1.3 V and 125 C, " + LINE.replace("va 1.2", "va 1.3") + "\n" + LINE + "\nvmin_v = 1.2\n"
    lines = check.sense_lines(text, "log")
    assert lines == {(1.2, 4): {"mean": 0.5123, "sigma": 0.0981, "p0": 3.1e-07, "p1": 1.2e-15}}
    # another code at the same Va is a line of its own
    assert list(check.sense_lines(LINE + "\n" + LINE.replace("code 4", "code 0"), "log")) == [(1.2, 4), (1.2, 0)]


def test_sense_lines_fail_when_garbled_or_repeated():
    with pytest.raises(check.CheckError, match="unreadable"):
        check.sense_lines(LINE.replace("sigma", "spread"), "log")
    with pytest.raises(check.CheckError, match="unreadable number"):
        check.sense_lines(LINE.replace("0.5123", "0.5.123"), "log")
    with pytest.raises(check.CheckError, match="twice"):
        check.sense_lines(LINE + "\n" + LINE, "log")


def test_capture_samples_need_every_sample_and_figure(tmp_path):
    for sample in range(1, 4):
        folder = tmp_path / "spec" / "capture" / f"ss_cold_vdd_1.2_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"margin0_c4_ns = {0.1 * sample}\nwrong0_c4 = 0\n")
    samples = check.capture_samples(tmp_path, ["margin0_c4_ns", "wrong0_c4"], count=3)
    assert [sample["margin0_c4_ns"] for sample in samples] == pytest.approx([0.1, 0.2, 0.3])
    with pytest.raises(check.CheckError, match="expected 4"):
        check.capture_samples(tmp_path, ["margin0_c4_ns"], count=4)
    with pytest.raises(check.CheckError, match="no wrong1_c4"):
        check.capture_samples(tmp_path, ["wrong1_c4"], count=3)


def test_reads_that_started_with_their_own_value_are_left_out():
    samples = [{"unstarted1_c4": 0, "wrong1_c4": 0}, {"unstarted1_c4": 1, "wrong1_c4": 1},
               {"unstarted1_c4": 0, "wrong1_c4": 1}]
    kept = check.started(samples, 1, 4)
    assert [sample["wrong1_c4"] for sample in kept] == [0, 1]
    with pytest.raises(check.CheckError, match="no sample"):
        check.started([{"unstarted1_c4": 1}], 1, 4)


# statistics

def test_clopper_pearson_known_answers():
    # 5 of 50: 0.03328 to 0.21814; 0 of 50: 0 to 0.07112; 50 of 50: 0.92888 to 1
    assert check.clopper_pearson(5, 50) == pytest.approx((0.03328, 0.21814), abs=2e-5)
    assert check.clopper_pearson(0, 50) == pytest.approx((0.0, 0.07112), abs=2e-5)
    assert check.clopper_pearson(50, 50) == pytest.approx((0.92888, 1.0), abs=2e-5)
    # mirrored counts give mirrored intervals
    low, high = check.clopper_pearson(12, 50)
    assert check.clopper_pearson(38, 50) == pytest.approx((1 - high, 1 - low), abs=1e-9)
    with pytest.raises(check.CheckError, match="binomial"):
        check.clopper_pearson(51, 50)


def test_binomial_cdf_known_answer():
    # P(X <= 1) for 3 trials at 0.5 is 4/8
    assert check.binomial_cdf(1, 3, 0.5) == pytest.approx(0.5)
    assert check.binomial_cdf(0, 50, 0.1) == pytest.approx(0.9**50)


def test_mean_and_sigma_intervals_known_answers():
    # 50 samples: t(0.975, 49) = 2.00958, sigma bounds 0.83531 and 1.24536 times s
    low, high = check.mean_interval(1.0, 0.5, 50)
    assert (high - 1.0) == pytest.approx(2.00958 * 0.5 / math.sqrt(50), rel=1e-4)
    assert (1.0 - low) == pytest.approx(high - 1.0)
    assert check.sigma_interval(0.1, 50) == pytest.approx((0.083531, 0.124536), rel=2e-3)
    assert check.mean_sigma([1.0, 2.0, 3.0]) == pytest.approx((2.0, 1.0))
    with pytest.raises(check.CheckError, match="two"):
        check.mean_sigma([1.0])


def test_normal_quantile_known_answers():
    assert check.normal_quantile(0.5) == pytest.approx(0.0, abs=1e-9)
    assert check.normal_quantile(0.025) == pytest.approx(1.959964, abs=1e-5)
    assert check.normal_quantile(0.975) == pytest.approx(-1.959964, abs=1e-5)
    with pytest.raises(check.CheckError):
        check.normal_quantile(0.0)


def test_next_va_between_the_bracketing_points_in_either_order():
    # quantile of the failure linear in Va: z = 10 (va - 1.1), so failure 0.25 (z 0.674) at 1.167
    def failure(va):
        return 0.5 * math.erfc(10 * (va - 1.1) / math.sqrt(2))

    levels = [(va, failure(va)) for va in (1.0, 1.1, 1.2, 1.3)]
    assert check.next_va(levels) == pytest.approx(1.17)
    assert check.next_va(list(reversed(levels))) == pytest.approx(1.17)
    # extrapolated below the sweep when every point passes
    assert check.next_va([(1.3, failure(1.3)), (1.4, failure(1.4))]) == pytest.approx(1.17)
    with pytest.raises(check.CheckError, match="two"):
        check.next_va([(1.2, 0.3)])


# the yield bench's own printing, read back

def yield_bench():
    spec = importlib.util.spec_from_file_location("yield_bench", ROOT / "benches" / "yield_model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


YIELD = yield_bench()


def sense_at(level, code, blocks):
    """Sense failures that pass codes 1 to 5 at 1.3 V, 125 C and fall with Va at the corner."""
    if level == YIELD.TRIM_VA and blocks == "hot":
        p0 = 1e-9 if 1 <= code <= 5 else 0.3
    else:
        p0 = 0.5 * math.erfc((level - 1.15) * 40 / math.sqrt(2))
    return {"0-read": p0, "1-read": 1e-30}, (-0.2e-9 + level * 1e-10, 0.0625e-9)


def failures_at(level, vmax, code, blocks):
    sense, margin = sense_at(level, code, blocks)
    return {"write 0": 1e-12, **sense}, 4.5, margin


def stub_blocks(monkeypatch, failing_level=None):
    monkeypatch.setattr(YIELD, "block_sweeps", lambda env, tag, *rest, **keywords: "hot" if tag == "trim" else "cold")
    monkeypatch.setattr(YIELD, "missing_stage", lambda level, code, blocks: "a sense delay gives no sae"
                        if level == failing_level and blocks == "cold" else None)
    monkeypatch.setattr(YIELD, "sense_at", sense_at)
    monkeypatch.setattr(YIELD, "failures_at", failures_at)


def test_the_check_reads_what_the_yield_bench_prints(monkeypatch, capsys):
    stub_blocks(monkeypatch, failing_level=1.0)
    YIELD.yield_check({"vdd": 1.3, "temp": -40.0, "vmax": 1.71})
    text = capsys.readouterr().out + "cpu_minutes = 6.5\n"

    found = check.figures(text, "log")
    assert found == {"model_code": 3, "vmin_v": 1.3, "cpu_minutes": 6.5}
    lines = check.sense_lines(text, "log")
    # the trim's own lines at 125 C are left out, the failing level 1.0 has none, and the
    # corner's own Va has every code
    assert sorted(key for key in lines if key[1] == 3) == [(1.1, 3), (1.2, 3), (1.3, 3), (1.4, 3), (1.5, 3),
                                                            (1.6, 3), (1.7, 3), (1.8, 3)]
    assert sorted(key for key in lines if key[1] != 3) == [(1.3, other) for other in (0, 1, 2, 4, 5, 6, 7)]
    p0, margin = sense_at(1.2, 3, "cold")
    assert lines[(1.2, 3)]["mean"] == pytest.approx(margin[0] * 1e9, rel=1e-4)
    assert lines[(1.2, 3)]["sigma"] == pytest.approx(margin[1] * 1e9, rel=1e-4)
    assert lines[(1.2, 3)]["p0"] == pytest.approx(p0["0-read"], rel=1e-3)
    assert lines[(1.2, 3)]["p1"] == pytest.approx(1e-30, rel=1e-3)


def test_the_check_reads_an_off_grid_run(monkeypatch, capsys):
    stub_blocks(monkeypatch)
    YIELD.yield_check({"vdd": 1.17, "temp": -40.0, "vmax": 1.71})
    text = capsys.readouterr().out
    assert check.figures(text, "log") == {"model_code": 3}
    assert sorted(check.sense_lines(text, "log")) == [(1.17, code) for code in range(8)]


def test_model_run_finds_the_first_sample_by_signoff_folder_names(tmp_path):
    # signoff names a run folder after its point: "ss_cold sample 1", "ss_cold vdd=1.17 sample 1"
    line = LINE.replace("code 4", "code 3")
    for folder, text in (("ss_cold_sample_1", line + "\nmodel_code = 3\nvmin_v = 1.2\n"),
                         ("ss_cold_sample_2", "model_code = 4\n")):
        (tmp_path / "grid" / "spec" / "yield_model" / folder).mkdir(parents=True)
        (tmp_path / "grid" / "spec" / "yield_model" / folder / "command.log").write_text(text)
    found, lines = check.model_run(tmp_path / "grid")
    assert found == {"model_code": 3, "vmin_v": 1.2} and list(lines) == [(1.2, 3)]

    folder = tmp_path / "off" / "spec" / "yield_model" / "ss_cold_vdd_1.17_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(line.replace("va 1.2", "va 1.17") + "\nmodel_code = 3\n")
    found, lines = check.model_run(tmp_path / "off")
    assert found == {"model_code": 3} and list(lines) == [(1.17, 3)]
    with pytest.raises(check.CheckError, match="first sample"):
        check.model_run(tmp_path / "none")


def test_capture_runs_are_held_to_the_corner_temperature(monkeypatch):
    commands = []

    class Done:
        returncode = 1

    monkeypatch.setattr(check.subprocess, "run", lambda command, cwd: commands.append(command) or Done())
    check.signoff_sim("signoff/var_bank.toml", "capture", Path("out"), 50, va=1.3, jobs=2, at_corner_temp=True)
    check.signoff_sim("signoff/var_bank.toml", "yield_model", Path("out"), 2, va=1.17)
    capture, model = (" ".join(command) for command in commands)
    assert "--corner ss_cold --samples 50 -j 2" in capture
    assert "--at vdd=1.3 --at temp=-40" in capture
    assert model.endswith("--at vdd=1.17") and "temp" not in model


def sense(p0):
    return {"mean": 0.1, "sigma": 0.1, "p0": p0, "p1": 0.0}


def test_in_band_prefers_the_model_code_then_the_failure_nearest_the_target():
    lines = {(1.3, 3): sense(1e-9), (1.3, 0): sense(0.15), (1.3, 1): sense(0.3), (1.2, 3): sense(0.45)}
    assert check.in_band(lines, 3) == ((1.2, 3), lines[(1.2, 3)])
    del lines[(1.2, 3)]
    assert check.in_band(lines, 3) == ((1.3, 1), lines[(1.3, 1)])
    assert check.in_band({(1.3, 3): sense(1e-9), (1.3, 0): sense(0.9)}, 3) is None


def test_find_band_reads_the_grid_before_running_anything(monkeypatch):
    monkeypatch.setattr(check, "signoff_sim", lambda *arguments, **keywords: pytest.fail("no model run expected"))
    grid = {(1.3, 3): sense(1e-30), (1.4, 3): sense(1e-40), (1.3, 0): sense(0.15)}
    assert check.find_band("config", Path("out"), 3, grid) == ((1.3, 0), grid[(1.3, 0)])


def test_a_broken_level_stands_as_a_failure_at_the_model_code(tmp_path):
    folder = tmp_path / "grid" / "spec" / "yield_model" / "ss_cold_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        LINE + "\nva 1.1: the read path gives no sae inside the read phase, so the level fails\n"
        "model_code = 4\nvmin_v = 1.2\n")
    found, lines = check.model_run(tmp_path / "grid")
    assert sorted(lines) == [(1.1, 4), (1.2, 4)]
    assert lines[(1.1, 4)]["p0"] == 1.0 and math.isnan(lines[(1.1, 4)]["mean"])
    (folder / "command.log").write_text(LINE + "\nva 1.2: no sae, so the level fails\nmodel_code = 4\n")
    with pytest.raises(check.CheckError, match="both fails and has a sense line"):
        check.model_run(tmp_path / "grid")
    (folder / "command.log").write_text("va 1.1: no sae, so the level fails\n")
    with pytest.raises(check.CheckError, match="no model code"):
        check.model_run(tmp_path / "grid")


def test_find_band_brackets_a_broken_level(monkeypatch):
    # 1.1 V fails outright and 1.2 V gives 4e-9: the search runs between them, and a second
    # broken level narrows the bracket again before the band is found
    runs = []
    answers = {1.16: {(1.16, 4): {"mean": math.nan, "sigma": math.nan, "p0": 1.0, "p1": 1.0}},
               1.19: {(1.19, 4): sense(0.2)}}
    monkeypatch.setattr(check, "signoff_sim", lambda config, bench, out, samples, va, jobs: runs.append(va))
    monkeypatch.setattr(check, "model_run", lambda folder: ({"model_code": 4}, answers[runs[-1]]))
    grid = {(1.1, 4): {"mean": math.nan, "sigma": math.nan, "p0": 1.0, "p1": 1.0}, (1.2, 4): sense(4e-9),
            (1.3, 4): sense(1e-26)}
    assert check.find_band("config", Path("out"), 4, grid) == ((1.19, 4), answers[1.19][(1.19, 4)])
    assert runs == [1.16, 1.19]
