#!/usr/bin/env python3
import importlib.util
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from varbank import macro, measure, model, sweeps, trim, waveform  # noqa: E402
from varbank.netlist import path_between  # noqa: E402
from varbank.patterns import NOMINAL_CODE, PERIOD_NS, Cycle, clock_rise_ns  # noqa: E402
from varbank.readback import score  # noqa: E402
from varbank.spice import BenchError, environment, preamble, run_ngspice, transient  # noqa: E402
from varbank.stimulus import access_pins, trim_pins  # noqa: E402

FOLDERS = (ROOT / "circuits",)
SWEEP_VA = [round(1.0 + 0.1 * step, 1) for step in range(9)]
TRIM_VA = 1.3
TRIM_TEMP = 125.0
# decks run side by side
WORKERS = 2
# instances drawn in each array; the write array splits its 64 cells between the two writes, since
# each cell carries its own write driver
DRAWS = 64
WRITE_DRAWS = DRAWS // 2
# With mismatch on, every transistor carries its own model cards of about 1 MB. 64 sense delays
# with their sae gates held 2.8 GB, so the replica array draws the 50 that a sigma needs. Drawn and
# extracted, 50 of them held 5.7 GB beside the 1.5 GB latch deck, twice the 3 GB of a whole-macro
# run that CI's six jobs are sized for, so they run as two decks one after the other, the second
# with its own seed so that no draw repeats.
DELAY_DRAWS = 50
DELAY_DECKS = 2
DELAY_SEED_OFFSET = 1000
# the header's fixed seed, which the arrays need and a later replica deck moves
SEED_OPTION = re.compile(r"^(\.option.*\bseed\s*=\s*)(\d+)", re.IGNORECASE | re.MULTILINE)
# the rbl grid of the read-port sweeps
RBL_START, RBL_STOP, RBL_STEP = 0.2, 1.8, 0.04
# sense trips are looked for between these shares of va
TRIP_LOW, TRIP_HIGH = 0.3, 0.8
# write ramps, from below any cell's flipping level to 0.4 V above vmax
RAMP_START = 0.4
RAMP_NS = 60
# The port's current is counted from the read wordline at 90% of vmax, which leaves out the
# little that flows while it rises and so errs slow.
RWL_ON = 0.9
# test current drawn from the precharged rbl to weigh its capacitance
TEST_CURRENT = 10e-6
TEST_START_NS, TEST_STOP_NS = 2.5, 4.5
# Column deck reads, times from the end of precharge. Each read takes rbl to 0, and at ss_cold,
# Va 1.2 V, a 1.9 ns precharge brought it back only to 0.90 V, so every read gets 10 ns of it.
COLUMN_PRECHARGE_NS = 10.0
COLUMN_RWL_NS, COLUMN_SAE_NS, COLUMN_READ_NS = 0.4, 4.4, 6.4
# Latch array timing. sae pulses with rbl precharged, so that every slave holds a 1, and its rising
# edge is the periphery deck's own, so that each latch's saeb falls as in the macro. rbl then falls.
LATCH_SAE_NS = 0.3
SAE_BEFORE_NS, SAE_AFTER_NS = 0.3, 0.9
LATCH_SAE_FALL_NS = 1.8
LATCH_FALL_NS = 2.5
LATCH_FALL_POINTS = 24
# time allowed for a master to resolve once rbl has reached the bottom of the port sweep
RESOLVE_NS = 3.0
# replica array, rd from the periphery deck's own edge, resampled, then held
RD_BEFORE_NS, RD_AFTER_NS = 0.3, 0.7
RD_START_NS = 0.5
# points of a resampled rd or sae edge
EDGE_POINTS = 16
SAE_SLACK_NS = 2.0
# transient steps of the arrays, fine enough that edges interpolate to a few ps
ARRAY_STEP_NS = 0.02


def generator():
    spec = importlib.util.spec_from_file_location("circuit_generator", ROOT / "circuits" / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOADS = generator()


def sample_run(env):
    """Mismatch is drawn only in signoff's sample runs, whose header switches it on."""
    text = env["header"].read_text().replace(" ", "")
    if "MC_MM_SWITCH=1" in text:
        return True
    if "MC_MM_SWITCH=0" in text:
        return False
    raise BenchError(f"{env['header']}: no MC_MM_SWITCH setting")


def array_env(env):
    """The environment of the arrays, which draw mismatch in every run, since their spread is the model.

    A sample run's header already switches mismatch on. Otherwise a copy of the header does,
    with the run's own fixed seed.
    """
    if sample_run(env):
        return env
    text = env["header"].read_text()
    switched, count = re.subn(r"(MC_MM_SWITCH\s*=\s*)0\b", r"\g<1>1", text)
    if count != 1:
        raise BenchError(f"{env['header']}: {count} MC_MM_SWITCH settings, expected one")
    if not SEED_OPTION.search(text):
        raise BenchError(f"{env['header']}: no fixed seed for the arrays' mismatch")
    path = env["folder"] / "header_arrays.spice"
    path.write_text(switched)
    return {**env, "header": path}


def codes_at(codes, level):
    """The codes run at one level: codes is a list for every level or a dict by level."""
    return codes[level] if isinstance(codes, dict) else codes


def pwl_vector(points):
    """An ngspice vector for alter @source[pwl], from (time in s, volts) pairs."""
    return "[ " + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + " ]"


def pwl_text(points):
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


# block sweeps, direct current

def read_port_deck(env, name, temp, levels):
    """Read ports of DRAWS cells storing 0, each on its own rbl held by one swept source.

    The same sweep with rwl at vmax gives the read current and with rwl low the leakage.
    """
    lines = [preamble(f"read ports of {DRAWS} cells", env, temp, ["bitcell"], FOLDERS),
             f"vva va 0 {levels[0]:g}", f"vrwl rwl 0 {env['vmax']:g}", f"vrbl rbl 0 {levels[0]:g}"]
    for cell in range(DRAWS):
        lines += [f"xr{cell} 0 rwl va va rb{cell} va 0 bitcell", f"vr{cell} rbl rb{cell} 0",
                  f".nodeset v(xr{cell}.q)=0 v(xr{cell}.qb)={levels[0]:g}"]
    currents = " ".join(f"i(vr{cell})" for cell in range(DRAWS))
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vva dc = {level:g}",
                    f"alter vrwl dc = {env['vmax']:g}",
                    f"dc vrbl {RBL_START:g} {RBL_STOP:g} {RBL_STEP:g}",
                    f"wrdata {name}_read{index}.txt {currents}",
                    "alter vrwl dc = 0",
                    f"dc vrbl {RBL_START:g} {RBL_STOP:g} {RBL_STEP:g}",
                    f"wrdata {name}_leak{index}.txt {currents}"]
    run_deck(env, name, lines, control)


