.subckt res_a hi lo vss
xr hi lo vss rsil w=1u l=8741u
.ends
