.subckt res_b hi lo vss

* 17600 um2 of rhigh for 0.038% at 1 sigma, because the pair calibration never sees this
* resistor, and l for 60.0 kohm at 27 c
* one device, so the kit draws one mismatch and puts the whole 1.6 pF of substrate
* capacitance on the two ends, which is the worst case for generator b's loop
xr hi lo vss rhigh w=20u l=878.8u

* wire loads
cw_hi hi vss 13.3f
cw_lo lo vss 13.3f
.ends