def hold_deck(env, name, temp, levels):
    """Butterfly curves of DRAWS idle cells, each storage node forced in turn.

    The forcing conductance is switched by an enable source and carries no current while
    disabled, so both halves of one curve come from the same draw.
    """
    lines = [preamble(f"butterflies of {DRAWS} cells", env, temp, ["bitcell"], FOLDERS),
             f"vva va 0 {levels[0]:g}", "vfrac frac 0 0", "bsweep sweep 0 v = v(frac) * v(va)",
             "venq enq 0 1", "venqb enqb 0 0"]
    for cell in range(DRAWS):
        lines += [f"xh{cell} 0 0 va va va va 0 bitcell",
                  f"bq{cell} xh{cell}.q 0 i = v(enq) * 100 * (v(xh{cell}.q) - v(sweep))",
                  f"bqb{cell} xh{cell}.qb 0 i = v(enqb) * 100 * (v(xh{cell}.qb) - v(sweep))"]
    forced_q = " ".join(f"v(xh{cell}.qb)" for cell in range(DRAWS))
    forced_qb = " ".join(f"v(xh{cell}.q)" for cell in range(DRAWS))
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vva dc = {level:g}",
                    "alter venq dc = 1", "alter venqb dc = 0", "dc vfrac 0 1 0.01",
                    f"wrdata {name}_q{index}.txt {forced_q}",
                    "alter venq dc = 0", "alter venqb dc = 1", "dc vfrac 0 1 0.01",
                    f"wrdata {name}_qb{index}.txt {forced_qb}"]
    run_deck(env, name, lines, control)


def write_deck(env, name, temp, levels):
    """Write-wordline ramps of cells writing a 0 and cells writing a 1, each through its own write driver.

    The ramp is slow enough that a cell flips within a few millivolts of its dc flipping
    level, and late rather than early. A dc sweep needs gmin stepping at every flip.
    """
    top = env["vmax"] + 0.4
    lines = [preamble(f"write ramps of {2 * WRITE_DRAWS} cells", env, temp, ["bitcell", "write_driver"], FOLDERS),
             f".param level = {levels[0]:g}",
             "vva va 0 {level}", f"vwwl wwl 0 pwl(0 {RAMP_START:g} 1n {RAMP_START:g} {RAMP_NS + 1:g}n {top:g})",
             "vwe we_en 0 {level}", "vpre pre_b 0 0", "vone one 0 {level}"]
    states = []
    for bit, data in ((0, "0"), (1, "one")):
        for cell in range(WRITE_DRAWS):
            tag = f"{bit}_{cell}"
            lines += [f"xw{tag} wwl 0 wbl{tag} wblb{tag} rbl{tag} va 0 bitcell",
                      f"xd{tag} {data} we_en pre_b wbl{tag} wblb{tag} rbl{tag} va 0 write_driver"]
            states.append(f"v(xw{tag}.q)={'{level}' if bit == 0 else 0} v(xw{tag}.qb)={0 if bit == 0 else '{level}'}")
    lines.append(".ic " + " ".join(states))
    nodes = " ".join(f"v(xw{bit}_{cell}.q) v(xw{bit}_{cell}.qb)" for bit in (0, 1) for cell in range(WRITE_DRAWS))
    control = []
    for index, level in enumerate(levels):
        control += [f"alterparam level = {level:g}", "reset", f"tran 0.1n {RAMP_NS + 1:g}n 0 0.2n",
                    f"wrdata {name}{index}.txt v(wwl) {nodes}"]
    run_deck(env, name, lines, control)


def noise_deck(env, name, temp, levels):
    """Sense inverter noise at its trip, from .noise around the operating point.

    ngspice has no periodic noise analysis, so this is an estimate: the output noise of
    the sense inverter integrated from 1 kHz to 100 GHz, referred to rbl by its gain at the trip.
    """
    lines = [preamble("sense latch noise at its trip", env, temp, ["sense_latch"], FOLDERS),
             ".options sparse", f"vva va 0 {levels[0]:g}", "vin in 0 dc 0 ac 1",
             "xl in 0 q va 0 sense_latch"]
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vva dc = {level:g}",
                    f"dc vin 0.2 {level:g} 0.001",
                    f"meas dc trip when v(xl.s) = {level / 2:g}",
                    "let gain = deriv(v(xl.s))",
                    f"meas dc slope find gain when v(xl.s) = {level / 2:g}",
                    f"echo trip {index} $&trip $&slope >> {name}.txt",
                    "alter vin dc = $&trip",
                    "noise v(xl.s) vin dec 20 1k 100g",
                    f"echo noise {index} $&onoise_total >> {name}.txt"]
    run_deck(env, name, lines, control)


def run_deck(env, name, lines, control):
    path = env["folder"] / f"{name}.txt"
    if path.exists():
        path.unlink()
    text = "\n".join(lines + ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
                     + control + [".endc", ".end", ""])
    run_ngspice(text, env["folder"], name)


# block sweeps, transient

def column_node(netlist_text, cell, node):
    """An inner net of the column, named as in its extraction or, when schematic, hierarchically."""
    extracted = f"{cell}_{node}"
    found = f" {extracted} " in netlist_text or f" {extracted}\n" in netlist_text
    return f"xcol.{extracted}" if found else f"xcol.{cell}.{node}"


def pulses(windows, high):
    """A pwl low but in each (start, stop) window in ns, with 100 ps edges."""
    points = ["0 0"]
    for start, stop in windows:
        points += [f"{start:g}n 0", f"{start + 0.1:g}n {high}", f"{stop:g}n {high}", f"{stop + 0.1:g}n 0"]
    return f"pwl({' '.join(points)})"


def column_reads():
    """Ends of precharge of the column deck's three reads in ns, and the deck's stop."""
    first = TEST_STOP_NS + 0.5 + COLUMN_PRECHARGE_NS
    starts = [first + read * (COLUMN_READ_NS + COLUMN_PRECHARGE_NS) for read in range(3)]
    return starts, starts[-1] + COLUMN_READ_NS + 1.5


def sae_gate(source, target, tag="copy", rd="va", ground="0"):
    """The control block's sae gate from source to target, read from circuits/control.spice.

    Instances and inner nets take the suffix _tag, and the gate's read-phase input goes to rd.
    """
    text = (ROOT / "circuits" / "control.spice").read_text()
    rename = {"sae_raw": source, "sae": target, "rd": rd, "va": "va", "vss": ground}
    lines = []
    for words in path_between(text, "control", "sae_raw", "sae", side_inputs=("rd",)):
        nets = [rename.get(net, f"{net}_{tag}") for net in words[1:-1]]
        lines.append(" ".join([f"{words[0]}_{tag}", *nets, words[-1]]))
    return lines


