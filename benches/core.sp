core pulse width and sign for two unequal ramp currents in both orders

vsup vdd 0 {vdd}

* ramp currents from diode-connected pass units on kit resistors, about 10% apart
xdiode_high gate_high gate_high vdd vdd sg13_lv_pmos w=8u l=20u
xload_high gate_high 0 0 rhigh w=0.5u l=480u
xdiode_low gate_low gate_low vdd vdd sg13_lv_pmos w=8u l=20u
xload_low gate_low 0 0 rhigh w=0.5u l=530u

* control drivers, cal low for conversion
vcal cal_src 0 0
rcal cal_src cal_in 1k
xcal cal cal_in vdd 0 sg13g2_buf_1
xcal_n cal_n cal_in vdd 0 sg13g2_inv_1
vrun run_src 0 pwl(0 0 1u 0 1.001u {vdd} 30u {vdd})
rrun run_src run_in 1k
xrun run run_in vdd 0 sg13g2_buf_1

* channel resistors on the force and sense ports
xres_a1 res_a_hi1 res_a_lo1 0 rhigh w=0.5u l=22u
xres_b1 res_b_hi1 res_b_lo1 0 rhigh w=0.5u l=22u
xres_a2 res_a_hi2 res_a_lo2 0 rhigh w=0.5u l=22u
xres_b2 res_b_hi2 res_b_lo2 0 rhigh w=0.5u l=22u

* channel a early, then channel b early
xfirst vdd 0 cal cal_n run gate_high gate_low vdd 0 0 vdd 0 0
+ res_a_hi1 res_a_hi1 res_a_lo1 res_a_lo1 res_b_hi1 res_b_hi1 res_b_lo1 res_b_lo1 pulse_ab sign_ab done_ab core
xsecond vdd 0 cal cal_n run gate_low gate_high vdd 0 0 vdd 0 0
+ res_a_hi2 res_a_hi2 res_a_lo2 res_a_lo2 res_b_hi2 res_b_hi2 res_b_lo2 res_b_lo2 pulse_ba sign_ba done_ba core

.control
save vdd run pulse_ab pulse_ba sign_ab sign_ba done_ab done_ba
tran 10n 30u
let half = 0.5 * v(vdd)[1]
meas tran rise_ab when v(pulse_ab)=$&half rise=1
meas tran fall_ab when v(pulse_ab)=$&half fall=1
meas tran rise_ba when v(pulse_ba)=$&half rise=1
meas tran fall_ba when v(pulse_ba)=$&half fall=1
meas tran level_ab find v(sign_ab) at=29.9u
meas tran level_ba find v(sign_ba) at=29.9u
meas tran done_level_ab find v(done_ab) at=29.9u
meas tran done_level_ba find v(done_ba) at=29.9u
let pulse_ab_us = (fall_ab - rise_ab) * 1e6
let pulse_ba_us = (fall_ba - rise_ba) * 1e6
let ramp_ab_us = (rise_ab - 1.001e-6) * 1e6
let ramp_ba_us = (rise_ba - 1.001e-6) * 1e6
let share_ab_pct = 100 * pulse_ab_us / ramp_ab_us
let share_ba_pct = 100 * pulse_ba_us / ramp_ba_us
let offset_pct = 100 * (pulse_ba_us - pulse_ab_us) / (ramp_ab_us + ramp_ba_us)
let early_b_ab = level_ab gt half
let early_b_ba = level_ba gt half
let both_done = (done_level_ab gt half) and (done_level_ba gt half)
echo "pulse_ab_us = $&pulse_ab_us"
echo "pulse_ba_us = $&pulse_ba_us"
echo "ramp_us = $&ramp_ab_us"
echo "share_ab_pct = $&share_ab_pct"
echo "share_ba_pct = $&share_ba_pct"
echo "offset_pct = $&offset_pct"
echo "sign_ab = $&early_b_ab"
echo "sign_ba = $&early_b_ba"
echo "done = $&both_done"
.endc
.end
