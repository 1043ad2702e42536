* sense-enable delay, current-starved and trimmed by code

.subckt sense_delay start code0 code1 code2 sae_raw va vmax vss
* code complements, static, minimum size
xk0_p   c0b code0 va  va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0_n   c0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1_p   c1b code1 va  va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1_n   c1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2_p   c2b code2 va  va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2_n   c2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Each section slows only the falling edge of its a node. A code bit of 1 turns the bypass off, so
* the pull-down current is that of the long starving device alone. Only nmos legs are starved, which
* keeps the three weights in the same ratio at fs and sf and makes the delay follow the nmos read
* port. The return edge is never starved.

* replica wordline path, so the chain starts when a real read wordline would be halfway up.
* Its delay follows vmax and the decoder, which the chain on va alone does not.
* decoder row gate, as in row_decoder
xr_pa   rpb start va  va  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_pb   rpb va    va  va  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_pc   rpb va    va  va  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_na   rpb start rn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr_nb   rn1 va    rn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr_nc   rn2 va    vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr_ip   rp  rpb va  va  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_in   rp  rpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level shifter and driver, as in wl_driver
xr_n1   rx rp  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr_n2   ry rpb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr_p1   rx ry vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_p2   ry rx vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_po   rwl rx vmax vmax sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_no   rwl rx vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy wordline: the gates of 16 read ports in one device, and 40 um of wire
xr_load vss rwl vss vss sky130_fd_pr__nfet_01v8 w=10.24 l=0.15 ad=2.97 as=2.97 pd=21.06 ps=21.06
cr_wire rwl vss 8f

* code0 section, weight 1
* pull-up sized for the return edge, pull-down stack for the code 0 delay
xa0_p   a0 rwl va  va  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa0_n   a0 rwl sn0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* starving length sets the step, bypass 4 um keeps code 0 fast
xa0_s   sn0 va  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa0_b   sn0 c0b vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
* gate capacitor, about 3.6 fF
xa0_c   vss a0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* restoring inverter, sharp edge for the next section
xi0_p   b0 a0 va  va  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xi0_n   b0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* code1 section, weight 2
xa1_p   a1 b0 va  va  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa1_n   a1 b0 sn1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xa1_s   sn1 va  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_b   sn1 c1b vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
* gate capacitor, about 7 fF
xa1_c   vss a1  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1_p   b1 a1 va  va  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xi1_n   b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* code2 section, weight 4
xa2_p   a2 b1 va  va  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa2_n   a2 b1 sn2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xa2_s   sn2 va  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_b   sn2 c2b vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
* gate capacitor, about 17 fF
xa2_c   vss a2  vss vss sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58   as=0.58   pd=4.58 ps=4.58

* output driver, inverts a2 and drives the sae gate and its wire
xo_p    sae_raw a2 va  va  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo_n    sae_raw a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense_delay