def column_deck(env, name, temp, levels):
    """The extracted column alone: rbl capacitance from a test current, then sae to dout in three reads.

    Row 0 stores 0 and row 1 stores 1, the other rows 0 so that a 1-read leaks most. The
    reads of rows 0, 1 and 0 leave dout rising in the second and falling in the third.
    sae comes through a copy of the control's sae gate, loaded by 15 more latches.
    """
    span = LOADS.ACROSS_COLUMN_FF * LOADS.COLUMNS
    sae_load = span + LOADS.missing_columns_ff("sae")
    rows = ["rwl0", "rwl1"] + ["0"] * 14
    starts, stop = column_reads()
    reads = [(start, start + COLUMN_READ_NS) for start in starts]
    wordlines = [[(start + COLUMN_RWL_NS, end) for start, end in reads[index::2]] for index in (0, 1)]
    lines = [preamble("extracted column: rbl capacitance and sense latch delay", env, temp,
                      ["column", "control"], FOLDERS),
             f".param vdd = {levels[0]:g}",
             "vva va 0 {vdd}", f"vvmax vmax 0 {env['vmax']:g}", "vd d 0 0", "vwe we_en 0 0",
             f"xcol {' '.join(['0'] * 16)} {' '.join(rows)} d we_en pre_b sae q va 0 column", "cq q 0 10f",
             f"vpre pre_s 0 {pulses([(2.0, TEST_STOP_NS + 0.5), *reads], '{vdd}')}",
             "rpre pre_s pre_b 1k",
             f"vrwl0 rwl0_s 0 {pulses(wordlines[0], '{vmax}')}", "rrwl0 rwl0_s rwl0 1k",
             f"vrwl1 rwl1_s 0 {pulses(wordlines[1], '{vmax}')}", "rrwl1 rwl1_s rwl1 1k",
             f"vsae sae_s 0 {pulses([(start + COLUMN_SAE_NS, end) for start, end in reads], '{vdd}')}",
             "rsae sae_s sae_in 1k",
             *sae_gate("sae_in", "sae"), f"csae sae 0 {sae_load:.2f}f",
             f"itest xcol.rbl 0 pwl(0 0 {TEST_START_NS:g}n 0 {TEST_START_NS + 0.01:g}n {TEST_CURRENT:g} "
             f"{TEST_STOP_NS:g}n {TEST_CURRENT:g} {TEST_STOP_NS + 0.01:g}n 0)",
             f".param vmax = {env['vmax']:g}"]
    netlist_text = env["netlist"].read_text()
    states = []
    for row in range(16):
        stored = 1 if row == 1 else 0
        states.append(f"v({column_node(netlist_text, f'xcell{row}', 'q')})={'{vdd}' if stored else 0} "
                      f"v({column_node(netlist_text, f'xcell{row}', 'qb')})={0 if stored else '{vdd}'}")
    lines.append(".ic " + " ".join(states))
    control = []
    for index, level in enumerate(levels):
        control += [f"alterparam vdd = {level:g}", "reset", f"tran 0.02n {stop:g}n 0 0.1n",
                    f"wrdata {name}{index}.txt v(xcol.rbl) v(rwl0) v(rwl1) v(sae) v(q)"]
    run_deck(env, name, lines, control)


def sae_pulse(edge):
    """The latch array's sae: edge (the periphery's rising sae, resampled), held, then a 100 ps fall."""
    held = edge[-1][1]
    return [*edge, (LATCH_SAE_FALL_NS * 1e-9, held), ((LATCH_SAE_FALL_NS + 0.1) * 1e-9, 0.0),
            ((LATCH_FALL_NS + 1) * 1e-9, 0.0)]


def latch_deck(env, name, temp, levels, falls, pulses):
    """Sense trips, closing delays and master resolve times of DRAWS sense latches, the same instances for all.

    At each level a dc sweep with sae high, where the master is closed and only the sense inverter
    follows rbl, gives each latch's trip. With the master open, every point where a latch's three
    stages are in transition needed gmin stepping. A transient then reads a 0 after a 1: sae pulses
    along pulses[level] with rbl precharged, so that every slave holds the 1 and each latch's saeb
    falls once, and rbl then falls along falls[level] ((time in s from the start of the fall,
    volts) at LATCH_FALL_POINTS points), sae staying low. Levels without both get the dc sweep alone.
    """
    start = LATCH_FALL_NS * 1e-9
    reading = [level for level in levels if falls.get(level) and pulses.get(level)]

    def rbl_points(level, fall):
        return [(0.0, level)] + [(start + time, volts) for time, volts in fall]

    lines = [preamble(f"sense trips and master resolve of {DRAWS} latches", env, temp, ["sense_latch"], FOLDERS),
             f"vva va 0 {levels[0]:g}"]
    if reading:
        lines += [f"vin in 0 dc 0 pwl({pwl_text(rbl_points(reading[0], falls[reading[0]]))})",
                  f"vsae sae 0 dc 0 pwl({pwl_text(pulses[reading[0]])})"]
    else:
        lines += ["vin in 0 dc 0", "vsae sae 0 dc 0"]
    for latch in range(DRAWS):
        lines.append(f"xl{latch} in sae q{latch} va 0 sense_latch")
    outputs = " ".join(f"v(xl{latch}.s)" for latch in range(DRAWS))
    masters = " ".join(f"v(xl{latch}.m2)" for latch in range(DRAWS))
    closings = " ".join(f"v(xl{latch}.saeb)" for latch in range(DRAWS))
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vva dc = {level:g}", f"alter vsae dc = {level:g}",
                    f"dc vin {TRIP_HIGH * level:.3f} {TRIP_LOW * level:.3f} -0.01",
                    f"wrdata {name}_trip{index}.txt {outputs}"]
        if level not in reading:
            continue
        fall = falls[level]
        stop = start + fall[-1][0] + RESOLVE_NS * 1e-9
        control += [f"alter @vin[pwl] = {pwl_vector(rbl_points(level, fall))}",
                    f"alter @vsae[pwl] = {pwl_vector(pulses[level])}",
                    f"alter vin dc = {level:g}", "alter vsae dc = 0",
                    f"tran {ARRAY_STEP_NS:g}n {stop:.6g} 0 {ARRAY_STEP_NS:g}n",
                    f"wrdata {name}_read{index}.txt v(in) v(sae) {masters} {closings}"]
    run_deck(env, name, lines, control)


