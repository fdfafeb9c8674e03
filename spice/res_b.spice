.subckt res_b force_hi sense_hi force_lo sense_lo vss

* 17600 um2 of rhigh for 0.038% at 1 sigma, because the pair calibration never sees this
* resistor, and l for 60.0 kohm at 27 c
* one device, so the kit draws one mismatch and puts the whole 1.6 pF of substrate
* capacitance on the two ends, which is the worst case for generator b's loop
xr head_hi head_lo vss rhigh w=20u l=878.8u

* kelvin heads, as in res_a
rlead_force_hi force_hi head_hi 10
rlead_sense_hi sense_hi head_hi 10
rlead_force_lo force_lo head_lo 10
rlead_sense_lo sense_lo head_lo 10

* wire loads
cw_force_hi force_hi vss 9.4f
cw_sense_hi sense_hi vss 9.4f
cw_force_lo force_lo vss 9.4f
cw_sense_lo sense_lo vss 9.4f
cw_head_hi head_hi vss 9.4f
cw_head_lo head_lo vss 9.4f
.ends
