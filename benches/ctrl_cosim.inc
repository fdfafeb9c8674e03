.subckt ctrl_cosim vdd vss rst_n start cal_skip trim0 trim1 trim2 trim3 trim4 trim5
+ pulse sign done osc_clk en_gen cal run fine0 fine1 fine2 fine3 fine4 fine5
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ready

* inputs
* in_low equals in_high, so an input never passes through x, which verilog
* would take as a second posedge of osc_clk
ain [%vd(rst_n vss) %vd(start vss) %vd(cal_skip vss)
+ %vd(trim5 vss) %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)
+ %vd(pulse vss) %vd(sign vss) %vd(done vss) %vd(osc_clk vss)]
+ [d_rst_n d_start d_cal_skip d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_pulse d_sign d_done d_osc_clk] ctrl_in
.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* input loads of the routed controller, pin and wire capacitance from report_net on the flow's
* final database and parasitics, typical library; osc_clk reaches only the clock tree's root
* buffer (sg13g2_buf_8, 8.6 fF) over 14.5 fF of route
cin_osc_clk osc_clk vss 23.2f
cin_pulse pulse vss 5.2f
cin_sign sign vss 4.4f
cin_done done vss 4.3f

* bench clock, 10 MHz
* it reaches only the controller, so it stays digital and costs the transient
* no analog edges
vclk_ctl clk_ctl 0 0
aclk clk_ctl d_clk bench_clock
.model bench_clock d_osc cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p

* controller, verilated through benches/ctrl_vl.v
actrl [d_clk d_rst_n d_start d_cal_skip d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_pulse d_sign d_done d_osc_clk]
+ [d_en_gen d_cal d_run d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_ready d_fault
+ d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_ob7 d_ob6 d_ob5 d_ob4 d_ob3 d_ob2 d_ob1 d_ob0
+ d_oa7 d_oa6 d_oa5 d_oa4 d_oa3 d_oa2 d_oa1 d_oa0] ctrl_rtl
.model ctrl_rtl d_cosim simulation="$ROOT/build/rtl/ctrl_vl.so" delay=10p

* outputs
* fault has no pin, so every instance keeps its pin list, and a bench probes it inside
* (xh.xctrl.fault in the system bench)
aout [d_en_gen d_cal d_run d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_ob7 d_ob6 d_ob5 d_ob4 d_ob3 d_ob2 d_ob1 d_ob0
+ d_oa7 d_oa6 d_oa5 d_oa4 d_oa3 d_oa2 d_oa1 d_oa0 d_ready d_fault]
+ [%vd(en_gen vss) %vd(cal vss) %vd(run vss)
+ %vd(fine5 vss) %vd(fine4 vss) %vd(fine3 vss) %vd(fine2 vss) %vd(fine1 vss) %vd(fine0 vss)
+ %vd(code11 vss) %vd(code10 vss) %vd(code9 vss) %vd(code8 vss) %vd(code7 vss) %vd(code6 vss)
+ %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+ %vd(ob7 vss) %vd(ob6 vss) %vd(ob5 vss) %vd(ob4 vss) %vd(ob3 vss) %vd(ob2 vss) %vd(ob1 vss) %vd(ob0 vss)
+ %vd(oa7 vss) %vd(oa6 vss) %vd(oa5 vss) %vd(oa4 vss) %vd(oa3 vss) %vd(oa2 vss) %vd(oa1 vss) %vd(oa0 vss)
+ %vd(ready vss) %vd(fault vss)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.ends ctrl_cosim