def reseeded(env, offset, tag):
    """env with a copy of its header whose fixed seed is offset further."""
    text, count = SEED_OPTION.subn(lambda match: f"{match[1]}{int(match[2]) + offset}", env["header"].read_text())
    if count != 1:
        raise BenchError(f"{env['header']}: {count} fixed seeds, expected one")
    path = env["folder"] / f"header_{tag}.spice"
    path.write_text(text)
    return {**env, "header": path}


def delay_copies(deck):
    """The sense-delay copies of deck number deck: DELAY_DRAWS split into DELAY_DECKS runs."""
    size = -(-DELAY_DRAWS // DELAY_DECKS)
    return range(deck * size, min(DELAY_DRAWS, (deck + 1) * size))


def delay_deck(env, name, temp, levels, codes, edges, stops):
    """rd to sae of DELAY_DRAWS sense delays, each with its own copy of the sae gate and the macro's sae load.

    rd follows edges[level], the periphery deck's own rd edge at EDGE_POINTS points; stops[(level,
    code)] ends each transient. Levels without an edge are left out. The copies run in DELAY_DECKS
    decks one after the other, each deck past the first with its seed DELAY_SEED_OFFSET further.
    """
    columns = LOADS.COLUMNS
    sae_load = LOADS.ACROSS_COLUMN_FF * columns + LOADS.missing_columns_ff("sae", columns)
    first = next(edges[level] for level in levels if edges.get(level))
    for deck in range(DELAY_DECKS):
        copies = delay_copies(deck)
        deck_env = env if deck == 0 else reseeded(env, deck * DELAY_SEED_OFFSET, f"{name}{deck}")
        lines = [preamble(f"rd to sae of sense delays {copies[0]} to {copies[-1]}", deck_env, temp,
                          ["sense_delay", "control"], FOLDERS),
                 f"vva va 0 {levels[0]:g}", f"vvmax vmax 0 {env['vmax']:g}", "vvss vss 0 0",
                 f"vrd rd 0 pwl({pwl_text(first)})"]
        lines += [f"vcode{bit} code{bit} 0 0" for bit in range(3)]
        for copy in copies:
            lines.append(f"xd{copy} rd code0 code1 code2 sae_raw{copy} va vmax vss sense_delay")
            lines += sae_gate(f"sae_raw{copy}", f"sae{copy}", str(copy), rd="rd", ground="vss")
            lines.append(f"csae{copy} sae{copy} vss {sae_load:.2f}f")
        saved = "v(rd) " + " ".join(f"v(sae{copy})" for copy in copies)
        control = []
        for index, level in enumerate(levels):
            if not edges.get(level):
                continue
            control += [f"alter vva dc = {level:g}", f"alter @vrd[pwl] = {pwl_vector(edges[level])}"]
            for code in codes_at(codes, level):
                if stops.get((level, code)) is None:
                    continue
                control += [f"alter vcode{bit} dc = {level * (code >> bit & 1):g}" for bit in range(3)]
                control += [f"tran {ARRAY_STEP_NS:g}n {stops[(level, code)]:.6g} 0 {ARRAY_STEP_NS:g}n",
                            f"wrdata {name}{deck}_{index}_{code}.txt {saved}"]
        run_deck(deck_env, f"{name}{deck}", lines, control)


def periphery_deck(env, name, temp, levels, codes):
    """Control, row decoder, one read wordline driver and the sense delay: a write, then a timed read of row 0.

    A read after a write is the slow case, because its read enable arrives last. The 16
    columns are loads on the wordline and on the periphery nets.
    """
    cycles = [Cycle(1, 1, 0, 0), Cycle(1, 0, 0, 0)]
    stop = clock_rise_ns(1) + PERIOD_NS / 2 + 1
    columns = LOADS.COLUMNS
    rwl_load = LOADS.missing_wordline_ff("rwl", columns) + LOADS.WORDLINE_FF
    nets = ("clkb", "we_en", "pre_b", "sae")
    lines = [preamble("read path periphery", env, temp, ["control", "row_decoder", "wl_driver", "sense_delay"], FOLDERS),
             f".param vdd = {levels[0]:g}", ".param code0 = 0", ".param code1 = 0", ".param code2 = 0",
             "vva va 0 {vdd}", f"vvmax vmax 0 {env['vmax']:g}", "vvss vss 0 0"]
    lines += access_pins(cycles, [])
    for bit in range(3):
        lines += [f"vtrim{bit} trim{bit}_s 0 {{vdd * code{bit}}}", f"rtrim{bit} trim{bit}_s trim{bit} 1k"]
    lines += [
        "xctl clk ce we a0 a1 a2 a3 sae_raw clkb pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 rd wr pre_b we_en sae va vss control",
        f"xdec pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 rd wr {LOADS.bus('rin', 16)} {LOADS.bus('rinb', 16)} "
        f"{LOADS.bus('win', 16)} {LOADS.bus('winb', 16)} va vss row_decoder",
        "xdelay rd trim0 trim1 trim2 sae_raw va vmax vss sense_delay",
        "xrwd0 rin0 rinb0 rwl0 va vmax vss wl_driver",
        f"crwl0 rwl0 vss {rwl_load:.2f}f",
    ]
    lines += LOADS.periphery_loads({net: LOADS.missing_columns_ff(net, columns) for net in nets}, nets)
    control = []
    for index, level in enumerate(levels):
        for code in codes_at(codes, level):
            control += [f"alterparam vdd = {level:g}"]
            control += [f"alterparam code{bit} = {code >> bit & 1}" for bit in range(3)]
            control += ["reset", f"tran 0.02n {stop:g}n 0 0.1n",
                        f"wrdata {name}{index}_{code}.txt v(clk) v(rd) v(rwl0) v(sae_raw) v(sae)"]
    run_deck(env, name, lines, control)


# transistors: column_slice at each compared code

# Reads follow writes, whose read enable arrives last (the slow case of the access time), and
# dout turns both ways. The first read starts from an unknown dout and is not timed.
COMPARE_CYCLES = [
    Cycle(0, 0, 0, 0),
    Cycle(1, 1, 0, 1),
    Cycle(1, 1, 15, 0),
    Cycle(1, 0, 0, 1),
    Cycle(1, 1, 0, 1),
    Cycle(1, 0, 15, 0),
    Cycle(1, 1, 15, 0),
    Cycle(1, 0, 0, 1),
    Cycle(0, 0, 0, 0),
]
# the nominal code and its neighbours
COMPARE_CODES = [NOMINAL_CODE - 1, NOMINAL_CODE, NOMINAL_CODE + 1]


def transistor_access(env, code):
    """Access time in ns at one code on column_slice at the corner, None after a wrong read."""
    va, vmax = env["vdd"], env["vmax"]
    cycles = COMPARE_CYCLES
    stop = clock_rise_ns(len(cycles))
    lines = [preamble(f"access at code {code} on column_slice", env, env["temp"], ["column_slice"], FOLDERS),
             f".param vdd={va:g}", f"vva va 0 {va:g}", f"vvmax vmax 0 {vmax:g}", "vvss vss 0 0"]
    lines += access_pins(cycles, ["din"], word_in_reads=0) + trim_pins(code)
    lines += ["xslice clk ce we a0 a1 a2 a3 din trim0 trim1 trim2 dout va vmax vss column_slice", "cdout dout 0 10f"]
    name = f"transistors{code}"
    time, (clk, dout) = transient(env, name, lines, ["v(clk)", "v(dout)"], f"tran 0.1n {stop:g}n 0 0.1n")
    half = va / 2
    edges = waveform.crossings(time, clk, half, +1)
    if len(edges) < len(cycles):
        raise BenchError(f"{name}: {len(edges)} clock edges, expected {len(cycles)}")
    bad_bits, _ = score(cycles, time * 1e9, [dout], half, bits=1)
    if bad_bits:
        print(f"transistors: code {code} reads {bad_bits} bits wrong")
        return None
    timed = [index for index, cycle in enumerate(cycles) if cycle.ce and not cycle.we][1:]
    delays = waveform.settling_delays([edges[index] for index in timed], waveform.crossings(time, dout, half),
                                      PERIOD_NS * 1e-9)
    if None in delays:
        print(f"transistors: dout at code {code} did not switch in every timed read")
        return None
    return max(delays) * 1e9


# sweep readers

def folder_file(env, name):
    return env["folder"] / name


def read_ports(env, name, levels):
    """Per level: the rbl grid, each cell's read current and each cell's leakage at rbl = va, in A."""
    result = {}
    for index, level in enumerate(levels):
        rbl, reads = sweeps.read_table(folder_file(env, f"{name}_read{index}.txt"), DRAWS)
        grid, leaks = sweeps.read_table(folder_file(env, f"{name}_leak{index}.txt"), DRAWS)
        if not np.array_equal(rbl, grid):
            raise BenchError(f"{name}: read and leakage sweeps differ in rbl at level {level:g}")
        result[level] = {"rbl": rbl, "reads": [np.abs(read) for read in reads],
                         "leaks": [float(abs(np.interp(level, rbl, leak))) for leak in leaks]}
    return result


def trips_of(rbl, outputs, level, name):
    """Each latch's sense trip in V, None where a latch does not trip inside the sweep."""
    trips = []
    for latch, output in enumerate(outputs):
        found = waveform.crossings(rbl, output, level / 2)
        if len(found) > 1:
            raise BenchError(f"{name}: latch {latch} crosses va/2 {len(found)} times at va {level:g}")
        trips.append(found[0] if found else None)
    return trips


def resolve_times(time, rbl, masters, trips, level, name):
    """Time in s from rbl at each latch's own trip to its m2 through va/2, None where m2 stays.

    m2's direction for a 0 is read from the waveform: its level before the fall and at the end.
    """
    start = LATCH_FALL_NS * 1e-9
    before = int(np.searchsorted(time, start)) - 1
    if before < 0:
        raise BenchError(f"{name}: the transient at va {level:g} has no point before the fall")
    resolves = []
    for latch, (master, trip) in enumerate(zip(masters, trips)):
        direction = -1 if master[before] > level / 2 else +1
        at_trip = first_after(waveform.crossings(time, rbl, trip, -1), start)
        resolved = first_after(waveform.crossings(time, master, level / 2, direction), start)
        if at_trip is None:
            raise BenchError(f"{name}: rbl never reaches latch {latch}'s trip at va {level:g}")
        resolves.append(None if resolved is None else resolved - at_trip)
    return resolves


def closing_delays(time, sae, saebs, level, name):
    """Time in s from sae rising through va/2 to each latch's own saeb falling through va/2, in the sae pulse.

    None for a latch whose saeb does not fall before rbl does.
    """
    stop = LATCH_FALL_NS * 1e-9
    rise = first_after(waveform.crossings(time, sae, level / 2, +1), 0.0)
    if rise is None or rise > stop:
        raise BenchError(f"{name}: sae does not rise before the fall at va {level:g}")
    delays = []
    for saeb in saebs:
        fall = first_after(waveform.crossings(time, saeb, level / 2, -1), 0.0)
        delays.append(None if fall is None or fall > stop else fall - rise)
    return delays


def read_latches(env, name, levels):
    """Per level: each latch's trip in V, closing delay and resolve time in s; None where one is missing."""
    result = {}
    for index, level in enumerate(levels):
        rbl, outputs = sweeps.read_table(folder_file(env, f"{name}_trip{index}.txt"), DRAWS)
        trips = trips_of(rbl, outputs, level, name)
        missing = trips.count(None)
        if missing:
            print(f"{name}: {missing} latches do not trip between {TRIP_LOW:g} and {TRIP_HIGH:g} of va {level:g}")
            result[level] = {"trips": None, "closings": None, "resolves": None}
            continue
        path = folder_file(env, f"{name}_read{index}.txt")
        if not path.exists():
            result[level] = {"trips": trips, "closings": None, "resolves": None}
            continue
        time, (rbl_read, sae, *nodes) = sweeps.read_table(path, 2 * DRAWS + 2)
        masters, saebs = nodes[:DRAWS], nodes[DRAWS:]
        closings = closing_delays(time, sae, saebs, level, name)
        resolves = resolve_times(time, rbl_read, masters, trips, level, name)
        open_masters, unresolved = closings.count(None), resolves.count(None)
        if open_masters:
            print(f"{name}: {open_masters} latches' saeb does not fall with sae at va {level:g}")
        if unresolved:
            print(f"{name}: {unresolved} masters do not take a 0 at va {level:g}")
        result[level] = {"trips": trips, "closings": None if open_masters else closings,
                         "resolves": None if unresolved else resolves}
    return result


def read_delays(env, name, levels, codes):
    """Per level and code: each copy's rd to sae in s, None where a file or an edge is missing."""
    result = {}
    for index, level in enumerate(levels):
        for code in codes_at(codes, level):
            paths = [folder_file(env, f"{name}{deck}_{index}_{code}.txt") for deck in range(DELAY_DECKS)]
            if not all(path.exists() for path in paths):
                result[(level, code)] = None
                continue
            delays = []
            for deck, path in enumerate(paths):
                time, (rd, *saes) = sweeps.read_table(path, len(delay_copies(deck)) + 1)
                start = first_after(waveform.crossings(time, rd, level / 2, +1), 0.0)
                for sae in saes:
                    end = None if start is None else first_after(waveform.crossings(time, sae, level / 2, +1), start)
                    delays.append(None if end is None else end - start)
            if None in delays:
                print(f"{name}: {delays.count(None)} sense delays give no sae at va {level:g}, code {code}")
                result[(level, code)] = None
                continue
            result[(level, code)] = delays
    return result


def read_holds(env, name, levels):
    """Per level: the hold margin of the q = 1 lobe and of the q = 0 lobe of each cell."""
    result = {}
    for index, level in enumerate(levels):
        frac, qb_of_q = sweeps.read_table(folder_file(env, f"{name}_q{index}.txt"), DRAWS)
        frac_b, q_of_qb = sweeps.read_table(folder_file(env, f"{name}_qb{index}.txt"), DRAWS)
        if not np.array_equal(frac, frac_b):
            raise BenchError(f"{name}: the two halves of the butterflies differ in their sweep at va {level:g}")
        forced = frac * level
        # A node a microvolt below ground at the end of a sweep leaves a lobe open and its square 0,
        # so the curves are held to the rails.
        qb_of_q = [np.clip(curve, 0.0, level) for curve in qb_of_q]
        q_of_qb = [np.clip(curve, 0.0, level) for curve in q_of_qb]
        result[level] = {
            "q1": [measure.hold_margin(forced, qb_of_q[cell], forced, q_of_qb[cell], 1) for cell in range(DRAWS)],
            "q0": [measure.hold_margin(forced, qb_of_q[cell], forced, q_of_qb[cell], 0) for cell in range(DRAWS)],
        }
    return result


def read_writes(env, name, levels):
    """Per level: the flipping wordline level of each cell writing a 0 and of each writing a 1.

    A cell that does not flip by the top of the sweep is given the top, so that it counts as
    failing by at least 0.4 V.
    """
    result = {}
    for index, level in enumerate(levels):
        time, (wwl, *nodes) = sweeps.read_table(folder_file(env, f"{name}{index}.txt"), 4 * WRITE_DRAWS + 1)
        flips = {0: [], 1: []}
        for bit in (0, 1):
            for cell in range(WRITE_DRAWS):
                offset = 2 * (bit * WRITE_DRAWS + cell)
                q, qb = nodes[offset], nodes[offset + 1]
                try:
                    flips[bit].append(measure.flip_voltage(time, wwl, q, qb, start=1 - bit))
                except ValueError as error:
                    if "no flip" not in str(error):
                        raise BenchError(f"{name}: cell {cell} writing {bit} at va {level:g}: {error}") from None
                    flips[bit].append(float(wwl[-1]))
        result[level] = flips
    return result


def read_noise(env, name, levels):
    """Per level: the latch's input-referred noise sigma in V, from its output noise over its gain."""
    records = sweeps.read_records(folder_file(env, f"{name}.txt"), {"trip": 2, "noise": 1})
    result = {}
    for index, level in enumerate(levels):
        if index not in records["trip"] or index not in records["noise"]:
            raise BenchError(f"{name}: no noise record at va {level:g}")
        _, slope = records["trip"][index]
        (output_v2,) = records["noise"][index]
        if slope == 0 or output_v2 < 0:
            raise BenchError(f"{name}: unusable gain {slope!r} or noise {output_v2!r} at va {level:g}")
        result[level] = math.sqrt(output_v2) / abs(slope)
    return result


def first_after(times, moment):
    later = [time for time in times if time > moment]
    return later[0] if later else None


def read_column(env, name, levels):
    """Per level: rbl capacitance in F and the latch's sae-to-dout delay in ns (None if dout missed)."""
    result = {}
    for index, level in enumerate(levels):
        time, (rbl, _, _, sae, q) = sweeps.read_table(folder_file(env, f"{name}{index}.txt"), 5)
        start, stop = (TEST_START_NS + 0.05) * 1e-9, TEST_STOP_NS * 1e-9
        drop = np.interp(start, time, rbl) - np.interp(stop, time, rbl)
        if drop <= 0:
            raise BenchError(f"{name}: rbl did not fall under the test current at va {level:g}")
        capacitance = TEST_CURRENT * (stop - start) / drop
        rises = waveform.crossings(time, sae, level / 2, +1)
        if len(rises) != 3:
            print(f"{name}: {len(rises)} sae pulses at va {level:g}, where three were driven")
            result[level] = {"capacitance": capacitance, "sae_to_dout": None}
            continue
        delays = []
        for rise, direction in ((rises[1], +1), (rises[2], -1)):
            edge = first_after(waveform.crossings(time, q, level / 2, direction), rise)
            delays.append(None if edge is None or edge - rise > 2e-9 else edge - rise)
        latch = None if None in delays else max(delays) * 1e9
        result[level] = {"capacitance": capacitance, "sae_to_dout": latch}
    return result


def edge_points(time, trace, moment, before_ns, after_ns, start_ns):
    """trace around moment, resampled at EDGE_POINTS points and moved to start at start_ns."""
    window = np.linspace(moment - before_ns * 1e-9, moment + after_ns * 1e-9, EDGE_POINTS)
    levels = np.interp(window, time, trace)
    shift = start_ns * 1e-9 - window[0]
    return [(0.0, float(levels[0]))] + [(float(moment + shift), float(level)) for moment, level in zip(window, levels)]


def read_periphery(env, name, levels, codes, vmax):
    """Per level and code: the stage delays of the timed read in ns and the rd and sae edges.

    None where an edge is missing or sae rises after the clock has fallen, which ends the read phase.
    """
    result = {}
    for index, level in enumerate(levels):
        for code in codes_at(codes, level):
            time, (clk, rd, rwl, sae_raw, sae) = sweeps.read_table(folder_file(env, f"{name}{index}_{code}.txt"), 5)
            clock = waveform.crossings(time, clk, level / 2, +1)
            if len(clock) != 2:
                raise BenchError(f"{name}: {len(clock)} clock edges at va {level:g}, expected 2")
            start = clock[1]
            edges = [first_after(waveform.crossings(time, trace, threshold, +1), start)
                     for trace, threshold in ((rd, level / 2), (rwl, vmax / 2), (rwl, RWL_ON * vmax),
                                              (sae_raw, level / 2), (sae, level / 2))]
            phase_end = first_after(waveform.crossings(time, clk, level / 2, -1), start)
            if None in edges or phase_end is None or edges[-1] > phase_end:
                result[(level, code)] = None
                continue
            at_rd, at_rwl, at_rwl_on, at_sae_raw, at_sae = edges
            result[(level, code)] = {"clock_to_rd": (at_rd - start) * 1e9, "rd_to_rwl": (at_rwl - at_rd) * 1e9,
                                     "rd_to_rwl_on": (at_rwl_on - at_rd) * 1e9,
                                     "rd_to_sae_raw": (at_sae_raw - at_rd) * 1e9,
                                     "sae_raw_to_sae": (at_sae - at_sae_raw) * 1e9,
                                     "rd_edge": edge_points(time, rd, at_rd, RD_BEFORE_NS, RD_AFTER_NS, RD_START_NS),
                                     "sae_edge": edge_points(time, sae, at_sae, SAE_BEFORE_NS, SAE_AFTER_NS,
                                                             LATCH_SAE_NS)}
    return result


# the model at one level

def access_ns(periphery, column):
    if periphery is None or column["sae_to_dout"] is None:
        return None
    return model.access_time({**periphery, "sae_to_dout": column["sae_to_dout"]})


def rbl_fall(level, ports, capacitance):
    """The column's rbl through the mean read port, from va to the bottom of the port sweep.

    (time in s, volts) at LATCH_FALL_POINTS levels: t(V) = C integral from V to va of dV / I(V).
    """
    mean_current = np.mean(ports["reads"], axis=0)
    bottom = float(ports["rbl"][0])
    points = []
    for volts in np.linspace(level, bottom, LATCH_FALL_POINTS):
        time = 0.0 if volts >= level else model.discharge_time(capacitance, ports["rbl"], mean_current, level, volts)
        points.append((time, float(volts)))
    return points


def sense_failures(level, periphery, column, ports, latches, saes, noise_v):
    """0-read and 1-read failure at one level and code, and the 0-read margin's mean and sigma in s.

    A 0-read after a 1 needs the master resolved before it closes:
    t_sae,k + t_close,i - (t_rwl_on + t_discharge,i + t_resolve,i), with t_sae,k from the replica
    array, the discharge of port i to latch i's own trip, and that latch's closing and resolve. A
    1-read's floating rbl leaks from the wordline's half swing until the mean closing.
    """
    capacitance = column["capacitance"]
    trips = latches["trips"]
    discharges, noise_times = [], []
    for cell in range(DRAWS):
        current = ports["reads"][cell]
        discharges.append(model.discharge_time(capacitance, ports["rbl"], current, level, trips[cell]))
        noise_times.append(capacitance * noise_v / float(np.interp(trips[cell], ports["rbl"], current)))
    masters = model.master_times(periphery["rd_to_rwl_on"] * 1e-9, discharges, latches["resolves"])
    margin = model.zero_read_margin(saes, masters, latches["closings"], noise_times)
    leaking = float(np.mean(saes)) + float(np.mean(latches["closings"])) - periphery["rd_to_rwl"] * 1e-9
    return {"0-read": model.gaussian_tail(*margin),
            "1-read": model.droop_failure(level, trips, ports["leaks"], leaking, capacitance, noise_v)}, margin


def missing_stage(level, code, blocks):
    """Why a level cannot be evaluated, or None."""
    if blocks["periphery"][(level, code)] is None:
        return "the read path gives no sae inside the read phase"
    if blocks["latches"][level]["trips"] is None:
        return "a sense latch does not trip"
    if blocks["latches"][level]["closings"] is None:
        return "a latch's saeb does not fall with sae"
    if blocks["latches"][level]["resolves"] is None:
        return "a latch's master does not take a 0-read"
    if blocks["delays"][(level, code)] is None:
        return "a sense delay gives no sae"
    if blocks["column"][level]["sae_to_dout"] is None:
        return "dout does not follow the latch"
    return None


def sense_at(level, code, blocks):
    return sense_failures(level, blocks["periphery"][(level, code)], blocks["column"][level], blocks["ports"][level],
                          blocks["latches"][level], blocks["delays"][(level, code)], blocks["noise"][level])


def failures_at(level, vmax, code, blocks):
    """Every mechanism's failure at one Va and code, the access time and the 0-read margin."""
    access = access_ns(blocks["periphery"][(level, code)], blocks["column"][level])
    ports = blocks["ports"][level]
    failures = {
        "write 0": model.margin_failure(model.write_margins(vmax, blocks["writes"][level][0]), "write 0"),
        "write 1": model.margin_failure(model.write_margins(vmax, blocks["writes"][level][1]), "write 1"),
        "hold q=1": model.margin_failure(blocks["holds"][level]["q1"], "hold q=1"),
        "hold q=0": model.margin_failure(blocks["holds"][level]["q0"], "hold q=0"),
        "read ratio": model.ratio_failure([float(np.interp(level, ports["rbl"], read)) for read in ports["reads"]],
                                          ports["leaks"]),
        "capture": model.capture_failure(access),
    }
    sense, margin = sense_at(level, code, blocks)
    failures.update(sense)
    return failures, access, margin


def sense_line(level, code, sense, margin):
    """The printed line that the model check reads."""
    mean, sigma = margin
    return (f"sense at va {level:g}, code {code}: 0-read margin {mean * 1e9:.5g} ns, sigma {sigma * 1e9:.5g} ns, "
            f"failure {sense['0-read']:.4g}; 1-read failure {sense['1-read']:.4g}")


# runs

def run_parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for future in [pool.submit(job, *arguments) for job, *arguments in jobs]:
            future.result()


def block_sweeps(env, tag, temp, levels, codes, writes_and_holds, extra_jobs=()):
    """Every block sweep of the model at levels and codes (see codes_at), and extra_jobs beside the first batch.

    The arrays run second: the latches read the column's rbl fall from the ports and its
    capacitance, and the sense delays take rd's edge from the periphery.
    """
    arrays = array_env(env)
    jobs = []
    if writes_and_holds:
        jobs += [(write_deck, arrays, f"writes_{tag}", temp, levels), (hold_deck, arrays, f"holds_{tag}", temp, levels)]
    jobs += [(read_port_deck, arrays, f"ports_{tag}", temp, levels),
             (periphery_deck, env, f"periphery_{tag}", temp, levels, codes),
             (noise_deck, env, f"noise_{tag}", temp, levels),
             (column_deck, env, f"column_{tag}", temp, levels), *extra_jobs]
    run_parallel(jobs)
    blocks = {"ports": read_ports(env, f"ports_{tag}", levels),
              "noise": read_noise(env, f"noise_{tag}", levels),
              "column": read_column(env, f"column_{tag}", levels),
              "periphery": read_periphery(env, f"periphery_{tag}", levels, codes, env["vmax"])}

    falls = {level: rbl_fall(level, blocks["ports"][level], blocks["column"][level]["capacitance"]) for level in levels}
    edges, pulses, stops = {}, {}, {}
    for level in levels:
        for code in codes_at(codes, level):
            periphery = blocks["periphery"][(level, code)]
            if periphery is None:
                continue
            edges[level] = periphery["rd_edge"]
            pulses[level] = sae_pulse(periphery["sae_edge"])
            rd_to_sae = periphery["rd_to_sae_raw"] + periphery["sae_raw_to_sae"]
            stops[(level, code)] = (RD_START_NS + RD_BEFORE_NS + rd_to_sae + SAE_SLACK_NS) * 1e-9
    # The arrays run one at a time: with mismatch every transistor carries its own model cards, and
    # the latch array (up to 1.9 GB) beside a replica deck (up to 2.9 GB) took a run past the 3 GB
    # that CI's six jobs are sized for: in the CI run of commit 6acb32a, with runs of this bench
    # holding their arrays, this machine's free memory fell to 0.3 GB.
    latch_deck(arrays, f"latches_{tag}", temp, levels, falls, pulses)
    if edges:
        delay_deck(arrays, f"delays_{tag}", temp, levels, codes, edges, stops)
    blocks["latches"] = read_latches(env, f"latches_{tag}", levels)
    blocks["delays"] = read_delays(env, f"delays_{tag}", levels, codes)
    if writes_and_holds:
        blocks["writes"] = read_writes(env, f"writes_{tag}", levels)
        blocks["holds"] = read_holds(env, f"holds_{tag}", levels)
    return blocks


def model_code(hot):
    """The model's own trim procedure at 1.3 V and 125 C: the code, or None when no code passes."""
    sense = {}
    for code in range(trim.CODES):
        reason = missing_stage(TRIM_VA, code, hot)
        if reason:
            print(f"code {code} at 1.3 V and 125 C fails: {reason}")
            sense[code] = 1.0
            continue
        failures, margin = sense_at(TRIM_VA, code, hot)
        sense[code] = model.bit_failure(failures)
        print("at 1.3 V and 125 C, " + sense_line(TRIM_VA, code, failures, margin))
    print("model sense failure at 1.3 V and 125 C: " + ", ".join(f"code {code} {sense[code]:.2g}" for code in sense))
    code = model.chosen_code(sense)
    if code is None:
        print("no code passes the model's sense timing at 1.3 V and 125 C, so nothing is compared or swept")
    else:
        print(f"model_code = {code}")
    return code


def access_check(env):
    """access_error_pct: the model's stage sum against column_slice at three codes and the whole macro
    at the model's own code, at the corner's own conditions.

    The whole macro runs last and alone, since it holds about 3 GB.
    """
    level, codes = env["vdd"], list(range(trim.CODES))
    measured = {}
    jobs = [(lambda code: measured.__setitem__(code, transistor_access(env, code)), code) for code in COMPARE_CODES]
    same_conditions = level == TRIM_VA and env["temp"] == TRIM_TEMP
    if not same_conditions:
        jobs += [(periphery_deck, env, "periphery", env["temp"], [level], codes),
                 (column_deck, env, "column", env["temp"], [level])]
    hot = block_sweeps(env, "trim", TRIM_TEMP, [TRIM_VA], codes, False, jobs)
    if same_conditions:
        periphery, column = hot["periphery"], hot["column"][level]
    else:
        periphery = read_periphery(env, "periphery", [level], codes, env["vmax"])
        column = read_column(env, "column", [level])[level]
    modelled = {code: access_ns(periphery[(level, code)], column) for code in codes}

    chosen = model_code(hot)
    macro_ns = {}
    if chosen is not None:
        access, _ = macro.run(env, chosen, FOLDERS)
        if access is not None:
            macro_ns[chosen] = access

    for code in codes:
        model_text = "none" if modelled[code] is None else f"{modelled[code]:.3f} ns"
        runs = []
        if code in measured:
            runs.append("column_slice " + ("wrong read" if measured[code] is None else f"{measured[code]:.3f} ns"))
        if code == chosen:
            runs.append("var_bank " + (f"{macro_ns[code]:.3f} ns" if code in macro_ns else "wrong read"))
        print(f"access at code {code}: model {model_text}, transistors {', '.join(runs) or 'not run'}")
    compared = [*COMPARE_CODES, *macro_ns]
    if chosen is None or chosen not in macro_ns or any(measured[code] is None for code in COMPARE_CODES) \
            or any(modelled[code] is None for code in compared):
        print("a compared run has no access time, so no access error is given")
        return
    error = model.access_error_pct(modelled, measured, macro_ns)
    print(f"access_error_pct = {error:.3g}")


def yield_check(env):
    """vmin_v at the code that the model's own trim procedure chooses at 1.3 V and 125 C.

    Va is swept over SWEEP_VA. A run at a Va off that grid (signoff's --at vdd) evaluates the
    model at that Va alone and gives no vmin_v, for the model check. At the run's own Va every
    code's sense line is printed as well, so that the model check can count wrong reads at a code
    where the model fails often.
    """
    every_code = list(range(trim.CODES))
    hot = block_sweeps(env, "trim", TRIM_TEMP, [TRIM_VA], every_code, False)
    code = model_code(hot)
    if code is None:
        return

    levels = SWEEP_VA if env["vdd"] in SWEEP_VA else [env["vdd"]]
    codes = {level: every_code if level == env["vdd"] else [code] for level in levels}
    cold = block_sweeps(env, "corner", env["temp"], levels, codes, True)
    per_level = {}
    for level in levels:
        reason = missing_stage(level, code, cold)
        if reason:
            print(f"va {level:g}: {reason}, so the level fails")
            per_level[level] = None
            continue
        failures, access, margin = failures_at(level, env["vmax"], code, cold)
        per_level[level] = model.bit_failure(failures)
        worst = max(failures, key=failures.get)
        print(f"va {level:g}: bit failure {per_level[level]:.3g}, worst {worst} {failures[worst]:.3g}, "
              f"access {access:.3f} ns")
        print(sense_line(level, code, failures, margin))
    for other in every_code:
        reason = missing_stage(env["vdd"], other, cold)
        if other == code or reason:
            continue
        sense, margin = sense_at(env["vdd"], other, cold)
        print(sense_line(env["vdd"], other, sense, margin))
    if len(levels) < 2:
        print(f"one level only, va {levels[0]:g}, so no Vmin is given")
        return
    lowest = model.vmin(per_level)
    if lowest is None:
        print("the top of the sweep fails, so no Vmin is given")
    else:
        print(f"vmin_v = {lowest:g}")


def main():
    env = environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    if sample_run(env):
        yield_check(env)
    else:
        access_check(env)
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"yield_model: {error}", file=sys.stderr)
        sys.exit(1)
