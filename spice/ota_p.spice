.subckt ota_p vdd vss inp inn out bias en

* tail, four times the bias diode, for slew on the miller capacitor at start-up
xtail tail bias vdd vdd sg13_lv_pmos w=4u l=4u m=4

* input pair, inn on the mirror diode side
xin1 d1 inn tail vdd sg13_lv_pmos w=2u l=8u
xin2 n1 inp tail vdd sg13_lv_pmos w=2u l=8u
xld1 d1 d1 vss vss sg13_lv_nmos w=2u l=1u
xld2 n1 d1 vss vss sg13_lv_nmos w=2u l=1u

* output stage, two load devices on four bias units
xcs out n1 vss vss sg13_lv_nmos w=2u l=1u m=2
xsrc out bias vdd vdd sg13_lv_pmos w=4u l=4u m=4

* miller compensation with a zero
* the zero sits near 190 khz, so the pole that closes on it settles in under a microsecond
xcc n1 z cap_cmim w=82u l=82u
xrz z out vss rppd w=1u l=400u

* disable pulls both stages low, near where n1 sits in operation, so it restarts quickly
xinv en_n en vdd vss sg13g2_inv_1
xoff1 n1 en_n vss vss sg13_lv_nmos w=1u l=0.13u
xoff2 out en_n vss vss sg13_lv_nmos w=1u l=0.13u

* wire loads
cw_vdd vdd vss 10.5f
cw_inp inp vss 8.5f
cw_inn inn vss 8.5f
cw_out out vss 13.5f
cw_bias bias vss 10.5f
cw_en en vss 8.5f
cw_tail tail vss 10.5f
cw_d1 d1 vss 12.1f
cw_n1 n1 vss 13.5f
cw_z z vss 8.5f
cw_en_n en_n vss 10.5f
.ends
