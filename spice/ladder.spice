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
xlh sb a0 vss ladder_half
xl0 a0 a1 p0 n0 vss ladder_bit1
xl1 a1 a2 p1 n1 vss ladder_bit2
xl2 a2 a3 p2 n2 vss ladder_bit4
xl3 a3 a4 p3 n3 vss ladder_bit8
xl4 a4 a5 p4 n4 vss ladder_bit16
xl5 a5 vlb p5 n5 vss ladder_bit32

* trim string above vlb
xu5 vlb c5 n5 p5 vss ladder_bit32
xu4 c5 c4 n4 p4 vss ladder_bit16
xu3 c4 c3 n3 p3 vss ladder_bit8
xu2 c3 c2 n2 p2 vss ladder_bit4
xu1 c2 c1 n1 p1 vss ladder_bit2
xu0 c1 st n0 p0 vss ladder_bit1

* twin string for vl
* it spans the same nodes with the same units and six closed switches a side, so vl stays at
* code 31.5 whatever the switch resistance
xvh sb d0 vss ladder_half
xv0 d0 d1 vdd vss vss ladder_bit1
xv1 d1 d2 vdd vss vss ladder_bit2
xv2 d2 d3 vdd vss vss ladder_bit4
xv3 d3 d4 vdd vss vss ladder_bit8
xv4 d4 d5 vdd vss vss ladder_bit16
xv5 d5 vl vdd vss vss ladder_bithalf
xw4 vl e4 vdd vss vss ladder_bit16
xw3 e4 e3 vdd vss vss ladder_bit8
xw2 e3 e2 vdd vss vss ladder_bit4
xw1 e2 e1 vdd vss vss ladder_bit2
xw0 e1 e0 vdd vss vss ladder_bit1
xwh e0 st vdd vss vss ladder_bithalf
.ends

* one unit, about 1.2 kOhm
.subckt ladder_unit hi lo vss
xr hi lo vss rppd w=2u l=9u
.ends

.subckt ladder_half hi lo vss
xa hi lo vss ladder_unit
xb hi lo vss ladder_unit
.ends

.subckt ladder_chain2 hi lo vss
xa hi m vss ladder_unit
xb m lo vss ladder_unit
.ends

.subckt ladder_chain4 hi lo vss
xa hi m vss ladder_chain2
xb m lo vss ladder_chain2
.ends

.subckt ladder_chain8 hi lo vss
xa hi m vss ladder_chain4
xb m lo vss ladder_chain4
.ends

.subckt ladder_chain16 hi lo vss
xa hi m vss ladder_chain8
xb m lo vss ladder_chain8
.ends

.subckt ladder_chain32 hi lo vss
xa hi m vss ladder_chain16
xb m lo vss ladder_chain16
.ends

* segment with series and bypass switch, both with source at lo
.subckt ladder_bithalf lo hi series bypass vss
xr hi m vss ladder_half
xs m series lo vss sg13_lv_nmos w=4u l=0.13u
xb hi bypass lo vss sg13_lv_nmos w=4u l=0.13u
.ends

.subckt ladder_bit1 lo hi series bypass vss
xr hi m vss ladder_unit
xs m series lo vss sg13_lv_nmos w=4u l=0.13u
xb hi bypass lo vss sg13_lv_nmos w=4u l=0.13u
.ends

.subckt ladder_bit2 lo hi series bypass vss
xr hi m vss ladder_chain2
xs m series lo vss sg13_lv_nmos w=4u l=0.13u
xb hi bypass lo vss sg13_lv_nmos w=4u l=0.13u
.ends

.subckt ladder_bit4 lo hi series bypass vss
xr hi m vss ladder_chain4
xs m series lo vss sg13_lv_nmos w=4u l=0.13u
xb hi bypass lo vss sg13_lv_nmos w=4u l=0.13u
.ends

.subckt ladder_bit8 lo hi series bypass vss
xr hi m vss ladder_chain8
xs m series lo vss sg13_lv_nmos w=4u l=0.13u
xb hi bypass lo vss sg13_lv_nmos w=4u l=0.13u
.ends

.subckt ladder_bit16 lo hi series bypass vss
xr hi m vss ladder_chain16
xs m series lo vss sg13_lv_nmos w=4u l=0.13u
xb hi bypass lo vss sg13_lv_nmos w=4u l=0.13u
.ends

.subckt ladder_bit32 lo hi series bypass vss
xr hi m vss ladder_chain32
xs m series lo vss sg13_lv_nmos w=4u l=0.13u
xb hi bypass lo vss sg13_lv_nmos w=4u l=0.13u
.ends
