* core as extracted, cut to a few lines
.subckt core vdd vss cal cal_n run gate_a gate_b pulse sign done
X0 ramp_a run_n vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u
X1 run_n run vdd vdd sg13_lv_pmos w=1.12u l=0.13u
Cw0 a_force_hi a_sense_hi 3.241e-17
Cw1 ramp_a vss 1.63e-13
.ends core
