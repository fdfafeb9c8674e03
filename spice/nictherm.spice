.subckt nictherm vdd vss en_gen cal run fine0 fine1 fine2 fine3 fine4 fine5 otrim0 otrim1 otrim2 otrim3
+ pulse sign done osc_clk

* control drivers
xbuf_en en en_gen vdd vss sg13g2_buf_1
xbuf_cal cal_i cal vdd vss sg13g2_buf_1
xinv_cal cal_n cal_i vdd vss sg13g2_inv_1
xbuf_run run_i run vdd vss sg13g2_buf_1
xbuf_f0 f0 fine0 vdd vss sg13g2_buf_1
xbuf_f1 f1 fine1 vdd vss sg13g2_buf_1
xbuf_f2 f2 fine2 vdd vss sg13g2_buf_1
xbuf_f3 f3 fine3 vdd vss sg13g2_buf_1
xbuf_f4 f4 fine4 vdd vss sg13g2_buf_1
xbuf_f5 f5 fine5 vdd vss sg13g2_buf_1

* references
xladder vdd vss vh vl vlb f0 f1 f2 f3 f4 f5 ladder
xgen_a vdd vss en vh vl a_sense_hi a_force_lo a_sense_lo gate_a gen
xgen_b vdd vss en vh vlb b_sense_hi b_force_lo b_sense_lo gate_b gen
xgen_o vdd vss en vh vl o_hi o_lo o_lo gate_o gen
xres_a res_a_force_hi res_a_sense_hi res_a_force_lo res_a_sense_lo vss res_a
xres_b res_b_force_hi res_b_sense_hi res_b_force_lo res_b_sense_lo vss res_b
xres_o o_hi o_lo vss otrim0 otrim1 otrim2 otrim3 res_o

* current-to-delay core and oscillator
xcore vdd vss cal_i cal_n run_i gate_a gate_b a_sense_hi a_force_lo a_sense_lo b_sense_hi b_force_lo b_sense_lo
+ res_a_force_hi res_a_sense_hi res_a_force_lo res_a_sense_lo res_b_force_hi res_b_sense_hi res_b_force_lo res_b_sense_lo
+ pulse sign done core
xosc vdd vss gate_o o_hi pulse osc_clk osc

* wire loads
cw_vdd vdd vss 76.3f
cw_en_gen en_gen vss 40.8f
cw_cal cal vss 40.8f
cw_run run vss 40.8f
cw_fine0 fine0 vss 40.8f
cw_fine1 fine1 vss 40.8f
cw_fine2 fine2 vss 40.8f
cw_fine3 fine3 vss 40.8f
cw_fine4 fine4 vss 40.8f
cw_fine5 fine5 vss 40.8f
cw_otrim0 otrim0 vss 40.8f
cw_otrim1 otrim1 vss 40.8f
cw_otrim2 otrim2 vss 40.8f
cw_otrim3 otrim3 vss 40.8f
cw_pulse pulse vss 49.9f
cw_sign sign vss 40.8f
cw_done done vss 40.8f
cw_osc_clk osc_clk vss 40.8f
cw_en en vss 57.7f
cw_cal_i cal_i vss 49.9f
cw_cal_n cal_n vss 40.8f
cw_run_i run_i vss 40.8f
cw_f0 f0 vss 40.8f
cw_f1 f1 vss 40.8f
cw_f2 f2 vss 40.8f
cw_f3 f3 vss 40.8f
cw_f4 f4 vss 40.8f
cw_f5 f5 vss 40.8f
cw_vh vh vss 57.7f
cw_vl vl vss 49.9f
cw_vlb vlb vss 40.8f
cw_a_sense_hi a_sense_hi vss 40.8f
cw_a_force_lo a_force_lo vss 40.8f
cw_a_sense_lo a_sense_lo vss 40.8f
cw_gate_a gate_a vss 40.8f
cw_b_sense_hi b_sense_hi vss 40.8f
cw_b_force_lo b_force_lo vss 40.8f
cw_b_sense_lo b_sense_lo vss 40.8f
cw_gate_b gate_b vss 40.8f
cw_o_hi o_hi vss 49.9f
cw_o_lo o_lo vss 49.9f
cw_gate_o gate_o vss 40.8f
cw_res_a_force_hi res_a_force_hi vss 40.8f
cw_res_a_sense_hi res_a_sense_hi vss 40.8f
cw_res_a_force_lo res_a_force_lo vss 40.8f
cw_res_a_sense_lo res_a_sense_lo vss 40.8f
cw_res_b_force_hi res_b_force_hi vss 40.8f
cw_res_b_sense_hi res_b_sense_hi vss 40.8f
cw_res_b_force_lo res_b_force_lo vss 40.8f
cw_res_b_sense_lo res_b_sense_lo vss 40.8f
.ends nictherm
