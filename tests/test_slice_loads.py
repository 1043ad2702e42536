import importlib.util
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "column.gds"
EXTRACTED = ROOT / "build" / "extracted" / "column.spice"
TOLERANCE = 0.02
NETLISTS = {"var_bank": 16, "column_slice": 1, "code_slice": 8, "code_slice3": 3}


def circuit_generator():
    spec = importlib.util.spec_from_file_location("circuit_generator", ROOT / "circuits" / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = circuit_generator()

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk])?[a-zA-Z]*", text.lower())
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def net_capacitance_ff(text):
    """Every capacitor touching each net, summed, in fF."""
    totals = defaultdict(float)
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor without a value: {line!r}")
        value = spice_number(fields[3]) * 1e15
        for net in set(fields[1:3]):
            totals[net] += value
    return totals


def gate_area_um2(text):
    """Gate area of the kit's transistors on each net, in um2."""
    areas = defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or not fields[5].startswith("sky130_fd_pr__"):
            continue
        sizes = {key: spice_number(value) for key, value in (field.split("=", 1) for field in fields[6:] if "=" in field)}
        areas[fields[2]] += sizes["w"] * sizes["l"]
    return areas


@pytest.fixture(scope="module")
def extraction():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the column cannot be extracted")
    if not LAYOUT.is_file():
        pytest.fail(f"{LAYOUT.relative_to(ROOT)} is missing: build it with make layout")
    # the sources of build/column.gds in the Makefile
    sources = [ROOT / "layout" / "column.tcl", ROOT / "layout" / "draw.tcl"]
    stale = [path.name for path in sources if path.stat().st_mtime > LAYOUT.stat().st_mtime]
    if stale:
        pytest.fail(f"{LAYOUT.relative_to(ROOT)} is older than {', '.join(stale)}: rebuild it with make layout")
    result = subprocess.run(["signoff", "extract", "signoff/column.toml", "column"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        pytest.fail(f"signoff extract failed:\n{result.stdout}\n{result.stderr}")
    return EXTRACTED.read_text()


# the readers, on known netlists

def test_capacitance_sum_known_answer():
    text = "C0 sae va 2f\nC1 vss sae 1.5e-15\nC2 sae q 500a\nC3 q va 3f\nX0 a sae b c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    totals = net_capacitance_ff(text)
    assert totals["sae"] == pytest.approx(4.0)
    assert totals["q"] == pytest.approx(3.5)
    assert gate_area_um2(text)["sae"] == pytest.approx(0.15)


def test_capacitance_sum_fails_on_a_garbled_line():
    with pytest.raises(ValueError, match="without a value"):
        net_capacitance_ff("C0 sae va\n")
    with pytest.raises(ValueError, match="unreadable"):
        net_capacitance_ff("C0 sae va 2x.f\n")


# the generator's figures against the extraction

@pytest.mark.parametrize("net", ["sae", "we_en", "pre_b"])
def test_periphery_wire_within_two_percent_of_the_extraction(extraction, net):
    extracted = net_capacitance_ff(extraction)[net]
    assert extracted > 0, f"the extraction has no capacitor on {net}"
    assert GENERATOR.column_wire_ff(net) == pytest.approx(extracted, rel=TOLERANCE)


@pytest.mark.parametrize("kind", ["rwl", "wwl"])
def test_wordline_wire_within_two_percent_of_the_extraction_on_every_row(extraction, kind):
    totals = net_capacitance_ff(extraction)
    for row in range(GENERATOR.ROWS):
        assert GENERATOR.column_wire_ff(kind) == pytest.approx(totals[f"{kind}{row}"], rel=TOLERANCE), f"{kind}{row}"


def test_every_gate_load_matches_the_extracted_devices(extraction):
    areas = gate_area_um2(extraction)
    for net, (block, port) in GENERATOR.COLUMN_GATES.items():
        if block == "dff":
            continue
        drawn = areas[f"{net}0" if net in ("rwl", "wwl") else net]
        assert GENERATOR.gate_area(block, port) == pytest.approx(drawn, rel=1e-3), net


# the generated netlists

def column_ports():
    text = (ROOT / "circuits" / "column.spice").read_text()
    header = next(line.split() for line in text.splitlines() if line.lower().startswith(".subckt column "))
    return header[2:]


def connections(text):
    """Columns and data flip-flops on each net of a generated netlist, and its capacitors."""
    ports = column_ports()
    columns, flip_flops, capacitors = defaultdict(int), defaultdict(int), {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("x") and fields[-1] == "column":
            assert len(fields) == len(ports) + 2, line
            for port, net in zip(ports, fields[1:-1]):
                columns[(port, net)] += 1
        elif fields[0].startswith("x") and fields[-1] == "dff":
            flip_flops[fields[2]] += 1
        elif fields[0].startswith("c"):
            assert fields[2] == "vss", line
            capacitors[fields[1]] = spice_number(fields[3]) * 1e15
    return columns, flip_flops, capacitors


def expected_ff(extraction, net, columns, flip_flops):
    """The load that a netlist should carry on net: its own wire and the missing columns' gates and wire."""
    gates = gate_area_um2(extraction)
    wordline = re.fullmatch(r"(rwl|wwl)(\d+)", net)
    if wordline:
        kind = wordline.group(1)
        missing = GENERATOR.COLUMNS - columns[(net, net)]
        each = gates[net] * GENERATOR.GATE_FF_PER_UM2 + GENERATOR.column_wire_ff(kind)
        return GENERATOR.WORDLINE_FF + missing * each, missing
    span = GENERATOR.ACROSS_COLUMN_FF * GENERATOR.COLUMNS
    if net == "clkb":
        missing = GENERATOR.COLUMNS - flip_flops["clkb"]
        return span + missing * GENERATOR.gate_area("dff", "clk") * GENERATOR.GATE_FF_PER_UM2, missing
    port = "sae" if re.fullmatch(r"sae\d*", net) else net
    missing = GENERATOR.COLUMNS - columns[(port, net)]
    return span + missing * (gates[port] * GENERATOR.GATE_FF_PER_UM2 + GENERATOR.column_wire_ff(port)), missing


@pytest.mark.parametrize("name", sorted(NETLISTS))
def test_generated_loads_are_gates_and_wire_of_the_missing_columns(extraction, name):
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    columns, flip_flops, capacitors = connections(text)
    simulated = NETLISTS[name]
    assert sum(count for (port, _), count in columns.items() if port == "q") == simulated

    saes = [f"sae{index}" for index in range(simulated)] if name.startswith("code_slice") else ["sae"]
    nets = [f"{kind}{row}" for kind in ("rwl", "wwl") for row in range(GENERATOR.ROWS)]
    nets += ["clkb", "we_en", "pre_b", *saes]
    assert sorted(capacitors) == sorted(nets)
    for net in nets:
        expected, missing = expected_ff(extraction, net, columns, flip_flops)
        # printed to 10 aF
        assert capacitors[net] == pytest.approx(expected, rel=0, abs=0.006), f"{name} {net} ({missing} missing)"
        if name == "var_bank":
            assert missing == 0
