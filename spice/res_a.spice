.subckt res_a force_hi sense_hi force_lo sense_lo vss
xr head_hi head_lo vss rsil w=1u l=8741u

* kelvin heads
* force and sense meet only at the resistor's heads, so the force lead's drop stays out of the
* generator's sense loop
* each lead is an estimated route of about 100 squares of metal2 to the core, like the wire loads
rlead_force_hi force_hi head_hi 10
rlead_sense_hi sense_hi head_hi 10
rlead_force_lo force_lo head_lo 10
rlead_sense_lo sense_lo head_lo 10

* wire loads
cw_force_hi force_hi vss 6.6f
cw_sense_hi sense_hi vss 6.6f
cw_force_lo force_lo vss 6.6f
cw_sense_lo sense_lo vss 6.6f
cw_head_hi head_hi vss 6.6f
cw_head_lo head_lo vss 6.6f
.ends
