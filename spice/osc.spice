.subckt osc vdd vss gate_o force_hi en osc_clk

* generator o's pass, twenty 8u units beside the mirrors that copy them
xpass force_hi gate_o vdd vdd sg13_lv_pmos w=160u l=20u ng=20

* enable
xen_n en_n en vdd vss sg13g2_inv_1
xen_p en_p en_n vdd vss sg13g2_inv_1

* ramp currents, 16.8 uA each, so a flip takes about 16.4 ns with the drawn block's wiring
* each unit has a quarter of the pass unit's gate area at about three times its w/l, because
* more units would load gate_o and slow generator o's start-up; their mismatch only scales
* T_osc, which the per-die fit removes
xmirror_a source_a gate_o vdd vdd sg13_lv_pmos w=7.03u l=5.69u m=11
xmirror_b source_b gate_o vdd vdd sg13_lv_pmos w=7.03u l=5.69u m=11

* cascodes keep the mirror drain capacitance off the ramps
* the mirrors keep running while en is low, because a mirror that stops moves its
* channel charge onto gate_o (7 mV, 30 ns after en) and its drain charge onto the ramp
xcascode_a ramp_a cascode source_a vdd sg13_lv_pmos w=12u l=0.13u
xcascode_b ramp_b cascode source_b vdd sg13_lv_pmos w=12u l=0.13u

* cascode gate at vdd/4
* with the gate at vss the cascodes leave saturation once a ramp passes their
* threshold, and the mirror drain then slows the top of every ramp, more at 1.32 V
xbias_top vdd cascode vss rhigh w=0.5u l=264u
xbias_bottom cascode vss vss rhigh w=0.5u l=88u
xbias_cap vdd cascode vdd vdd sg13_lv_pmos w=4u l=4u

* ramps
* the mim is about 82% of each node, so that the threshold inverter's gate and the wiring,
* which scale neither with the core's ramps nor with supply, set little of a flip
xramp_a ramp_a vss cap_cmim w=16u l=16u
xramp_b ramp_b vss cap_cmim w=16u l=16u

* reset and idle switches
* the 1 um reset switches leave each ramp a floor of 10 to 16 mV at 1.08 V that falls with supply,
* which offsets most of the comparator delay's own fall with supply; the idle switches are 1 um so
* that their drop at the mirror current leaves ramp a's preset near half the threshold
xreset_a ramp_a hold_a vss vss sg13_lv_nmos w=1u l=0.13u
xreset_b ramp_b hold_b vss vss sg13_lv_nmos w=1u l=0.13u
xidle_a ramp_a en_n preset vss sg13_lv_nmos w=1u l=0.13u
xidle_b ramp_b en_n vss vss sg13_lv_nmos w=1u l=0.13u

* preset of ramp a
* while idle, ramp a's own mirror current holds it at about half the threshold in a
* resistor of rhigh and rsil, so the first flip comes half a flip after enable and the
* count of flips rounds to nearest
xpreset_high preset preset_mid vss rhigh w=2u l=14.9u
xpreset_sil preset_mid vss vss rsil w=1u l=876u

* threshold inverters, the core's l and n:p ratio
xthreshold_an cross_a ramp_a vss vss sg13_lv_nmos w=1u l=1u
xthreshold_ap cross_a ramp_a vdd vdd sg13_lv_pmos w=4u l=1u
xthreshold_bn cross_b ramp_b vss vss sg13_lv_nmos w=1u l=1u
xthreshold_bp cross_b ramp_b vdd vdd sg13_lv_pmos w=4u l=1u

* sense stage
* the inverter has resistive feedback, so cross_a and cross_b stay near its
* switching point and the slow threshold inverter never has to slew its output,
* and the feedback opens while en is low, so only threshold inverter a, at the preset,
* then carries a few microamps
xsense_an sense_a cross_a vss vss sg13_lv_nmos w=1.5u l=0.13u
xsense_ap sense_a cross_a vdd vdd sg13_lv_pmos w=3u l=0.13u
xfeedback_a loop_a cross_a vss rhigh w=0.5u l=18u
xpass_an loop_a en_p sense_a vss sg13_lv_nmos w=1u l=0.13u
xpass_ap loop_a en_n sense_a vdd sg13_lv_pmos w=1u l=0.13u
xsense_bn sense_b cross_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xsense_bp sense_b cross_b vdd vdd sg13_lv_pmos w=3u l=0.13u
xfeedback_b loop_b cross_b vss rhigh w=0.5u l=18u
xpass_bn loop_b en_p sense_b vss sg13_lv_nmos w=1u l=0.13u
xpass_bp loop_b en_n sense_b vdd sg13_lv_pmos w=1u l=0.13u

* latch reset, about 3 ns after en falls
* the controller gates its flip counters with pulse, so the edge that this reset can put on
* osc_clk must come well after pulse has fallen at the counters
xlate_1 late_p en_n vss vss sg13_lv_nmos w=0.3u l=2u
xlate_2 late_p en_n vdd vdd sg13_lv_pmos w=0.6u l=2u
xlate_3 late_n late_p vss vss sg13_lv_nmos w=0.3u l=2u
xlate_4 late_n late_p vdd vdd sg13_lv_pmos w=0.6u l=2u

* set-reset latch
* each crossing releases the other ramp through one nor gate
xlatch_a hold_a sense_b hold_b late_n vdd vss sg13g2_nor3_1
xlatch_b hold_b sense_a hold_a vdd vss sg13g2_nor2_1

* about 64 fF of top-level route and the controller's clock root: 0.2 ns edges at tt, where a
* buf_1 gave 0.39 ns
xout osc_clk hold_a vdd vss sg13g2_buf_2

.ends
