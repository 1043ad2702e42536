* clock buffer, input flip-flops and access phases

.subckt control clk ce we a0 a1 a2 a3 sae_raw clkb pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 rd wr pre_b we_en sae va vss
* clock buffer
xck1 clk  ckn  va vss inv_x2
xck2 ckn  clkb va vss inv_x8

* access enables, decoded ahead of their flip-flops so that no gate follows the clock-to-q delay
xwei we web va vss inv
xren ce web renb va vss nand2
xwen ce we  wenb va vss nand2
xrei renb ren va vss inv
xwei2 wenb wen va vss inv

* address predecoder, ahead of the flip-flops for the same reason
xia0 a0 a0b va vss inv
xia1 a1 a1b va vss inv
xia2 a2 a2b va vss inv
xia3 a3 a3b va vss inv
xpl0 a0b a1b pdb0 va vss nand2
xpl1 a0  a1b pdb1 va vss nand2
xpl2 a0b a1  pdb2 va vss nand2
xpl3 a0  a1  pdb3 va vss nand2
xph0 a2b a3b pdb4 va vss nand2
xph1 a2  a3b pdb5 va vss nand2
xph2 a2b a3  pdb6 va vss nand2
xph3 a2  a3  pdb7 va vss nand2
xpi0 pdb0 pd0 va vss inv
xpi1 pdb1 pd1 va vss inv
xpi2 pdb2 pd2 va vss inv
xpi3 pdb3 pd3 va vss inv
xpi4 pdb4 pd4 va vss inv
xpi5 pdb5 pd5 va vss inv
xpi6 pdb6 pd6 va vss inv
xpi7 pdb7 pd7 va vss inv

* input flip-flops, each predecoded line drives 8 row gates
xfre ren clkb enr va vss dff
xfwr wen clkb enw va vss dff
xfl0 pd0 clkb pl0 va vss dff
xfl1 pd1 clkb pl1 va vss dff
xfl2 pd2 clkb pl2 va vss dff
xfl3 pd3 clkb pl3 va vss dff
xfh0 pd4 clkb ph0 va vss dff
xfh1 pd5 clkb ph1 va vss dff
xfh2 pd6 clkb ph2 va vss dff
xfh3 pd7 clkb ph3 va vss dff

* Delayed clock, an even count so that it follows clk, about 0.3 ns longer than the slowest
* predecoded flip-flop at every corner. The last stage drives both phase gates with a sharp edge.
xdl1 clkb d1   va vss inv_slow
xdl2 d1   d2   va vss inv_slow
xdl3 d2   d3   va vss inv_slow
xdl4 d3   d4   va vss inv_slow
xdl5 d4   d5   va vss inv
xdl6 d5   clkd va vss inv_x4

* phases from the delayed clock, ending at the falling edge of clk
* rd drives 16 row gates, the replica and the sae gate, about 60 fF with its wire
xrdn clkd clkb enr rdb va vss nand3_x2
xwrn clkd clkb enw wrb va vss nand3_x2
xrdi rdb rd va vss inv_x8
xwri wrb wr va vss inv_x8

* precharge and write enable
xpre rdb pre_b va vss inv_x4
xwe1 wr web2 va vss inv
xwe2 web2 we_en va vss inv_x4

* sense enable only inside the read phase
* sae drives 16 sense latches and the wire across the array, about 180 fF, with its rising edge timed
xsan sae_raw rd saeb va vss nand2_skew
xsai saeb sae va vss inv_skew
.ends control
