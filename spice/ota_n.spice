.subckt ota_n vdd vss inp inn out bias en

* tail, twice the bias diode
* current ratios repeat one unit with m because the models are binned by width
xtail tail bias vss vss sg13_lv_nmos w=2u l=4u m=2

* input pair, inn on the mirror diode side
* 200 kohm of degeneration sets the pair's gm, so the high loop crosses over below
* the low loop at every corner, and at 0.5 ua a side it drops only 0.1 v
* the degeneration multiplies the loads' mismatch at the input, so they are long and wide, which also
* keeps d1 high enough for the pair's drain-source voltage at 1.08 v
xin1 d1 inn s1 vss sg13_lv_nmos w=3u l=20u
xdeg1 s1 tail vss rppd w=1u l=800u
xin2 n1 inp s2 vss sg13_lv_nmos w=3u l=20u
xdeg2 s2 tail vss rppd w=1u l=800u
xld1 d1 d1 vdd vdd sg13_lv_pmos w=12u l=10u
xld2 n1 d1 vdd vdd sg13_lv_pmos w=12u l=10u

* output stage on fourteen bias units
* the output device stays short, so its gate pole stays far above the high loop's crossover
xcs out n1 vdd vdd sg13_lv_pmos w=10u l=1u m=7
xsink out bias vss vss sg13_lv_nmos w=2u l=4u m=14

* miller compensation with a zero
* above the zero the nulling resistor sets the high loop's gain, and the capacitor only
* the band below it, so the resistor is held at 26 kohm. With more, generator b at ss,
* 1.32 v and -40 c crosses over again near 2 mhz, in the low loop's band
xcc n1 z cap_cmim w=100u l=100u
xrz z out vss rppd w=1u l=100u

* disable pulls both stages high
* n1's switch is long, because a short one leaks enough at the fast hot corner to shift
* the input by 1 mv through the degenerated pair
xoff1 n1 en vdd vdd sg13_lv_pmos w=1u l=0.5u
xoff2 out en vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire loads
cw_vdd vdd vss 19.2f
cw_inp inp vss 11.1f
cw_inn inn vss 11.1f
cw_out out vss 17.5f
cw_bias bias vss 13.6f
cw_en en vss 13.6f
cw_tail tail vss 13.6f
cw_d1 d1 vss 15.7f
cw_s1 s1 vss 11.1f
cw_n1 n1 vss 17.5f
cw_s2 s2 vss 11.1f
cw_z z vss 11.1f
.ends
