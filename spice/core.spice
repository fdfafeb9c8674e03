.subckt core vdd vss cal cal_n run gate_a gate_b a_sense_hi a_force_lo a_sense_lo b_sense_hi b_force_lo b_sense_lo
+ res_a_force_hi res_a_sense_hi res_a_force_lo res_a_sense_lo res_b_force_hi res_b_sense_hi res_b_force_lo res_b_sense_lo
+ pulse sign done

* pass arrays, twenty 8u units of each channel around its ramp mirror unit
* one device with ng=20 keeps the unit's model bin, and the kit scales its mismatch by the
* whole gate area, which is the spread of twenty units averaged
xpass_a a_force_hi gate_a vdd vdd sg13_lv_pmos w=160u l=20u ng=20
xpass_b b_force_hi gate_b vdd vdd sg13_lv_pmos w=160u l=20u ng=20

* channel a onto res_a (cal low)
xa_force_hi a_force_hi cal res_a_force_hi vdd sg13_lv_pmos w=10u l=0.25u
xa_sense_hi a_sense_hi cal res_a_sense_hi vdd sg13_lv_pmos w=2u l=0.25u
xa_force_lo a_force_lo cal_n res_a_force_lo vss sg13_lv_nmos w=5u l=0.25u
xa_sense_lo a_sense_lo cal_n res_a_sense_lo vss sg13_lv_nmos w=1u l=0.25u

* channel a onto pair half a (cal high)
xa_cal_force_hi a_force_hi cal_n pair_a_hi vdd sg13_lv_pmos w=10u l=0.25u
xa_cal_sense_hi a_sense_hi cal_n pair_a_hi vdd sg13_lv_pmos w=2u l=0.25u
xa_cal_force_lo a_force_lo cal pair_a_lo vss sg13_lv_nmos w=5u l=0.25u
xa_cal_sense_lo a_sense_lo cal pair_a_lo vss sg13_lv_nmos w=1u l=0.25u

* channel b onto res_b (cal low)
xb_force_hi b_force_hi cal res_b_force_hi vdd sg13_lv_pmos w=10u l=0.25u
xb_sense_hi b_sense_hi cal res_b_sense_hi vdd sg13_lv_pmos w=2u l=0.25u
xb_force_lo b_force_lo cal_n res_b_force_lo vss sg13_lv_nmos w=5u l=0.25u
xb_sense_lo b_sense_lo cal_n res_b_sense_lo vss sg13_lv_nmos w=1u l=0.25u

* channel b onto pair half b (cal high)
xb_cal_force_hi b_force_hi cal_n pair_b_hi vdd sg13_lv_pmos w=10u l=0.25u
xb_cal_sense_hi b_sense_hi cal_n pair_b_hi vdd sg13_lv_pmos w=2u l=0.25u
xb_cal_force_lo b_force_lo cal pair_b_lo vss sg13_lv_nmos w=5u l=0.25u
xb_cal_sense_lo b_sense_lo cal pair_b_lo vss sg13_lv_nmos w=1u l=0.25u

* calibration pair, eight 7.5k segments a half, 6240 um2 a half
xpair_a1 pair_a_hi pair_a1 vss rppd w=5.2u l=150u
xpair_a2 pair_a1 pair_a2 vss rppd w=5.2u l=150u
xpair_a3 pair_a2 pair_a3 vss rppd w=5.2u l=150u
xpair_a4 pair_a3 pair_a4 vss rppd w=5.2u l=150u
xpair_a5 pair_a4 pair_a5 vss rppd w=5.2u l=150u
xpair_a6 pair_a5 pair_a6 vss rppd w=5.2u l=150u
xpair_a7 pair_a6 pair_a7 vss rppd w=5.2u l=150u
xpair_a8 pair_a7 pair_a_lo vss rppd w=5.2u l=150u
xpair_b1 pair_b_hi pair_b1 vss rppd w=5.2u l=150u
xpair_b2 pair_b1 pair_b2 vss rppd w=5.2u l=150u
xpair_b3 pair_b2 pair_b3 vss rppd w=5.2u l=150u
xpair_b4 pair_b3 pair_b4 vss rppd w=5.2u l=150u
xpair_b5 pair_b4 pair_b5 vss rppd w=5.2u l=150u
xpair_b6 pair_b5 pair_b6 vss rppd w=5.2u l=150u
xpair_b7 pair_b6 pair_b7 vss rppd w=5.2u l=150u
* b8 is 0.6 um short, 0.05% of the half or half a trim unit, so that the search, which keeps a bit
* while b is early, ends on the code nearest balance once the channels leave the pair
xpair_b8 pair_b7 pair_b_lo vss rppd w=5.2u l=149.4u

* ramp mirrors, one pass unit each
xmirror_a ramp_a gate_a vdd vdd sg13_lv_pmos w=8u l=20u
xmirror_b ramp_b gate_b vdd vdd sg13_lv_pmos w=8u l=20u

* ramps, four 1.6 pF units each
xramp_a1 ramp_a vss cap_cmim w=32.6u l=32.6u
xramp_a2 ramp_a vss cap_cmim w=32.6u l=32.6u
xramp_a3 ramp_a vss cap_cmim w=32.6u l=32.6u
xramp_a4 ramp_a vss cap_cmim w=32.6u l=32.6u
xramp_b1 ramp_b vss cap_cmim w=32.6u l=32.6u
xramp_b2 ramp_b vss cap_cmim w=32.6u l=32.6u
xramp_b3 ramp_b vss cap_cmim w=32.6u l=32.6u
xramp_b4 ramp_b vss cap_cmim w=32.6u l=32.6u

* ramp reset
xrun_n run_n run vdd vss sg13g2_inv_1
* thick oxide, as no thin-oxide switch that still resets in time leaks under 0.1% of the ramp
* current at ff and 105 c; 4 um wide leaves under 1 mV after the rest at the slow corner
xreset_a ramp_a run_n vss vss sg13_hv_nmos w=4u l=0.45u
xreset_b ramp_b run_n vss vss sg13_hv_nmos w=4u l=0.45u

* threshold inverters, n:p 1:4 puts the threshold near 0.46 vdd and keeps the
* crowbar current under 20 uA at the fast corner
xthreshold_an cross_a ramp_a vss vss sg13_lv_nmos w=0.75u l=1u
xthreshold_ap cross_a ramp_a vdd vdd sg13_lv_pmos w=3u l=1u
xthreshold_bn cross_b ramp_b vss vss sg13_lv_nmos w=0.75u l=1u
xthreshold_bp cross_b ramp_b vdd vdd sg13_lv_pmos w=3u l=1u

* sharpen
xsharp_a1 sharp_a1 cross_a vdd vss sg13g2_inv_1
xsharp_a2 sharp_a2 sharp_a1 vdd vss sg13g2_inv_1
xsharp_a3 flag_a sharp_a2 vdd vss sg13g2_inv_1
xsharp_b1 sharp_b1 cross_b vdd vss sg13g2_inv_1
xsharp_b2 sharp_b2 sharp_b1 vdd vss sg13g2_inv_1
xsharp_b3 flag_b sharp_b2 vdd vss sg13g2_inv_1

* pulse, gated by run so the ramp reset leaves no glitch
xdiffer differ flag_a flag_b vdd vss sg13g2_xor2_1
xpulse pulse differ run vdd vss sg13g2_and2_1

* done
xdone done flag_a flag_b vdd vss sg13g2_and2_1

* edge order, b early when flag_b is already high as flag_a rises
xorder order order_n flag_a flag_b run vdd vss sg13g2_dfrbp_1
xsign sign order vdd vss sg13g2_buf_1

.ends core
