* row gates of the 4-to-16 decoder, from the registered predecoded lines, gated by the read and write phases

.subckt row_decoder pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 rd wr
+ rin0 rin1 rin2 rin3 rin4 rin5 rin6 rin7 rin8 rin9 rin10 rin11 rin12 rin13 rin14 rin15
+ rinb0 rinb1 rinb2 rinb3 rinb4 rinb5 rinb6 rinb7 rinb8 rinb9 rinb10 rinb11 rinb12 rinb13 rinb14 rinb15
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15
+ va vss
* read rows
xr0  pl0 ph0 rd rinb0  va vss nand3
xr1  pl1 ph0 rd rinb1  va vss nand3
xr2  pl2 ph0 rd rinb2  va vss nand3
xr3  pl3 ph0 rd rinb3  va vss nand3
xr4  pl0 ph1 rd rinb4  va vss nand3
xr5  pl1 ph1 rd rinb5  va vss nand3
xr6  pl2 ph1 rd rinb6  va vss nand3
xr7  pl3 ph1 rd rinb7  va vss nand3
xr8  pl0 ph2 rd rinb8  va vss nand3
xr9  pl1 ph2 rd rinb9  va vss nand3
xr10 pl2 ph2 rd rinb10 va vss nand3
xr11 pl3 ph2 rd rinb11 va vss nand3
xr12 pl0 ph3 rd rinb12 va vss nand3
xr13 pl1 ph3 rd rinb13 va vss nand3
xr14 pl2 ph3 rd rinb14 va vss nand3
xr15 pl3 ph3 rd rinb15 va vss nand3
xri0  rinb0  rin0  va vss inv
xri1  rinb1  rin1  va vss inv
xri2  rinb2  rin2  va vss inv
xri3  rinb3  rin3  va vss inv
xri4  rinb4  rin4  va vss inv
xri5  rinb5  rin5  va vss inv
xri6  rinb6  rin6  va vss inv
xri7  rinb7  rin7  va vss inv
xri8  rinb8  rin8  va vss inv
xri9  rinb9  rin9  va vss inv
xri10 rinb10 rin10 va vss inv
xri11 rinb11 rin11 va vss inv
xri12 rinb12 rin12 va vss inv
xri13 rinb13 rin13 va vss inv
xri14 rinb14 rin14 va vss inv
xri15 rinb15 rin15 va vss inv

* write rows
xw0  pl0 ph0 wr winb0  va vss nand3
xw1  pl1 ph0 wr winb1  va vss nand3
xw2  pl2 ph0 wr winb2  va vss nand3
xw3  pl3 ph0 wr winb3  va vss nand3
xw4  pl0 ph1 wr winb4  va vss nand3
xw5  pl1 ph1 wr winb5  va vss nand3
xw6  pl2 ph1 wr winb6  va vss nand3
xw7  pl3 ph1 wr winb7  va vss nand3
xw8  pl0 ph2 wr winb8  va vss nand3
xw9  pl1 ph2 wr winb9  va vss nand3
xw10 pl2 ph2 wr winb10 va vss nand3
xw11 pl3 ph2 wr winb11 va vss nand3
xw12 pl0 ph3 wr winb12 va vss nand3
xw13 pl1 ph3 wr winb13 va vss nand3
xw14 pl2 ph3 wr winb14 va vss nand3
xw15 pl3 ph3 wr winb15 va vss nand3
xwi0  winb0  win0  va vss inv
xwi1  winb1  win1  va vss inv
xwi2  winb2  win2  va vss inv
xwi3  winb3  win3  va vss inv
xwi4  winb4  win4  va vss inv
xwi5  winb5  win5  va vss inv
xwi6  winb6  win6  va vss inv
xwi7  winb7  win7  va vss inv
xwi8  winb8  win8  va vss inv
xwi9  winb9  win9  va vss inv
xwi10 winb10 win10 va vss inv
xwi11 winb11 win11 va vss inv
xwi12 winb12 win12 va vss inv
xwi13 winb13 win13 va vss inv
xwi14 winb14 win14 va vss inv
xwi15 winb15 win15 va vss inv
.ends row_decoder
