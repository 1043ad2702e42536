* single-ended read sense: skewed inverter and edge-triggered latch

.subckt sense_latch rbl sae q va vss
* Sense inverter, the only load on rbl. The wide pmos against a weak long nmos puts the trip
* near va minus the pmos threshold (0.46 to 0.65 of va over the corners).
* pmos 2 um: trip offset sigma about 8 mV, 2.5 fF of gate on rbl
xsp     s rbl va  va  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.57   as=0.57   pd=4.57 ps=4.57
* nmos 0.42 by 1 um: weak enough for the high trip, turns s fully off with rbl at va
xsn     s rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* local clock complement, for the master only
xc_p    saeb sae  va   va  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xc_n    saeb sae  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* master input, a clocked inverter transparent while sae is low. A read of 0 pulls m1 down
* through the nmos pair, which passes a full level where a transmission gate stalled near
* va minus its threshold at ss, -40 C.
* pmos 0.42: m1 rises only after precharge, with the whole low phase to do it
xm_ip   m1   s    mi_p va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0441 pd=1.41 ps=0.63
xm_cp   mi_p sae  va   va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1197 pd=0.63 ps=1.41
* nmos 0.84: m1 and m2 cross 0.25 ns after s at ss, -40 C
xm_in   m1   s    mi_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.0882 pd=2.25 ps=1.05
xm_cn   mi_n saeb vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2394 pd=1.05 ps=2.25

* master inverter and its clocked feedback
* pmos 1.5: m2 rises into the slave's n1 stack and the feedback gates in the 0-read
xm_op   m2   m1   va   va  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
xm_on   m2   m1   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xm_fp1  m1   m2   mf_p va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0441 pd=1.41 ps=0.63
xm_fp2  mf_p saeb va   va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1197 pd=0.63 ps=1.41
xm_fn1  m1   m2   mf_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0441 pd=1.41 ps=0.63
xm_fn2  mf_n sae  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1197 pd=0.63 ps=1.41

* Slave, written while sae is high by two nmos stacks, n1 down from m2 and n2 down from m1,
* and held by a pair of minimum cross-coupled inverters. Each stack is a Schmitt pull-down: its
* feedback device holds the middle node near va minus a threshold while its own output is high,
* so a master held near its metastable point (0.4 to 0.52 of va over the corners) drives
* neither side, and q keeps its state.
* shared sae device 2 um: starts both stacks while sae is still ramping
xs_c    sc   sae  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.39   as=0.57   pd=2.41 ps=4.57
* n1 stack 0.84: n1 only has to start the n2 pull-up
xs_a1   n1   m2   sx1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12
xs_b1   sx1  m2   sc   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
* n2 stack 1.68: n2 drives q, and must overcome the keeper and the feedback device
xs_a2   n2   m1   sx2  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.2352 pd=3.93 ps=1.96
xs_b2   sx2  m1   sc   vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.39   pd=1.96 ps=2.41
* feedback devices 0.42: the stacks stay off with their gates below 0.6 of va
xs_h1   va   n1   sx1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1197 pd=0.7  ps=1.41
xs_h2   va   n2   sx2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1197 pd=0.7  ps=1.41
* n2 pull-up, conducts only with m1 low and n1 pulled down, so it never fights the n2 stack.
* 2.5 um: n2 rises within 0.2 ns of n1 at ss, -40 C
xs_pa   n2   m1   sp   va  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.7125 as=0.35   pd=5.57 ps=2.78
xs_pb   sp   n1   va   va  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.35   as=0.35   pd=2.78 ps=2.78
* keepers, minimum so that the stacks write them at every corner
xs_k1p  n1   n2   va   va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
xs_k1n  n1   n2   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
xs_k2p  n2   n1   va   va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
xs_k2n  n2   n1   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7

* output buffer, 10 fF of pin load
xo_p    q n2 va  va  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.7125 as=0.35 pd=5.57 ps=2.78
xo_n    q n2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.342 as=0.342 pd=2.97 ps=2.97
.ends sense_latch
