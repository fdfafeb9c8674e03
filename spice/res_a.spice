.subckt res_a hi lo vss
xr hi lo vss rsil w=1u l=8741u

* wire loads
cw_hi hi vss 9.3f
cw_lo lo vss 9.3f
.ends
