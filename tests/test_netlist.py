import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from varbank.netlist import path_between  # noqa: E402
from varbank import capture  # noqa: E402

BLOCK = """* test block
.subckt block a en y va vss
xi1 a  n1 va vss inv
xg  n1 en
+ n2 va vss nand2
xi2 n2 y  va vss inv_x4
* a branch off the path
xb  n1 side va vss inv
xf  ff clk q va vss dff
.ends block
"""


def generator():
    spec = importlib.util.spec_from_file_location("bench_generator", ROOT / "benches" / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_path_keeps_only_the_gates_between_the_nets_in_order():
    stage = path_between(BLOCK, "block", "a", "y", side_inputs=("en",))
    assert [words[0] for words in stage] == ["xi1", "xg", "xi2"]
    assert stage[1] == ["xg", "n1", "en", "n2", "va", "vss", "nand2"]


def test_an_input_the_bench_lacks_fails():
    with pytest.raises(ValueError, match="xg also needs en"):
        path_between(BLOCK, "block", "a", "y")


def test_a_missing_path_fails():
    with pytest.raises(ValueError, match="no gate path"):
        path_between(BLOCK, "block", "y", "a")


def test_control_gates_sae_with_the_read_phase():
    text = (ROOT / "circuits" / "control.spice").read_text()
    stage = path_between(text, "control", "sae_raw", "sae", side_inputs=("rd",))
    assert "rd" in stage[0]
    assert stage[-1][2] == "sae"


def pwl_levels(line, at_ns):
    """Level (0 or 1) of a PWL source line of the generated decks at a time inside a flat stretch."""
    points = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(text.rstrip("n")) for text in points[0::2]]
    levels = [0 if text == "0" else 1 for text in points[1::2]]
    level = levels[0]
    for time, value in zip(times, levels):
        if time <= at_ns:
            level = value
    return level


def test_capture_follows_control_and_steps_the_code_between_reads():
    deck = generator().capture().splitlines()
    text = (ROOT / "circuits" / "control.spice").read_text()
    for source, target in (("rdb", "rd"), ("rdb", "pre_b"), ("sae_raw", "sae")):
        for words in path_between(text, "control", source, target, side_inputs=("rd",)):
            assert " ".join("0" if word == "vss" else word for word in words) in deck
    sources = {line.split()[0]: line for line in deck if line.startswith(("vtrim", "vpl", "vrdb"))}
    for index, read in enumerate(capture.reads()):
        middle = capture.phase_start_ns(index) + capture.PHASE_NS / 2
        code = sum(pwl_levels(sources[f"vtrim{bit}"], middle) << bit for bit in range(3))
        assert code == read.code
        assert pwl_levels(sources[f"vpl{read.row}"], middle) == 1
        assert pwl_levels(sources[f"vpl{1 - read.row}"], middle) == 0
        assert pwl_levels(sources["vrdb"], middle) == 0
        assert pwl_levels(sources["vrdb"], middle + capture.SLOT_NS / 2) == 1
