var_bank
========

var_bank is a 16-word by 16-bit synchronous 8T SRAM hard macro in the SKY130
PDK, built from nfet_01v8 and pfet_01v8 only. The cells, the decoder, the
bitline periphery and the pins run on the array supply Va (1.3 to 1.8 V). Only
the selected read or write wordline is lifted to the fixed rail Vmax (1.71 to
1.89 V) by a level-shifting driver, which widens the write margin and the read
current as Va falls. A write always writes a whole row, so no cell is ever
half-selected. The read sense time is set by a 3-bit trim code, which a March C-
self-test and a short Python procedure choose.

```
            addr[3:0] we ce        din[15:0]            trim[2:0]
                 |                    |                     |
 clk --> [control + input flip-flops] --- read phase ----> [sense_delay] --> sae
                 |                    |                                   |
          [row_decoder] (Va)          |                                   |
             |        |               |                                   |
   16 x [wl_driver] 16 x [wl_driver]  |                                   |
      rwl (Vmax)      wwl (Vmax)      |                                   |
             |        |               v                                   v
        16 columns: 16 x [bitcell] + [write_driver with rbl precharge] + [sense_latch] --> dout[15:0]
```

## Results

The column (layout/column.tcl) and the sense delay (layout/sense_delay.tcl) are
drawn, and every bench that holds them simulates their extraction, capacitance
only; the rest of the periphery (control, row decoder, wordline drivers,
flip-flops) and the bitcell benches are schematic, which is why signoff's table
says "on the schematic" for every row. All figures below come
from one run of `.ci/run` on a clean clone of commit 6eadb25 on 2026-12-25:
green (exit 0) in 85 minutes on 8 cores, `SIGNOFF PASS column` and `SIGNOFF
PASS var_bank`, with nothing on the pending list. CI is over the 60-minute
budget: the design note "CI past its budget with the extracted column" has the
CPU table (about 570 CPU-minutes).

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| column_function: bits not read back (4 compared a run) | 0 | 0 in each run | every corner at -40 C and 125 C | extracted |
| DRC (KLayout and Magic), LVS | 0 errors, match | 0, 0, 165 devices match | column | drawn |
| column area | reported | 309.37 um2 (2.53 by 122.28 um) | column | drawn |
| planted layout fault rbl_strap_left_off | caught | caught by lvs | column | drawn |
| function_typical: bits not read back (512 compared) | 0 | 0 | tt | extracted |
| function_corners: bits not read back (512 compared) | 0 | 0 in each of 10 runs | every corner at -40 C and 125 C | extracted |
| standby_leakage at 125 C | reported | 5.61, 1.019, 29.31, 27.51, 2.871 uA | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted |
| dout_hold_across_writes (project): crossings outside reads | 0 | 0 in each run | as function_corners | extracted |
| function_distinct_words (project) | 0 bits | 0 | tt | extracted |
| trim_window: chosen code and neighbours failing | 0 | 0 at every corner; search window [1, 7], code 4 | every corner | extracted |
| access_time: clk to dout after trim | at most 6 ns | 5.54 ns | ss_cold | extracted |
| access_time_stretch | at most 3 ns | 5.54 ns, missed (stretch) | ss_cold | extracted |
| power | at most 400 uW | 165.5 uW | tt | extracted |
| write margin of a 0 and of a 1, mean less 5 sigma | at least 0.2 V | 0.643 V, 0.636 V | ss_cold, 50 samples | schematic cell |
| write margins at fs_cold, mean less 5 sigma (project) | at least 0.15 V | 0.353 V, 0.346 V | fs_cold, 50 samples | schematic cell |
| hold margin, q = 1 and q = 0 lobes, mean less 5 sigma | at least 0.15 V | 0.430 V, 0.433 V | ff_hot, 50 samples | schematic cell |
| read current ratio at 5 sigma | at least 20 | 33,314 | ff_hot, 50 samples | schematic cell |
| vmin_model: lowest Va with per-bit failure under 1e-6 | at most 1.2 V | 1.2 V in both samples, model's code 4 | ss_cold, 2 samples | model, extracted column |
| vmin_model_stretch | at most 1.0 V | 1.2 V, missed (stretch) | ss_cold, 2 samples | model |
| model_access_error: model against column_slice, codes 3 to 5 | at most 10% | 0.678, 0.224, 0.811, 0.183, 0.596% | tt, ss_cold, ff_hot, fs_cold, sf_hot | model against extracted column |
| sense margin at code 3, mean less 5 sigma (project) | above 0 | 0.576 to 0.686 ns | every corner, 50 samples | extracted |
| droop margin at code 3, mean less 5 sigma (project) | above 0 | 439 to 799 mV | every corner, 50 samples | extracted |
| floating_rbl_margin (project) | at least 100 mV | 622 mV | tt | schematic blocks |
| crossings (project): bits not read back | 0 | 0, 0, 0 | fs at -40 C, Va 1.3 V, Vmax 1.89 V; ss at 125 C; ff at -40 C, Va 1.8 V, Vmax 1.71 V | extracted |
| address_steps, address_step_glitch (project) | 0 bits, 100 mV | 0 bits, 0.48 to 1.35 mV | every corner at -40 C and 125 C | extracted, in column_slice |
| bist_failures, bist_unknown_outputs | 0, 0 | 0, 0 | Icarus | |
| bist_setup_slack, bist_hold_slack, bist_route_violations | at least 0 ns, 0 ns; 0 | 0.6228 ns (slow Liberty), 0.2074 ns (fast Liberty), 0 | OpenROAD flow, sky130hd, 5% derate, 20 ns clock | routed |
| planted faults crossed_read_wordlines, trim_with_ce_low, read_port_minimum_width | caught | caught by address_steps, bist_failures and vmin_model (1.4 V in both samples) | | |

