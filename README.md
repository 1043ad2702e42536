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

Every figure below comes from the schematic with estimated wire loads (no
layout is drawn yet). Unless the table says otherwise, the run that made it is
the run of `.ci/run` on a clean clone of commit 02610eb, started
2026-12-24 05:14 UTC, which ended SIGNOFF OPEN after 79 minutes.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typical: bits not read back (768 compared) | 0 | 0 | tt, 27 C |
| function_corners: bits not read back | 0 | 0 in each run | every corner at -40 C and 125 C |
| dout_hold_across_writes (project): dout bits moving in a write | 0 | 0 in each run | every corner at -40 C and 125 C |
| standby_leakage: current from Va and Vmax, clock stopped | reported | 5.42 uA, 0.984 uA, 28.5 uA, 26.4 uA, 2.78 uA | tt, ss_cold, ff_hot, fs_cold, sf_hot at 125 C |
| trim_window: chosen code and neighbours failing | 0 | 0 at each corner | every corner |
| chosen code, search window | | 4, [1, 7] | every corner |
| access_time: clk to dout after trim | at most 6 ns | 6.396 ns (missed, pending) | ss_cold |
| access time at the other corners | | 4.459 ns, 3.184 ns, 1.94 ns, 2.199 ns | tt, ff_hot, fs_cold, sf_hot |
| power: write and read at 50 MHz | at most 400 uW | 124.3 uW | tt |
| write margin, mean less 5 sigma | at least 0.2 V | 0.655 V (0.821 V, sigma 33.3 mV) | ss_cold, 50 samples |
| hold margin, mean less 5 sigma | at least 0.15 V | 0.430 V (0.507 V, sigma 15.4 mV) | ff_hot, 50 samples |
| read current over 15-port leakage at 5 sigma | at least 20 | 33,300 (77.1 uA over 2.31 nA) | ff_hot, 50 samples |
| model Vmin and model access error | 1.2 V, 10% | not built (pending) | |
| bist_failures, bist_unknown_outputs | 0, 0 | 0, 0 | Icarus |
| self-test flow slack and violations | | not built (pending) | |
| address_steps, address_step_glitch (project) | 0 bits, 100 mV | 0 bits, 0.341 mV | tt, 27 C |
| floating_rbl_margin (project): 1-read above the trip at sae | at least 100 mV | 622 mV | tt |

Access time is taken with din at 0 in the read cycles, since din switching at
a read's edge lengthens the read (datasheet, section Operation).

The write margin at fs_cold, with Va above Vmax, was run once outside CI with
50 samples (`signoff sim` of the write_margin bench at fs_cold, 2026-12-23):
0.566 V mean, 33.3 mV sigma, 0.400 V at 5 sigma. Crossings that no corner holds
(the level shifter at fs with Va 1.3 V and Vmax 1.89 V, every block at ss and
125 C and at ff and -40 C) have not been run yet.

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
| ngspice 45 with the ivlng code model | every circuit bench, and d_cosim of the self-test |
| Icarus Verilog | the self-test's testbench and its co-simulation |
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
