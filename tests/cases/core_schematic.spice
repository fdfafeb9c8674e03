* core as drawn in the schematic, cut to a few lines
.subckt core vdd vss cal cal_n run gate_a gate_b pulse sign done
xramp_a1 ramp_a vss cap_cmim w=32.6u l=32.6u
xreset_a ramp_a run_n vss vss sg13_lv_nmos w=1u l=0.5u
cw_ramp_a ramp_a vss 29.2f
.ends core
