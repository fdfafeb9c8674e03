.subckt ota_n vdd vss inp inn out bias en

* tail, four times the bias diode
* current ratios repeat one unit with m because the models are binned by width
xtail tail bias vss vss sg13_lv_nmos w=2u l=4u m=4

* input pair, inn on the mirror diode side
* strong inversion keeps gm low and drops the tail node, which leaves the pair
* its drain-source voltage with the inputs at 3VDD/4
* 100 kohm of degeneration halves gm again at the same tail current, so the
* unity gain stays below the gate pole of generator o while the slew rate doubles
xin1 d1 inn s1 vss sg13_lv_nmos w=2u l=8u
xdeg1 s1 tail vss rppd w=1u l=400u
xin2 n1 inp s2 vss sg13_lv_nmos w=2u l=8u
xdeg2 s2 tail vss rppd w=1u l=400u
xld1 d1 d1 vdd vdd sg13_lv_pmos w=10u l=1u
xld2 n1 d1 vdd vdd sg13_lv_pmos w=10u l=1u

* output stage, seven load devices on fourteen bias units
xcs out n1 vdd vdd sg13_lv_pmos w=10u l=1u m=7
xsink out bias vss vss sg13_lv_nmos w=2u l=4u m=14

* miller compensation with a zero
* the zero near 250 khz cancels the gate pole of generator o (about 230 pf of
* mirrors), and sits above the unity gain of a and b, whose gate pole is far higher
xcc n1 z cap_cmim w=141u l=141u
xrz z out vss rppd w=1u l=100u

* disable pulls both stages high
xoff1 n1 en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoff2 out en vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire loads
cw_vdd vdd vss 25.1f
cw_inp inp vss 14.5f
cw_inn inn vss 14.5f
cw_out out vss 22.9f
cw_bias bias vss 17.8f
cw_en en vss 17.8f
cw_tail tail vss 17.8f
cw_d1 d1 vss 20.5f
cw_s1 s1 vss 14.5f
cw_n1 n1 vss 22.9f
cw_s2 s2 vss 14.5f
cw_z z vss 14.5f
.ends
