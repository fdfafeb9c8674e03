core development conversion with a stand-in bias

vsup vdd 0 {vdd}

* stand-in bias, one pass unit as a diode per channel and twenty as the pass device
xdiode_a gate_a gate_a vdd vdd sg13_lv_pmos w=8u l=20u
xload_a gate_a 0 0 rhigh w=0.5u l=510u
xpass_a a_force_hi gate_a vdd vdd sg13_lv_pmos w=8u l=20u m=20
xdiode_b gate_b gate_b vdd vdd sg13_lv_pmos w=8u l=20u
xload_b gate_b 0 0 rhigh w=0.5u l=490u
xpass_b b_force_hi gate_b vdd vdd sg13_lv_pmos w=8u l=20u m=20

* channel resistors
xres_a res_a_hi res_a_lo 0 rsil w=2u l=17.1m
xres_b res_b_hi res_b_lo 0 rhigh w=2u l=88u

* control drivers
vcal cal_src 0 0
rcal cal_src cal_in 1k
vrun run_src 0 pwl(0 0 5u 0 5.001u {vdd} 16u {vdd} 16.001u 0)
rrun run_src run_in 1k
xcal cal cal_in vdd 0 sg13g2_buf_1
xcal_n cal_n cal_in vdd 0 sg13g2_inv_1
xrun run run_in vdd 0 sg13g2_buf_1

xcore vdd 0 cal cal_n run gate_a gate_b a_force_hi a_sense_hi 0 a_sense_lo
+ b_force_hi b_sense_hi 0 b_sense_lo res_a_hi res_a_lo res_b_hi res_b_lo pulse sign done core

.control
save vdd run pulse sign done xcore.ramp_a xcore.ramp_b xcore.flag_a xcore.flag_b
tran 10n 17u
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran t_run when v(run)=$&half rise=1
meas tran t_flag_a when v(xcore.flag_a)=$&half rise=1
meas tran t_flag_b when v(xcore.flag_b)=$&half rise=1
meas tran t_pulse_rise when v(pulse)=$&half rise=1
meas tran t_pulse_fall when v(pulse)=$&half fall=1
meas tran sign_level find v(sign) at=15.9u
meas tran done_level find v(done) at=15.9u
let t_a_us = (t_flag_a - t_run)*1e6
let t_b_us = (t_flag_b - t_run)*1e6
let pulse_us = (t_pulse_fall - t_pulse_rise)*1e6
let sign_bit = sign_level gt half
let done_bit = done_level gt half
echo "t_a_us = $&t_a_us"
echo "t_b_us = $&t_b_us"
echo "pulse_us = $&pulse_us"
echo "sign = $&sign_bit"
echo "done = $&done_bit"
.endc
.end
