* core, extracted by Magic (excerpt)
.subckt core vdd vss cal cal_n run gate_a gate_b a_force_hi a_sense_hi a_force_lo a_sense_lo b_force_hi b_sense_hi b_force_lo b_sense_lo res_a_hi res_a_lo res_b_hi res_b_lo pulse sign done
X7 sharp_a1 cross_a vdd vdd sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X21 cross_b ramp_b vdd vdd sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=1u pre_layout=0
X36 ramp_b gate_b vdd vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=20u pre_layout=0
X102 vdd gate_a vdd vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=20u pre_layout=0
X114 ramp_a gate_a vdd vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=20u pre_layout=0
X16 ramp_a vss cap_cmim l=32.6u w=32.6u
.ends
