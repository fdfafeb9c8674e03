.subckt ota_p vdd vss inp inn out bias en

* tail, four times the bias diode, for slew on the miller capacitor at start-up
xtail tail bias vdd vdd sg13_lv_pmos w=4u l=4u m=4

* input pair, inn on the mirror diode side
* the pair runs near gm/id 10 and the long loads near gm/id 11, so the loads' threshold
* mismatch reaches the input at about its own size, about 1.3 mv at 1 sigma in all
xin1 d1 inn tail vdd sg13_lv_pmos w=8u l=8u
xin2 n1 inp tail vdd sg13_lv_pmos w=8u l=8u
xld1 d1 d1 vss vss sg13_lv_nmos w=3u l=10u
xld2 n1 d1 vss vss sg13_lv_nmos w=3u l=10u

* output stage on four bias units
* the output device is short for its gm and 4 um wide: at 2 um the pass gate settled to 0.02%
* in 15.5 us at the slow corner and 105 C, at 4 um in 15.0 us
xcs out n1 vss vss sg13_lv_nmos w=4u l=1u m=2
xsrc out bias vdd vdd sg13_lv_pmos w=4u l=4u m=4

* miller compensation with a zero
* the zero sits near 200 khz, so the pole that closes on it settles in under a microsecond
* the resistor is short against the pair's gm, because it sets the loop gain above the zero
xcc n1 z cap_cmim w=100u l=100u
xrz z out vss rppd w=1u l=260u

* disable pulls both stages low, near where n1 sits in operation, so it restarts quickly
xinv en_n en vdd vss sg13g2_inv_1
xoff1 n1 en_n vss vss sg13_lv_nmos w=1u l=0.13u
xoff2 out en_n vss vss sg13_lv_nmos w=1u l=0.13u

* wire loads
cw_vdd vdd vss 12.6f
cw_inp inp vss 10.3f
cw_inn inn vss 10.3f
cw_out out vss 16.3f
cw_bias bias vss 12.6f
cw_en en vss 10.3f
cw_tail tail vss 12.6f
cw_d1 d1 vss 14.5f
cw_n1 n1 vss 16.3f
cw_z z vss 10.3f
cw_en_n en_n vss 12.6f
.ends
