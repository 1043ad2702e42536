#!/usr/bin/env python3
import importlib.util
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from varbank import measure, model, sweeps, trim, waveform  # noqa: E402
from varbank.patterns import PERIOD_NS, Cycle, clock_rise_ns  # noqa: E402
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


def generator():
    spec = importlib.util.spec_from_file_location("circuit_generator", ROOT / "circuits" / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOADS = generator()


def sample_run(env):
    """Mismatch is drawn only in signoff's sample runs, whose header switches it on."""
    text = env["header"].read_text()
    if "MC_MM_SWITCH=1" in text.replace(" ", ""):
        return True
    if "MC_MM_SWITCH=0" in text.replace(" ", ""):
        return False
    raise BenchError(f"{env['header']}: no MC_MM_SWITCH setting")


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


def trip_deck(env, name, temp, levels):
    """Sense trip of DRAWS sense latches: the rbl level where the sense inverter's output crosses va/2.

    sae is held high, so that the master is closed and only the sense inverter follows rbl. With
    the master open, every point where a latch's three stages are in transition needed gmin stepping.
    """
    lines = [preamble(f"sense trips of {DRAWS} latches", env, temp, ["sense_latch"], FOLDERS),
             f"vva va 0 {levels[0]:g}", "vin in 0 0"]
    for latch in range(DRAWS):
        lines.append(f"xl{latch} in va q{latch} va 0 sense_latch")
    outputs = " ".join(f"v(xl{latch}.s)" for latch in range(DRAWS))
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vva dc = {level:g}", f"dc vin {TRIP_HIGH * level:.3f} {TRIP_LOW * level:.3f} -0.01",
                    f"wrdata {name}{index}.txt {outputs}"]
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


def pulse(start, stop, high):
    return f"pwl(0 0 {start:g}n 0 {start + 0.1:g}n {high} {stop:g}n {high} {stop + 0.1:g}n 0)"


