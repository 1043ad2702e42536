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
says "on the schematic" for every row. All figures below come from one run of
`.ci/run` on a clean clone of commit 7167e99 on 2026-12-25, with nothing else
running on the machine: green (exit 0) in 86 minutes on 8 cores, `SIGNOFF PASS
column`, `SIGNOFF OPEN sense_delay` (its step minimum, on the pending list) and
`SIGNOFF PASS var_bank`. CI is over the 60-minute budget; the CPU table is
below. The commits after 7167e99 change documents, make `make signoff` and
`make sim-BENCH` build the layouts first as `make check` and `make test` do,
and restructure two pieces of Python without changing their output (the
capture bench's trip-bracket width, the model check's count loop). `.ci/run` on
a clean clone of commit 5a8ca6c (2026-12-25, nothing else running) was green in
85 minutes (rows 4,117 s, faults 1,000 s) with every figure of signoff's table
the same as in the run of 7167e99.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| column_function: bits not read back (4 compared a run) | 0 | 0 in each run | every corner at -40 C and 125 C | extracted |
| DRC (KLayout and Magic), LVS | 0 errors, match | 0, 0, 172 devices and 39 ports match | column | drawn |
| column area | reported | 316.79 um2 | column | drawn |
| planted layout fault rbl_strap_left_off | caught | caught by lvs | column | drawn |
| sense delay DRC (KLayout and Magic), LVS | 0 errors, match | 0, 0, 118 devices and 8 ports match | sense_delay | drawn |
| sense delay area | reported | 2,340 um2 (21.7 by 107.8 um) | sense_delay | drawn |
| sense_delay_step_max (project) | at most 0.2 ns | 0.145 ns | ss_cold at -40 C; every corner at -40 C and 125 C | extracted |
| sense_delay_step_min (project) | at least 0.1 ns | 0.044 ns, missed (pending); 8 of 10 conditions below 0.1 ns | sf_hot at -40 C | extracted |
| function_typical: bits not read back (512 compared) | 0 | 0 | tt | extracted |
| function_corners: bits not read back (512 compared) | 0 | 0 in each of 10 runs | every corner at -40 C and 125 C | extracted |
| standby_leakage at 125 C | reported | 5.855, 1.075, 30.51, 28.51, 3.063 uA | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted |
| dout_hold_across_writes (project): crossings outside reads | 0 | 0 in each run | as function_corners | extracted |
| function_distinct_words (project) | 0 bits | 0 | tt | extracted |
| trim_window: chosen code and neighbours failing | 0 | 0 at every corner; search window [0, 7], code 3 | every corner | extracted |
| trim_chosen_nominal (project) | code 3 | 3 at every corner | every corner | extracted |
| access_time: clk to dout after trim | at most 6 ns | 4.716 ns | ss_cold | extracted |
| access_time_stretch | at most 3 ns | 4.716 ns, missed (stretch) | ss_cold | extracted |
| power | at most 400 uW | 175 uW | tt | extracted |
| write margin of a 0 and of a 1, mean less 5 sigma | at least 0.2 V | 0.643 V, 0.636 V | ss_cold, 50 samples | schematic cell |
| write margins at fs_cold, mean less 5 sigma (project) | at least 0.15 V | 0.353 V, 0.346 V | fs_cold, 50 samples | schematic cell |
| hold margin, q = 1 and q = 0 lobes, mean less 5 sigma | at least 0.15 V | 0.430 V, 0.433 V | ff_hot, 50 samples | schematic cell |
| read current ratio at 5 sigma | at least 20 | 33,314 | ff_hot, 50 samples | schematic cell |
| vmin_model: lowest Va with per-bit failure under 1e-6 | at most 1.2 V | 1.2 V in both samples, model's code 4 | ss_cold, 2 samples | model, extracted column and sense delay |
| vmin_model_stretch | at most 1.0 V | 1.2 V, missed (stretch) | ss_cold, 2 samples | model |
| model_access_error: model against column_slice at codes 2 to 4 and the whole macro at the model's code | at most 10% | 2.33, 1.56, 3.49, 2.14, 3.74% | tt, ss_cold, ff_hot, fs_cold, sf_hot | model against extracted column and sense delay |
| capture_wrong_reads (project): wrong reads at codes 2 to 7, each read from the opposite dout | 0 | 0 in each of 50 samples | every corner at -40 C and 125 C | extracted |
| capture_proxy_disagreements (project): margin sign against outcome, codes 0 to 7 | 0 | 0 in each of 50 samples | every corner at -40 C and 125 C | extracted |
| 0-read margin at code 2, mean less 5 sigma (project) | above 0 | 0.052 to 0.174 ns (0.052 at fs_cold, -40 C) | every corner at -40 C and 125 C, 50 samples | extracted |
| 1-read margin at code 2, mean less 5 sigma (project) | above 0 | 455 to 966 mV | every corner at -40 C and 125 C, 50 samples | extracted |
| floating_rbl_margin (project): the capture bench's 1-read at code 3 | at least 100 mV | 650 mV | tt | extracted |
| crossings (project): bits not read back | 0 | 0, 0, 0 | fs at -40 C, Va 1.3 V, Vmax 1.89 V; ss at 125 C; ff at -40 C, Va 1.8 V, Vmax 1.71 V | extracted |
| address_steps, address_step_glitch (project) | 0 bits, 100 mV | 0 bits, 0.52 to 2.11 mV | every corner at -40 C and 125 C | extracted, in column_slice |
| bist_failures, bist_unknown_outputs | 0, 0 | 0, 0 | Icarus | |
| bist_setup_slack, bist_hold_slack, bist_route_violations | at least 0 ns, 0 ns; 0 | 0.6228 ns (slow Liberty), 0.2074 ns (fast Liberty, with the macro's input hold taken as 0 ns, which is not yet measured), 0 | OpenROAD flow, sky130hd, 5% derate, 20 ns clock | routed |
| planted faults crossed_read_wordlines, trim_with_ce_low, read_port_minimum_width | caught | caught by address_steps, bist_failures and vmin_model (1.3 V in both samples) | | |

Outside CI (datasheet, sections Chip samples and Model against the
transistors): the whole macro with every device's mismatch at ss_cold read back
all 512 bits in each of three samples at codes 2, 3 and 4 (`make
chip-samples`, commit aff9827). The model check fails: at the model's Vmin
(1.2 V, code 4) 50 capture samples give a 0-read margin of 1.237 ns (95%
interval 1.191 to 1.283) against the model's 1.016 ns, its sigma agreeing, and
at 1.16 V, code 1, no wrong 0-read in 50 samples where the model predicts 0.21
a read: the model errs about 0.2 ns toward failure at low Va (commit 64fb86c,
on the CI run's model samples).

CI time and CPU, from the run folders of the CI run above (file times of each
run, which for one single-threaded ngspice are close to its CPU time; the trim
and yield benches' own count of their children's CPU time):

| Bench | Runs | CPU minutes |
|---|---|---|
| capture | 501 | 120 (0.20 to 0.32 a run) |
| trim: eight-code search, neighbours, whole macro | 5 | 112 |
| macro_rw, 16 extracted columns | 11 | 92 |
| yield_model, without samples and the two ss_cold samples | 7 | 74 |
| cross_rw | 3 | 8 |
| addr_steps, write_margin, macro_words, the other short benches | 213 | 16 |
| faults: vmin_model's two samples again, addr_steps at every point, bist_sim | 13 | 45 |
| total | | about 465 |

Of the 86 minutes, the rows took 68, the faults 18 (the rerun of the two
yield samples, at the end and nearly alone) and the build, tests, column and
sense delay about 1. The whole-macro and trim runs hold 3 to 4 GB each, so CI
runs six jobs at once on the 8 cores and 24 GB (design note "CI past its budget
with the extracted column"), and the rows' 420 CPU-minutes take about 70
minutes of six jobs. The capture bench's sample was made shorter for this run
(design note on simulation time, section "A shorter capture sample"), from 155
to 120 CPU-minutes; the 60-minute budget is still missed by 26 minutes.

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

The tests (netlists typed out again and the layouts built, then the Python tests):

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

The model check runs the yield bench's two ss_cold samples first; after a
sign-off run it can read them from that run's folder instead:

    python3 benches/model_check.py --model-from build/signoff/var_bank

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
