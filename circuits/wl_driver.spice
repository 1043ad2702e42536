* level-shifting wordline driver, va inputs, vmax output

.subckt wl_driver in in_b wl va vmax vss
* input pair, strong enough at fs with va 1.3 V against the pull-ups at vmax 1.89 V
xn1 x in   vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2 y in_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cross-coupled pull-ups, long and narrow so the input pair wins
xp1 x y vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 y x vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter on vmax, 16 cells and 40 um of wordline, 10-90% rise under 300 ps at ss_cold
xpo wl x vmax vmax sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xno wl x vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wl_driver
