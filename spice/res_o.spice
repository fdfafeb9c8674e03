.subckt res_o hi lo vss trim0 trim1 trim2 trim3
* about 60 kohm, so generator O gives the oscillator's ramps their current at vh - vl
* rsil is 38.4% of it at code 8 (typical corner, about -210 ppm/K) against 36% in the first plan;
* the share first came from the model's transfer curves at three corners, and was moved with the
* oscillator's mim so that T_osc keeps its curve over temperature, see doc/design_notes.rst
xhigh hi m vss rhigh w=2u l=52.2u
xsil m t3 vss rsil w=1u l=3206u

* coefficient trim, a high bit bypasses its rsil segment
* codes 0 to 15 move the coefficient by about +60 to -56 ppm/K around code 8
xs3 t3 t2 vss rsil w=1u l=173.5u
xs2 t2 t1 vss rsil w=1u l=86.1u
xs1 t1 t0 vss rsil w=1u l=42.4u
xs0 t0 lo vss rsil w=1u l=20.5u
xb3 t3 trim3 t2 vss sg13_lv_nmos w=60u l=0.13u
xb2 t2 trim2 t1 vss sg13_lv_nmos w=60u l=0.13u
xb1 t1 trim1 t0 vss sg13_lv_nmos w=60u l=0.13u
xb0 t0 trim0 lo vss sg13_lv_nmos w=60u l=0.13u

* wire loads
cw_hi hi vss 6.4f
cw_lo lo vss 7.8f
cw_trim0 trim0 vss 6.4f
cw_trim1 trim1 vss 6.4f
cw_trim2 trim2 vss 6.4f
cw_trim3 trim3 vss 6.4f
cw_m m vss 6.4f
cw_t3 t3 vss 7.8f
cw_t2 t2 vss 9.1f
cw_t1 t1 vss 9.1f
cw_t0 t0 vss 9.1f
.ends
