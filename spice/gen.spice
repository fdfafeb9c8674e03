.subckt gen vdd vss en vh vl sense_hi force_lo sense_lo gate_p
xinv en_n en vdd vss sg13g2_inv_1

* amplifiers
xotan vdd vss sense_hi vh gate_p bias_n en ota_n
xotap vdd vss sense_lo vl gate_n bias_p en ota_p

* nmos pass
* the pmos pass units sit with the mirrors that copy them, in the core for a and b and in
* the oscillator for o, so gate_p leaves this block as the pass gate
xpassn force_lo gate_n vss vss sg13_lv_nmos w=8u l=2u

* 5 pF on force_lo makes the low loop integrate on this node, so ota_p crosses over in the
* flat band above its zero and the two loops stay apart in frequency
xcbot force_lo vss cap_cmim w=58u l=58u

* bias from a mirror of the pass unit
xref bias_n gate_p vdd vdd sg13_lv_pmos w=8u l=20u
xdn bias_n bias_n vss vss sg13_lv_nmos w=2u l=4u
xmn bias_p bias_n vss vss sg13_lv_nmos w=2u l=4u
xdp bias_p bias_p vdd vdd sg13_lv_pmos w=4u l=4u

* start-up
* a copy of the pass unit senses the real current against a weak pull-down, so the injected
* bias cannot release the injector on its own
xsense sensed gate_p vdd vdd sg13_lv_pmos w=8u l=20u
xspd1 sensed en s1 vss sg13_lv_nmos w=0.15u l=20u
xspd2 s1 en s2 vss sg13_lv_nmos w=0.15u l=20u
xspd3 s2 en s3 vss sg13_lv_nmos w=0.15u l=20u
xspd4 s3 en vss vss sg13_lv_nmos w=0.15u l=20u
xsen inject en_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xsinj bias_n sensed inject vdd sg13_lv_pmos w=0.3u l=6u

* disable
xoffn bias_n en_n vss vss sg13_lv_nmos w=1u l=0.13u
xoffp bias_p en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffg gate_p en vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire loads
cw_vdd vdd vss 34.6f
cw_en en vss 36.5f
cw_vh vh vss 16.3f
cw_vl vl vss 16.3f
cw_sense_hi sense_hi vss 16.3f
cw_force_lo force_lo vss 20.0f
cw_sense_lo sense_lo vss 16.3f
cw_gate_p gate_p vss 25.8f
cw_en_n en_n vss 20.0f
cw_bias_n bias_n vss 30.5f
cw_gate_n gate_n vss 16.3f
cw_bias_p bias_p vss 25.8f
cw_sensed sensed vss 20.0f
cw_s1 s1 vss 16.3f
cw_s2 s2 vss 16.3f
cw_s3 s3 vss 16.3f
cw_inject inject vss 16.3f
.ends
