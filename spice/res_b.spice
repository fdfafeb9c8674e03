.subckt res_b hi lo vss
xr hi lo vss rhigh w=2u l=84.6u

* wire loads
cw_hi hi vss 1.3f
cw_lo lo vss 1.3f
.ends