var_bank has no feedback amplifier and no self-biased block, so no stability
or start-up row applies. The sense delay is a starved discharge with no bias
generator: two copies of the read port, on a replica read wordline at Vmax,
discharge a replica RBL drawn with the column's metal and length into a copy of
the column's sense inverter, and the trim code switches 1, 2 and 4 further
units of that metal onto it through transmission gates.

Access time is taken with din at 0 in the read cycles, since din switching at
a read's edge lengthens the read (datasheet, section Operation).

Rows not yet met, and parts not yet built, are listed in `signoff/pending`,
which CI prints.

## Sign-off

`signoff` is a required tool. It runs every bench of `signoff/var_bank.toml` at
the corners of the specification and holds each figure to its limit. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
what failed is on the pending list.

The main check builds the netlists and layouts and runs the typical whole-macro
write and read-back at 27 C:

    make check

The tests (netlists typed out again, then the Python tests):

    make test

The Verilog view against its testbench, which `make test` also runs:

    make verilog-test

The drawn column and sense delay are built into `build/` by Magic, which every
configuration needs before `signoff run` (`signoff/column.toml` and
`signoff/sense_delay.toml` sign off each block alone):

    make layout

Outside CI, two targets run transistors with mismatch against the design's
claims, each recorded in the datasheet: the whole macro at ss_cold at the
nominal code and both neighbours, three chip samples each, and the yield model
against 50 samples of the capture bench:

    make chip-samples
    make model-check

`bash .ci/run` builds everything from source, runs the tests and then
`signoff run` on each configuration in `signoff/`.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off of every bench and row |
| ngspice 45 | every circuit bench |
| Icarus Verilog | the self-test's testbench, the test that the trim bench runs its sequence, and the Verilog view's testbench |
| OpenROAD flow scripts with OpenROAD, Yosys and KLayout | the self-test from RTL to a routed layout on sky130hd (`make bist-flow`) |
| Magic | the column and sense delay layouts, built from their Tcl scripts |
| Python 3 with numpy and pytest | measurements, trim procedure, generators, tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `generate.py` types out column, column_slice and var_bank |
| benches/ | ngspice decks, their Python post-processing and the command benches; `generate.py` types out the whole-macro decks, addr_steps, column_rw and capture |
| layout/ | the Magic Tcl scripts of the column and the sense delay, and the drawing procedures that they share |
| python/varbank/ | measurements, access sequences, the trim procedure and the yield model |
| rtl/ | the March C- self-test |
| verilog/ | the macro's behavioural Verilog view for system simulation |
| tests/ | pytest tests and the Icarus testbenches of the self-test and the Verilog view |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, and the plots with the scripts that draw them |
