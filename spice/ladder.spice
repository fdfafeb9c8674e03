.subckt ladder vdd vss vh vl vlb fine0 fine1 fine2 fine3 fine4 fine5

* main string
xtop vdd vh vss rppd w=2u l=2327u
xmid vh st vss rppd w=2u l=4498u
xbot sb vss vss rppd w=2u l=2170u

* bit drivers
xin0 n0 fine0 vdd vss sg13g2_inv_1
xip0 p0 n0 vdd vss sg13g2_inv_1
xin1 n1 fine1 vdd vss sg13g2_inv_1
xip1 p1 n1 vdd vss sg13g2_inv_1
xin2 n2 fine2 vdd vss sg13g2_inv_1
xip2 p2 n2 vdd vss sg13g2_inv_1
xin3 n3 fine3 vdd vss sg13g2_inv_1
xip3 p3 n3 vdd vss sg13g2_inv_1
xin4 n4 fine4 vdd vss sg13g2_inv_1
xip4 p4 n4 vdd vss sg13g2_inv_1
xin5 n5 fine5 vdd vss sg13g2_inv_1
xip5 p5 n5 vdd vss sg13g2_inv_1

* trim string below vlb
* each segment is one rppd, and every instance adds 35 ohm of head (rzspec/w at each end) to
* 129.2 ohm/um of body, so k units of 9u are drawn 9k + 0.271(k - 1) um long and a half unit 4.365 um
xlh sb a0 vss rppd w=2u l=4.365u
xl0 a0 a1 p0 n0 vss ladder_segment length=9u
xl1 a1 a2 p1 n1 vss ladder_segment length=18.27u
xl2 a2 a3 p2 n2 vss ladder_segment length=36.815u
xl3 a3 a4 p3 n3 vss ladder_segment length=73.895u
xl4 a4 a5 p4 n4 vss ladder_segment length=148.065u
xl5 a5 vlb p5 n5 vss ladder_segment length=296.395u

* trim string above vlb
xu5 vlb c5 n5 p5 vss ladder_segment length=296.395u
xu4 c5 c4 n4 p4 vss ladder_segment length=148.065u
xu3 c4 c3 n3 p3 vss ladder_segment length=73.895u
xu2 c3 c2 n2 p2 vss ladder_segment length=36.815u
xu1 c2 c1 n1 p1 vss ladder_segment length=18.27u
xu0 c1 st n0 p0 vss ladder_segment length=9u

* twin string for vl
* it spans the same nodes with the same units and six closed switches a side, so vl stays at
* code 31.5 whatever the switch resistance
xvh sb d0 vss rppd w=2u l=4.365u
xv0 d0 d1 vdd vss vss ladder_segment length=9u
xv1 d1 d2 vdd vss vss ladder_segment length=18.27u
xv2 d2 d3 vdd vss vss ladder_segment length=36.815u
xv3 d3 d4 vdd vss vss ladder_segment length=73.895u
xv4 d4 d5 vdd vss vss ladder_segment length=148.065u
xv5 d5 vl vdd vss vss ladder_segment length=4.365u
xw4 vl e4 vdd vss vss ladder_segment length=148.065u
xw3 e4 e3 vdd vss vss ladder_segment length=73.895u
xw2 e3 e2 vdd vss vss ladder_segment length=36.815u
xw1 e2 e1 vdd vss vss ladder_segment length=18.27u
xw0 e1 e0 vdd vss vss ladder_segment length=9u
xwh e0 st vdd vss vss ladder_segment length=4.365u

* wire loads
cw_vdd vdd vss 38.8f
cw_vh vh vss 18.0f
cw_vl vl vss 18.0f
cw_vlb vlb vss 18.0f
cw_fine0 fine0 vss 14.7f
cw_fine1 fine1 vss 14.7f
cw_fine2 fine2 vss 14.7f
cw_fine3 fine3 vss 14.7f
cw_fine4 fine4 vss 14.7f
cw_fine5 fine5 vss 14.7f
cw_st st vss 18.0f
cw_sb sb vss 18.0f
cw_n0 n0 vss 20.7f
cw_p0 p0 vss 18.0f
cw_n1 n1 vss 20.7f
cw_p1 p1 vss 18.0f
cw_n2 n2 vss 20.7f
cw_p2 p2 vss 18.0f
cw_n3 n3 vss 20.7f
cw_p3 p3 vss 18.0f
cw_n4 n4 vss 20.7f
cw_p4 p4 vss 18.0f
cw_n5 n5 vss 20.7f
cw_p5 p5 vss 18.0f
cw_a0 a0 vss 14.7f
cw_a1 a1 vss 14.7f
cw_a2 a2 vss 14.7f
cw_a3 a3 vss 14.7f
cw_a4 a4 vss 14.7f
cw_a5 a5 vss 14.7f
cw_c5 c5 vss 14.7f
cw_c4 c4 vss 14.7f
cw_c3 c3 vss 14.7f
cw_c2 c2 vss 14.7f
cw_c1 c1 vss 14.7f
cw_d0 d0 vss 14.7f
cw_d1 d1 vss 14.7f
cw_d2 d2 vss 14.7f
cw_d3 d3 vss 14.7f
cw_d4 d4 vss 14.7f
cw_d5 d5 vss 14.7f
cw_e4 e4 vss 14.7f
cw_e3 e3 vss 14.7f
cw_e2 e2 vss 14.7f
cw_e1 e1 vss 14.7f
cw_e0 e0 vss 14.7f
.ends

.subckt ladder_segment lo hi series bypass vss length=9u
xr hi m vss rppd w=2u l={length}
xs m series lo vss sg13_lv_nmos w=4u l=0.13u
xb hi bypass lo vss sg13_lv_nmos w=4u l=0.13u

* wire loads
cw_m m vss 0.4f
.ends
