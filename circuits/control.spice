* clock buffer, input flip-flops and access phases

.subckt control clk ce we a0 a1 a2 a3 sae_raw clkb aq0 aq1 aq2 aq3 rd wr pre_b we_en sae va vss
* clock buffer
xck1 clk  ckn  va vss inv
xck2 ckn  clkb va vss inv_x4

* input flip-flops
xfce ce clkb ceq va vss dff
xfwe we clkb weq va vss dff
xfa0 a0 clkb aq0 va vss dff
xfa1 a1 clkb aq1 va vss dff
xfa2 a2 clkb aq2 va vss dff
xfa3 a3 clkb aq3 va vss dff

* delayed clock, longer than flip-flop plus predecoder at every corner
xdl1 clkb d1   va vss inv_slow
xdl2 d1   d2   va vss inv_slow
xdl3 d2   d3   va vss inv_slow
xdl4 d3   clkd va vss inv_slow

* access enables
xwei weq web va vss inv
xenr ceq web enrb va vss nand2
xenw ceq weq enwb va vss nand2
xeri enrb enr va vss inv
xewi enwb enw va vss inv

* phases from the delayed clock, ending at the falling edge of clk
xrdn clkd clkb enr rdb va vss nand3
xwrn clkd clkb enw wrb va vss nand3
xrdi rdb rd va vss inv_x4
xwri wrb wr va vss inv_x4

* precharge and write enable
xpre rdb pre_b va vss inv_x4
xwe1 wr web2 va vss inv
xwe2 web2 we_en va vss inv_x4

* sense enable only inside the read phase
xsan sae_raw rd saeb va vss nand2
xsai saeb sae va vss inv_x4
.ends control
