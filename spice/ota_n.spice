.subckt ota_n vdd vss inp inn out bias en

* tail, twice the bias diode
* current ratios repeat one unit with m because the models are binned by width
xtail tail bias vss vss sg13_lv_nmos w=2u l=4u m=2

* input pair, inn on the mirror diode side
* strong inversion keeps gm low and drops the tail node, which leaves the pair
* its drain-source voltage with the inputs at 3VDD/4
xin1 d1 inn tail vss sg13_lv_nmos w=2u l=8u
xin2 n1 inp tail vss sg13_lv_nmos w=2u l=8u
xld1 d1 d1 vdd vdd sg13_lv_pmos w=10u l=1u
xld2 n1 d1 vdd vdd sg13_lv_pmos w=10u l=1u

* output stage, twelve times the load device
xcs out n1 vdd vdd sg13_lv_pmos w=10u l=1u m=12
xsink out bias vss vss sg13_lv_nmos w=2u l=4u m=12

* miller compensation with a zero
xcc n1 z cap_cmim w=141u l=141u
xrz z out vss rppd w=1u l=38.6u

* disable pulls both stages high
xoff1 n1 en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoff2 out en vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
