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

The column is drawn (layout/column.tcl) and every bench that holds it simulates
its extraction, capacitance only. The figures below come from single runs on
2026-12-24 at commit 75258cf or earlier commits with the same circuits, not
from one complete run of `.ci/run`: that run was stopped after 97 minutes, with
nine of its eleven whole-macro runs finished and its trim benches still running, because it would have taken over 100 minutes (design note
"CI past its budget with the extracted column"). Rows not listed here were last
met in the CI run of commit 02610eb on the schematic, or are pending.

| Row | Limit | Figure | Where | Column | Run |
|---|---|---|---|---|---|
| column_function: bits not read back (4 compared a run) | 0 | 0 in each run | every corner at -40 C and 125 C | extracted | `signoff run signoff/column.toml`, SIGNOFF PASS |
| DRC (KLayout and Magic), LVS | 0 errors, match | 0, 0, 165 devices match | column | drawn | same |
| function_corners: bits not read back (512 compared) | 0 | 0 in each finished run | tt, ss_cold, ff_hot and fs_cold at -40 C and 125 C; sf_hot not finished when the run was stopped | extracted | the stopped `.ci/run` of 75258cf |
| standby_leakage at 125 C | reported | 5.62 uA, 1.03 uA, 29.3 uA, 27.5 uA; sf_hot not finished | tt, ss_cold, ff_hot, fs_cold | extracted | same |
| dout_hold_across_writes (project): crossings outside reads | 0 | 0 in each finished run | as function_corners | extracted | same |
| trim_window: chosen code and neighbours failing | 0 | 0; window [1, 7], code 4 | ss_cold | extracted | `signoff sim ... trim --corner ss_cold` |
| access_time: clk to dout after trim | at most 6 ns | 5.54 ns (6.396 ns before this issue) | ss_cold | extracted | same |
| function_distinct_words (project) | 0 bits | 0 | tt | extracted | `signoff sim ... macro_words --corner tt` |
| sense margin at code 3, mean less 5 sigma (project) | above 0 | 0.576 to 0.686 ns | every corner, 50 samples | extracted | `signoff sim ... sense_margin --samples 50` |
| droop margin at code 3, mean less 5 sigma (project) | above 0 | 439 to 799 mV | every corner, 50 samples | extracted | same |
| write margin of a 0 and of a 1, mean less 5 sigma | at least 0.2 V | 0.643 V, 0.636 V | ss_cold, 50 samples | schematic cell | `signoff sim ... write_margin --samples 50` |
| write margins at fs_cold, mean less 5 sigma (project) | at least 0.15 V | 0.353 V, 0.345 V | fs_cold, 50 samples | schematic cell | same |
| hold margin, q = 1 and q = 0 lobes, mean less 5 sigma | at least 0.15 V | 0.431 V, 0.433 V | ff_hot, 50 samples | schematic cell | `signoff sim ... hold_margin --samples 50` |
| crossings (project): bits not read back | 0 | 0, 0, 0 | fs at -40 C, Va 1.3 V, Vmax 1.89 V; ss at 125 C; ff at -40 C, Va 1.8 V | extracted | `signoff sim ... cross_rw` |
| address_steps, address_step_glitch (project) | 0 bits, 100 mV | 0 bits, 0.42 to 1.42 mV | every corner at -40 C and 125 C | schematic; extracted at ss_cold, ff_hot and fs_cold (0 bits, up to 1.36 mV) | `signoff sim ... addr_steps` |
| power, read current ratio, bist rows | | last met in the CI run of 02610eb | | schematic | |
| model Vmin, model access error, self-test flow | | not built (pending) | | | |

Access time is taken with din at 0 in the read cycles, since din switching at
a read's edge lengthens the read (datasheet, section Operation).

Rows not yet met, and parts not yet built, are listed in `signoff/pending`,
which CI prints.

## Sign-off

`signoff` is a required tool. It runs every bench of `signoff/var_bank.toml` at
the corners of the specification and holds each figure to its limit. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
what failed is on the pending list.

The main check, the typical whole-macro write and read-back:

    make check

The tests (netlists typed out again, then the Python tests):

    make test

The drawn column is built into `build/` by Magic, which every configuration
needs before `signoff run` (`signoff/column.toml` signs off the column alone):

    make layout

`bash .ci/run` builds everything from source, runs the tests and then
`signoff run` on each configuration in `signoff/`.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off of every bench and row |
| ngspice 45 | every circuit bench |
| Icarus Verilog | the self-test's testbench, and the test that the trim bench runs its sequence |
| Magic | the column layout, built from its Tcl script |
| Python 3 with numpy and pytest | measurements, trim procedure, generators, tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `generate.py` types out column, column_slice and var_bank |
| benches/ | ngspice decks, their Python post-processing and the trim command bench; `generate.py` types out macro_rw, macro_words, addr_steps, column_rw and sense_margin |
| layout/ | the column's Magic Tcl script |
| python/varbank/ | measurements, access sequences and the trim procedure |
| rtl/ | the March C- self-test |
| tests/ | pytest tests and the self-test's Icarus testbench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, column layout and design notes |
