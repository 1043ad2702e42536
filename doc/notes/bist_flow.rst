Self-test logic through the stock OpenROAD flow
===============================================

The March C- self-test (rtl/march_bist.sv, WIDTH 16) is taken from RTL to a
routed and filled layout by the stock OpenROAD flow installed in $FLOW_HOME, on
platform sky130hd. flow/config.mk, flow/constraint.sdc and flow/Makefile hold
everything that the project sets. `make bist-flow` runs the flow into
build/flow, and the command bench benches/bist_flow.py runs flow/Makefile in
the same way into $SIGNOFF_DIR (build/bist_flow by hand) and prints the three figures of the
rows bist_setup_slack, bist_hold_slack and bist_route_violations. The flow
writes only under the chosen folder and is started from there, because the
final report leaves scratch files in the current folder.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 28 32 40

   * - Setting
     - Value
     - Reason
   * - clock
     - clk, 20 ns
     - the macro's 50 MHz clock
   * - CORNERS
     - slow, fast
     - the stock flow repairs one corner unless both are given
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd ss_n40C_1v28
     - the slow Liberty nearest the macro's lowest Va of 1.3 V
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd ff_n40C_1v95
     - the fast Liberty of the kit's highest supply
   * - derate
     - early 0.95, late 1.05
     - set_timing_derate in the SDC, on cells and nets
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.1 ns each
     - repair aims past zero, so that routing can take some back
   * - dout input delay
     - max 6.0 ns, min 1.0 ns
     - the access time limit of the specification, and half of the fastest
       corner's 2.2 ns
   * - ce, we, addr, din, trim output delay
     - max 6.0 ns, min 0
     - 30% of the period for the macro's input wiring, predecode and
       flip-flop setup
   * - rst_n, start input delay and done, busy, pass_map output delay
     - max 6.0 ns, min 0.5 ns and 0
     - 30% of the period to and from the system
   * - port drive and load
     - buf_2, 10 fF
     -
   * - die
     - 78.6 um square, 40% utilization at floorplan
     - 227 cells after synthesis, 58% utilization after timing repair and
       tap cells
   * - NUM_CORES
     - 2
     - the flow runs beside the ngspice jobs of sign-off
   * - DONT_USE_CELLS, added
     - or4, nor4 (with their b and bb forms), a2111o, a2111oi, o2111a and
       o2111ai, in every drive
     - see Timing closure below

The final stage sources flow/corner_slack.tcl (POST_FINAL_REPORT_TCL), which
writes reports/sky130hd/march_bist/base/6_corner_slack.rpt. It holds the worst
setup and hold endpoint of every path group at each corner, after the flow's
own RC extraction. The bench takes the worst setup and the worst hold slack
over both corners from that report. Violations are the detailed router's DRC markers
(detailedroute__route__drc_errors) plus the nets that check_antennas finds
(detailedroute__antenna__violating__nets), both read from the route stage's
metrics (logs/sky130hd/march_bist/base/5_2_route.json). The bench also requires
both derates in the final SDC (6_final.sdc). A failed flow, a missing or empty
report, a corner or check without a slack, a line that cannot be read or a
missing metric makes the bench exit 1 with a message and no figures.

The SDC is plain, with delays counted from the ideal clock. The port budgets
that follow the clock tree (SKIP_CTS_REPAIR_TIMING with a POST_CTS_TCL) serve a
block that sign-off times itself, which this one is not. The placement padding
for conb_1 was not needed, since the netlist has no tie cell.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Worst
   * - setup slack
     - 0.6228 ns (pass_map[2])
     - 12.9703 ns
     - 0.6228 ns
   * - hold slack
     - 0.6816 ns (done, removal)
     - 0.2074 ns (tag_flight[1])
     - 0.2074 ns
   * - DRC markers and antenna nets
     -
     -
     - 0 and 0

These come from `signoff sim signoff/var_bank.toml bist_flow --out
build/sim_flow` at commit a0e06b5 on 2026-12-25. The run took 4 minutes
28 seconds of wall time and 357 s of CPU, with a peak of 671 MB in the detailed
router, on a machine shared with other jobs (load average about five). An
earlier run of the same files gave the same figures in 4 minutes 6 seconds.
The flow's own stage table gives 221 s in total, of which global routing took
90 s (49 s of pin access and 35 s of timing repair) and detailed routing 84 s.
The routed layout was not checked here by KLayout or Magic DRC, nor by LVS.

Timing closure
--------------

The first run missed setup at the slow corner by 2.230 ns. The worst path ran
from dout[4] through the 16-bit read compare into the next-state logic, and one
or4_4 on it took 6.14 ns at 1.28 V and -40 C. Synthesis maps with the platform's
typical Liberty, where the four-high PMOS stack of such a gate costs little, and
the sky130hd platform lets repair only resize within a footprint. Each attempt
below is a full flow run with the settings of this note, made with `make -f
$FLOW_HOME/Makefile` in a folder of its own under build/ on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 6 54 20 20

   * - #
     - Change
     - Setup (slow)
     - Hold (fast)
   * - 1
     - none (stock mapping, ABC_CLOCK_PERIOD_IN_PS 20000)
     - -2.230 ns
     - 0.222 ns
   * - 2
     - ABC_CLOCK_PERIOD_IN_PS 3000, which gave the same netlist
     - -2.230 ns
     - 0.222 ns
   * - 3
     - synthesis with the slow Liberty (LIB_FILES set to ss_n40C_1v28)
     - -1.225 ns
     - 0.226 ns
   * - 4
     - or4, nor4, a2111o(i) and o2111a(i) cells added to DONT_USE_CELLS,
       typical Liberty for synthesis
     - 0.623 ns
     - 0.207 ns

The fourth is the committed setting. Every run routed with no DRC marker and no
antenna violation.
