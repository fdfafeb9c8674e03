.subckt harness vdd vss rst_n start cal_skip trim0 trim1 trim2 trim3 trim4 trim5
+ otrim0 otrim1 otrim2 otrim3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ready
+ fine0 fine1 fine2 fine3 fine4 fine5 run

xctrl vdd vss rst_n start cal_skip trim0 trim1 trim2 trim3 trim4 trim5 pulse sign done osc_clk
+ en_gen cal run fine0 fine1 fine2 fine3 fine4 fine5
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ready ctrl_cosim

xdut vdd vss en_gen cal run fine0 fine1 fine2 fine3 fine4 fine5 otrim0 otrim1 otrim2 otrim3
+ pulse sign done osc_clk nictherm
.ends harness
