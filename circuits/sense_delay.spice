* sense-enable delay: replica read path and replica rbl with code-switched segments of rbl metal

.subckt sense_delay start code0 code1 code2 sae_raw va vmax vss
* Junction areas and perimeters are those of the drawing: a contact shared by two fingers or
* two series devices counts once, split between them.

* replica row gate, the decoder's nand3 with two inputs tied on
xr_pa rpb start va va sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1176 pd=2.25 ps=1.12
xr_pb rpb va va va sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
xr_pc rpb va va va sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xr_na rpb start rn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3591 as=0.1764 pd=3.09 ps=1.54
xr_nb rn1 va rn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=1.54 ps=1.54
xr_nc rn2 va vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3591 pd=1.54 ps=3.09
* Twice the decoder's inverter: rp carries 1.8 fF of drawn wire to the shifter, which a decoder
* row's rin does not have yet, and rises 35 ps after it at ss_cold even so.
xr_ip rp rpb va va sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93
xr_in rp rpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25

* level shifter and driver, as in wl_driver; the driver's pmos and nmos in two fingers each
xw_n1 wx rp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
xw_n2 wy rpb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
xw_p1 wx wy vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xw_p2 wy wx vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xw_poa rwl wx vmax vmax sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57
xw_pob rwl wx vmax vmax sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57
xw_noa rwl wx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.1425 pd=0.78 ps=1.57
xw_nob rwl wx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.1425 pd=0.78 ps=1.57

* Replica rbl: 16 read ports as in the bitcell, storage gates at va. Two of them, on the
* replica rwl at vmax, discharge it, so that it runs ahead of the real rbl by the time that
* the code metal then adds back.
xp0_a rbl rwl pm0 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp0_g pm0 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp1_a rbl rwl pm1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp1_g pm1 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
* the 14 idle ports, gates on vss as in unselected rows
xp2_a rbl vss pm2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp2_g pm2 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp3_a rbl vss pm3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp3_g pm3 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp4_a rbl vss pm4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp4_g pm4 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp5_a rbl vss pm5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp5_g pm5 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp6_a rbl vss pm6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp6_g pm6 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp7_a rbl vss pm7 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp7_g pm7 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp8_a rbl vss pm8 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp8_g pm8 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp9_a rbl vss pm9 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp9_g pm9 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp10_a rbl vss pm10 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp10_g pm10 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp11_a rbl vss pm11 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp11_g pm11 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp12_a rbl vss pm12 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp12_g pm12 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp13_a rbl vss pm13 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp13_g pm13 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp14_a rbl vss pm14 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp14_g pm14 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xp15_a rbl vss pm15 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xp15_g pm15 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85

* dummy read ports on vss, so that the replica rwl carries 16 port gates as a real one does
xd0_a vss rwl dm0 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd0_g dm0 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd1_a vss rwl dm1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd1_g dm1 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd2_a vss rwl dm2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd2_g dm2 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd3_a vss rwl dm3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd3_g dm3 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd4_a vss rwl dm4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd4_g dm4 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd5_a vss rwl dm5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd5_g dm5 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd6_a vss rwl dm6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd6_g dm6 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd7_a vss rwl dm7 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd7_g dm7 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd8_a vss rwl dm8 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd8_g dm8 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd9_a vss rwl dm9 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd9_g dm9 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd10_a vss rwl dm10 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd10_g dm10 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd11_a vss rwl dm11 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd11_g dm11 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd12_a vss rwl dm12 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd12_g dm12 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85
xd13_a vss rwl dm13 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1824 as=0.0672 pd=1.85 ps=0.85
xd13_g dm13 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1824 pd=0.85 ps=1.85

* precharge as in the write driver, off during the read phase as pre_b turns the column's off;
* the second one restores the code metal, up to seven times the rbl's charge, within the
* 12 ns precharge phase: with the first alone the rbl began a read after code 7 at 0.96 of Va
* (51 mV low, capture bench, ss_cold, -40 C, no mismatch)
xpre rbl start va va sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
xpre2 rbl start va va sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57

* the column's sense inverter, its output is sae_raw
xsp sae_raw rbl va va sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
xsn sae_raw rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* code complements and shifters, static; the 0.84 um nmos wins against the 0.42/0.3 pull-up
* with va at 1.3 V and vmax at 1.89 V
xc0_p cb0 code0 va va sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xc0_n cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xl0_n1 lx0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xl0_n2 ly0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xl0_p1 lx0 ly0 vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xl0_p2 ly0 lx0 vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xc1_p cb1 code1 va va sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xc1_n cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xl1_n1 lx1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xl1_n2 ly1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xl1_p1 lx1 ly1 vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xl1_p2 ly1 lx1 vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xc2_p cb2 code2 va va sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xc2_n cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xl2_n1 lx2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xl2_n2 ly2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xl2_p1 lx2 ly2 vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xl2_p2 ly2 lx2 vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* Switch gate drivers on vmax. With sg held by the shifter's 0.42/0.3 pmos alone, the fall of
* rbl under the switch channel pulled sg down, and the step from code 3 to 4 fell to 9 ps
* against 45 ps for the others at sf_hot, -40 C.
xg0_p sg0 lx0 vmax vmax sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xg0_n sg0 lx0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xg1_p sg1 lx1 vmax vmax sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xg1_n sg1 lx1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xg2_p sg2 lx2 vmax vmax sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xg2_n sg2 lx2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* Code switches, weights 1, 2 and 4 in fingers of 0.84 um nmos (gate at vmax, so it conducts
* well near the trip) and 1.5 um pmos (for the top of the swing, where vmax - va leaves the
* nmos off). Smaller switches lag the port current at sf_hot and the steps lose linearity.
xs0_n rbl sg0 seg0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xs0_p rbl cb0 seg0 va sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
xs1_n0 rbl sg1 seg1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xs1_p0 rbl cb1 seg1 va sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.4275 pd=1.78 ps=3.57
xs1_n1 rbl sg1 seg1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xs1_p1 rbl cb1 seg1 va sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.4275 pd=1.78 ps=3.57
xs2_n0 rbl sg2 seg2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xs2_p0 rbl cb2 seg2 va sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.4275 pd=1.78 ps=3.57
xs2_n1 rbl sg2 seg2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
xs2_p1 rbl cb2 seg2 va sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.21 pd=1.78 ps=1.78
xs2_n2 rbl sg2 seg2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
xs2_p2 rbl cb2 seg2 va sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.21 pd=1.78 ps=1.78
xs2_n3 rbl sg2 seg2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2394 pd=1.12 ps=2.25
xs2_p3 rbl cb2 seg2 va sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.4275 pd=1.78 ps=3.57
.ends sense_delay
