.subckt res_b hi lo vss
xr hi lo vss rhigh w=2u l=84.6u
.ends