def column_deck(env, name, temp, levels):
    """The extracted column alone: rbl capacitance from a test current, then sae to dout in three reads.

    Row 0 stores 0 and row 1 stores 1, the other rows 0 so that a 1-read leaks most. The
    reads of rows 0, 1 and 0 leave dout rising in the second and falling in the third.
    sae comes through a copy of the control's sae gate, loaded by 15 more latches.
    """
    span = LOADS.ACROSS_COLUMN_FF * LOADS.COLUMNS
    sae_load = span + LOADS.missing_columns_ff("sae")
    rows = ["rwl0", "rwl1"] + ["0"] * 14
    lines = [preamble("extracted column: rbl capacitance and sense latch delay", env, temp,
                      ["column", "nand2_x2", "inv_x8"], FOLDERS),
             f".param vdd = {levels[0]:g}",
             "vva va 0 {vdd}", f"vvmax vmax 0 {env['vmax']:g}", "vd d 0 0", "vwe we_en 0 0",
             f"xcol {' '.join(['0'] * 16)} {' '.join(rows)} d we_en pre_b sae q va 0 column", "cq q 0 10f",
             "vpre pre_s 0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 13.5n {vdd} 13.6n 0"
             " 15.5n 0 15.6n {vdd} 22n {vdd} 22.1n 0 24n 0 24.1n {vdd})",
             "rpre pre_s pre_b 1k",
             "vrwl0 rwl0_s 0 pwl(0 0 7.5n 0 7.6n {vmax} 13.5n {vmax} 13.6n 0 24.5n 0 24.6n {vmax} 30.5n {vmax} 30.6n 0)",
             "rrwl0 rwl0_s rwl0 1k",
             f"vrwl1 rwl1_s 0 {pulse(16, 22, '{vmax}')}", "rrwl1 rwl1_s rwl1 1k",
             "vsae sae_s 0 pwl(0 0 11.5n 0 11.6n {vdd} 13.5n {vdd} 13.6n 0 20n 0 20.1n {vdd} 22n {vdd} 22.1n 0"
             " 28.5n 0 28.6n {vdd} 30.5n {vdd} 30.6n 0)",
             "rsae sae_s sae_in 1k",
             "xsan sae_in va saeb va 0 nand2_x2", "xsai saeb sae va 0 inv_x8", f"csae sae 0 {sae_load:.2f}f",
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
    master = column_node(netlist_text, "xsense", "m1")
    control = []
    for index, level in enumerate(levels):
        control += [f"alterparam vdd = {level:g}", "reset", "tran 0.02n 32n 0 0.1n",
                    f"wrdata {name}{index}.txt v(xcol.rbl) v(rwl0) v(rwl1) v(sae) v(q) v({master})"]
    run_deck(env, name, lines, control)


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
        for code in codes:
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
COMPARE_CODES = [3, 4, 5]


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


def read_trips(env, name, levels):
    """Per level: each latch's sense trip in V, or None for the level when a latch never trips in the sweep."""
    result = {}
    for index, level in enumerate(levels):
        rbl, outputs = sweeps.read_table(folder_file(env, f"{name}{index}.txt"), DRAWS)
        trips = []
        for latch, output in enumerate(outputs):
            found = waveform.crossings(rbl, output, level / 2)
            if len(found) > 1:
                raise BenchError(f"{name}: latch {latch} crosses va/2 {len(found)} times at va {level:g}")
            trips.append(found[0] if found else None)
        missing = trips.count(None)
        if missing:
            print(f"{name}: {missing} latches do not trip between {TRIP_LOW:g} and {TRIP_HIGH:g} of va {level:g}")
        result[level] = None if missing else trips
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


def read_column(env, name, levels, trips=None):
    """Per level: rbl capacitance in F, the latch's sae-to-dout delay in ns (None if dout missed) and,
    given the mean sense trip of each level, the time in ns from rbl at that trip to the master's
    storage node (m1) past half va, after which the master keeps the read value when sae closes it.
    """
    result = {}
    for index, level in enumerate(levels):
        time, (rbl, _, _, sae, q, master) = sweeps.read_table(folder_file(env, f"{name}{index}.txt"), 6)
        start, stop = (TEST_START_NS + 0.05) * 1e-9, TEST_STOP_NS * 1e-9
        drop = np.interp(start, time, rbl) - np.interp(stop, time, rbl)
        if drop <= 0:
            raise BenchError(f"{name}: rbl did not fall under the test current at va {level:g}")
        capacitance = TEST_CURRENT * (stop - start) / drop
        rises = waveform.crossings(time, sae, level / 2, +1)
        if len(rises) != 3:
            print(f"{name}: {len(rises)} sae pulses at va {level:g}, where three were driven")
            result[level] = {"capacitance": capacitance, "sae_to_dout": None, "resolve": None}
            continue
        delays = []
        for rise, direction in ((rises[1], +1), (rises[2], -1)):
            edge = first_after(waveform.crossings(time, q, level / 2, direction), rise)
            delays.append(None if edge is None or edge - rise > 2e-9 else edge - rise)
        latch = None if None in delays else max(delays) * 1e9
        resolve = None
        if trips is not None and trips[level] is not None:
            # the third read, of the 0 in row 0, with the latch's state known
            read_start = rises[1] + 1e-9
            at_trip = first_after(waveform.crossings(time, rbl, float(np.mean(trips[level])), -1), read_start)
            held = None if at_trip is None else first_after(waveform.crossings(time, master, level / 2, +1), at_trip)
            if held is not None and held < rises[2]:
                resolve = (held - at_trip) * 1e9
        result[level] = {"capacitance": capacitance, "sae_to_dout": latch, "resolve": resolve}
    return result


def read_periphery(env, name, levels, codes, vmax):
    """Per level and code: the stage delays of the timed read in ns, None where an edge is missing."""
    result = {}
    for index, level in enumerate(levels):
        for code in codes:
            time, (clk, rd, rwl, sae_raw, sae) = sweeps.read_table(folder_file(env, f"{name}{index}_{code}.txt"), 5)
            clock = waveform.crossings(time, clk, level / 2, +1)
            if len(clock) != 2:
                raise BenchError(f"{name}: {len(clock)} clock edges at va {level:g}, expected 2")
            start = clock[1]
            edges = [first_after(waveform.crossings(time, trace, threshold, +1), start)
                     for trace, threshold in ((rd, level / 2), (rwl, vmax / 2), (rwl, RWL_ON * vmax),
                                              (sae_raw, level / 2), (sae, level / 2))]
            if None in edges:
                result[(level, code)] = None
                continue
            at_rd, at_rwl, at_rwl_on, at_sae_raw, at_sae = edges
            result[(level, code)] = {"clock_to_rd": (at_rd - start) * 1e9, "rd_to_rwl": (at_rwl - at_rd) * 1e9,
                                     "rd_to_rwl_on": (at_rwl_on - at_rd) * 1e9,
                                     "rd_to_sae_raw": (at_sae_raw - at_rd) * 1e9,
                                     "sae_raw_to_sae": (at_sae - at_sae_raw) * 1e9}
    return result


# the model at one level

def access_ns(periphery, column):
    if periphery is None or column["sae_to_dout"] is None:
        return None
    return model.access_time({**periphery, "sae_to_dout": column["sae_to_dout"]})


def sense_failures(level, periphery, column, ports, trips, noise_v):
    """0-read and 1-read failure at one level and code.

    A 0-read needs its rbl at the sense trip, and the latch's master holding the result, before
    sae: t_rd_to_sae - t_rd_to_rwl_on - t_discharge,i - t_resolve. A 1-read's floating rbl leaks
    from the wordline's half swing until sae.
    """
    sae = (periphery["rd_to_sae_raw"] + periphery["sae_raw_to_sae"]) * 1e-9
    capacitance = column["capacitance"]
    needed = (periphery["rd_to_rwl_on"] + column["resolve"]) * 1e-9
    discharges, noise_times = [], []
    for cell in range(DRAWS):
        current = ports["reads"][cell]
        discharges.append(needed + model.discharge_time(capacitance, ports["rbl"], current, level, trips[cell]))
        noise_times.append(capacitance * noise_v / float(np.interp(trips[cell], ports["rbl"], current)))
    leaking = sae - periphery["rd_to_rwl"] * 1e-9
    return {"0-read": model.zero_read_failure(sae, discharges, noise_times),
            "1-read": model.droop_failure(level, trips, ports["leaks"], leaking, capacitance, noise_v)}


def missing_stage(level, code, blocks):
    """Why a level cannot be evaluated, or None."""
    if blocks["periphery"][(level, code)] is None:
        return "a read path edge is missing"
    if blocks["trips"][level] is None:
        return "a sense latch does not trip"
    column = blocks["column"][level]
    if column["sae_to_dout"] is None:
        return "dout does not follow the latch"
    if column["resolve"] is None:
        return "the latch's master does not take a 0-read"
    return None


def failures_at(level, vmax, code, blocks):
    """Every mechanism's failure at one Va and code."""
    periphery = blocks["periphery"][(level, code)]
    column = blocks["column"][level]
    access = access_ns(periphery, column)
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
    failures.update(sense_failures(level, periphery, column, ports, blocks["trips"][level], blocks["noise"][level]))
    return failures, access


# runs

def run_parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for future in [pool.submit(job, *arguments) for job, *arguments in jobs]:
            future.result()


def access_check(env):
    """access_error_pct: the model's stage sum against column_slice at the corner's own conditions."""
    level, codes = env["vdd"], list(range(trim.CODES))
    jobs = [(periphery_deck, env, "periphery", env["temp"], [level], codes),
            (column_deck, env, "column", env["temp"], [level])]
    measured = {}
    jobs += [(lambda code: measured.__setitem__(code, transistor_access(env, code)), code) for code in COMPARE_CODES]
    run_parallel(jobs)
    periphery = read_periphery(env, "periphery", [level], codes, env["vmax"])
    column = read_column(env, "column", [level])[level]
    modelled = {code: access_ns(periphery[(level, code)], column) for code in codes}
    for code in codes:
        model_text = "none" if modelled[code] is None else f"{modelled[code]:.3f} ns"
        measured_text = "not run" if code not in measured else (
            "wrong read" if measured[code] is None else f"{measured[code]:.3f} ns")
        print(f"access at code {code}: model {model_text}, transistors {measured_text}")
    if any(measured[code] is None or modelled[code] is None for code in COMPARE_CODES):
        print("a compared code has no access time, so no access error is given")
        return
    error = model.access_error_pct(modelled, measured)
    print(f"access_error_pct = {error:.3g}")


def block_sweeps(env, tag, temp, levels, codes, writes_and_holds):
    jobs = []
    if writes_and_holds:
        jobs += [(write_deck, env, f"writes_{tag}", temp, levels), (hold_deck, env, f"holds_{tag}", temp, levels)]
    jobs += [(trip_deck, env, f"trips_{tag}", temp, levels),
             (periphery_deck, env, f"periphery_{tag}", temp, levels, codes),
             (read_port_deck, env, f"ports_{tag}", temp, levels),
             (noise_deck, env, f"noise_{tag}", temp, levels),
             (column_deck, env, f"column_{tag}", temp, levels)]
    run_parallel(jobs)
    blocks = {"ports": read_ports(env, f"ports_{tag}", levels),
              "trips": read_trips(env, f"trips_{tag}", levels),
              "noise": read_noise(env, f"noise_{tag}", levels),
              "column": None,
              "periphery": read_periphery(env, f"periphery_{tag}", levels, codes, env["vmax"])}
    blocks["column"] = read_column(env, f"column_{tag}", levels, blocks["trips"])
    if writes_and_holds:
        blocks["writes"] = read_writes(env, f"writes_{tag}", levels)
        blocks["holds"] = read_holds(env, f"holds_{tag}", levels)
    return blocks


def yield_check(env):
    """vmin_v at the code that the model's own trim procedure chooses at 1.3 V and 125 C."""
    hot = block_sweeps(env, "trim", TRIM_TEMP, [TRIM_VA], list(range(trim.CODES)), False)
    sense = {}
    for code in range(trim.CODES):
        periphery = hot["periphery"][(TRIM_VA, code)]
        reason = missing_stage(TRIM_VA, code, hot)
        if reason:
            print(f"code {code} at 1.3 V and 125 C fails: {reason}")
            sense[code] = 1.0
            continue
        sense[code] = model.bit_failure(sense_failures(TRIM_VA, periphery, hot["column"][TRIM_VA],
                                                       hot["ports"][TRIM_VA], hot["trips"][TRIM_VA],
                                                       hot["noise"][TRIM_VA]))
    print("model sense failure at 1.3 V and 125 C: " + ", ".join(f"code {code} {sense[code]:.2g}" for code in sense))
    code = model.chosen_code(sense)
    if code is None:
        print("no code passes the model's sense timing at 1.3 V and 125 C, so no Vmin is given")
        return
    print(f"model_code = {code}")

    cold = block_sweeps(env, "corner", env["temp"], SWEEP_VA, [code], True)
    per_level = {}
    for level in SWEEP_VA:
        reason = missing_stage(level, code, cold)
        if reason:
            print(f"va {level:g}: {reason}, so the level fails")
            per_level[level] = None
            continue
        failures, access = failures_at(level, env["vmax"], code, cold)
        per_level[level] = model.bit_failure(failures)
        worst = max(failures, key=failures.get)
        print(f"va {level:g}: bit failure {per_level[level]:.3g}, worst {worst} {failures[worst]:.3g}, "
              f"access {access:.3f} ns")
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
