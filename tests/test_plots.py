import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_access = script("plot_access")
plot_yield = script("plot_yield")


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    log = tmp_path / "command.log"
    log.write_text(text.replace(old, new))
    return log


# access against trim code

def test_access_values():
    times, error = plot_access.read_access(CASES / "yield_model_nominal.log")
    assert sorted(times) == list(range(8))
    assert times[0] == (None, None, None)
    assert times[1] == (3.024, None, None)
    assert times[3] == (3.329, 3.646, None)
    assert times[4] == (3.493, 3.787, 3.902)
    assert error == 0.29


def test_access_wrong_read_without_error(tmp_path):
    log = edited(tmp_path, "yield_model_nominal.log", "column_slice 3.787 ns, var_bank 3.902 ns",
                 "column_slice wrong read, var_bank wrong read")
    log.write_text(log.read_text().replace("access_error_pct = 0.29",
                                           "a compared run has no access time, so no access error is given"))
    times, error = plot_access.read_access(log)
    assert times[4] == (3.493, plot_access.WRONG, plot_access.WRONG)
    assert error is None


@pytest.mark.parametrize("old, new", [
    ("model 3.329 ns", "model 3.3x29 ns"),
    ("transistors column_slice 3.646 ns", "transistors column_slice 3.646"),
    ("transistors column_slice 3.646 ns", "transistors 3.646 ns"),
    ("column_slice 3.787 ns, var_bank 3.902 ns", "column_slice 3.787 ns var_bank 3.902 ns"),
    ("transistors not run\naccess at code 2", "transistors no correct read\naccess at code 2"),
    ("access_error_pct = 0.29", "access_error_pct = high"),
])
def test_access_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(ValueError, match="cannot read"):
        plot_access.read_access(edited(tmp_path, "yield_model_nominal.log", old, new))


@pytest.mark.parametrize("old, new, message", [
    ("access_error_pct = 0.29\n", "", "no line 'access_error_pct"),
    ("access at code 6: model 3.807 ns, transistors not run\n", "", "not at codes 0 to 7"),
    ("access at code 6:", "access at code 5:", "given twice"),
])
def test_access_incomplete_log_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        plot_access.read_access(edited(tmp_path, "yield_model_nominal.log", old, new))


def test_access_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        plot_access.read_access(tmp_path / "command.log")


# bit failure against Va

def test_yield_values():
    code, failures, vmin = plot_yield.read_yield(CASES / "yield_model_sample.log")
    assert code == 4
    assert failures == {1.0: 1.0, 1.1: 3.2e-3, 1.2: 4.5e-7, 1.3: 2.1e-12, 1.4: 0.0}
    assert vmin == 1.2


def test_yield_without_vmin(tmp_path):
    log = edited(tmp_path, "yield_model_sample.log", "vmin_v = 1.2", "the top of the sweep fails, so no Vmin is given")
    assert plot_yield.read_yield(log)[2] is None


@pytest.mark.parametrize("old, new", [
    ("bit failure 4.5e-07", "bit failure 4.5e-0.7"),
    ("va 1.1: bit failure", "va 1.1: bit fail"),
    ("so the level fails", "so the level is skipped"),
    ("model_code = 4", "model_code = four"),
    ("vmin_v = 1.2", "vmin_v = 1.2 V"),
])
def test_yield_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(ValueError, match="cannot read"):
        plot_yield.read_yield(edited(tmp_path, "yield_model_sample.log", old, new))


@pytest.mark.parametrize("old, new, message", [
    ("vmin_v = 1.2\n", "", "no line 'vmin_v"),
    ("model_code = 4\n", "", "no line 'model_code"),
    ("vmin_v = 1.2", "vmin_v = 1.25", "not one of the swept levels"),
    ("va 1.2:", "va 1.1:", "given twice"),
    ("bit failure 3.2e-03", "bit failure 3.2", "is no probability"),
])
def test_yield_incomplete_log_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        plot_yield.read_yield(edited(tmp_path, "yield_model_sample.log", old, new))


# the scripts themselves

@pytest.mark.parametrize("name", ["plot_access", "plot_yield", "plot_margins"])
def test_missing_folder_exits_nonzero(tmp_path, name):
    done = subprocess.run([sys.executable, ROOT / "doc" / f"{name}.py", tmp_path / "absent"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
