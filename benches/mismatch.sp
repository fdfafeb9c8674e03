nictherm mismatch: generators, ramp mirrors and threshold inverters of one sample

vsup vdd 0 {vdd}

* probe sweep in shares of vdd, and the end of the free ramp transients (none at 0)
.csparam sweep_low=0.43333
.csparam sweep_high=0.5
.csparam ramp_stop=0

* control drivers
vcal cal_s 0 0
rcal cal_s cal_d 1k
xbuf_cal cal cal_d vdd 0 sg13g2_buf_1
xinv_cal cal_n cal vdd 0 sg13g2_inv_1
* run is high for the sweeps and rises at 0.5 us in the ramp transients
vrun run_s 0 dc {vdd} pulse(0 {vdd} 0.5u 1n 1n 1 2)
rrun run_s run_d 1k
xbuf_run run run_d vdd 0 sg13g2_buf_1
ven en_s 0 {vdd}
ren en_s en_d 1k
xbuf_en en en_d vdd 0 sg13g2_buf_1

* ladder taps
* the taps are fractions of vdd with vlb on vl, and mismatch_ladder.sp takes the ladder's own mismatch
vtap_h tap_h 0 {0.75*vdd}
vtap_l tap_l 0 {0.25*vdd}
rtap_h tap_h vh 1k
rtap_l tap_l vl 1k
rtap_lb tap_l vlb 1k

* generators, with a probe in each force line and in each mirror gate line
xgen_a vdd 0 en vh vl a_pass a_sense_hi a_force_lo a_sense_lo a_gate gen
xgen_b vdd 0 en vh vlb b_pass b_sense_hi b_force_lo b_sense_lo b_gate gen
vmeter_a a_pass a_force_hi 0
vmeter_b b_pass b_force_hi 0
vgate_a a_gate gate_a 0
vgate_b b_gate gate_b 0
xres_a res_a_hi res_a_lo 0 res_a
xres_b res_b_hi res_b_lo 0 res_b

xcore vdd 0 cal cal_n run gate_a gate_b a_force_hi a_sense_hi a_force_lo a_sense_lo
+ b_force_hi b_sense_hi b_force_lo b_sense_lo res_a_hi res_a_lo res_b_hi res_b_lo pulse sign done core

* ramps held by a probe, which takes the mirror currents while the sweep crosses the thresholds
* the ties open for the free ramp transients
vprobe probe 0 0.55
vprobe_a probe probe_a 0
vprobe_b probe probe_b 0
rtie_a probe_a xcore.ramp_a 1m
rtie_b probe_b xcore.ramp_b 1m

.control
save run vh vl vlb res_a_hi res_a_lo res_b_hi res_b_lo vmeter_a#branch vmeter_b#branch
+ vprobe_a#branch vprobe_b#branch xcore.ramp_a xcore.ramp_b xcore.cross_a xcore.cross_b
+ xcore.pair_a_hi xcore.pair_a_lo xcore.pair_b_hi xcore.pair_b_lo
let supply = @vsup[dc]
echo "raw_vdd = $&supply"

* channels on their resistors, reset released, ramps swept across the thresholds at each
* temperature, one file a temperature
let probe_low = sweep_low*supply
let probe_high = sweep_high*supply
set wr_singlescale
set wr_vecnames
foreach temp_now -40 27 60 105
  option temp=$temp_now
  dc vprobe $&probe_low $&probe_high 0.002
  wrdata sweep_$temp_now vmeter_a#branch vmeter_b#branch res_a_hi res_a_lo res_b_hi res_b_lo
  + vh vl vlb xcore.ramp_a xcore.ramp_b xcore.cross_a xcore.cross_b vprobe_a#branch vprobe_b#branch
end

* leakage of the ramp nodes with the mirror gates lifted above vdd, in four steps over the
* sweep, since it is smooth in the ramp voltage and the lifted gates make each point slow to
* converge
alter vgate_a dc=-0.6
alter vgate_b dc=-0.6
let leak_step = (probe_high - probe_low)/4
foreach temp_now -40 27 60 105
  option temp=$temp_now
  dc vprobe $&probe_low $&probe_high $&leak_step
  wrdata leakage_$temp_now vprobe_a#branch vprobe_b#branch
end
alter vgate_a dc=0
alter vgate_b dc=0

* channels on the calibration pair at 27 C
option temp=27
alter vcal dc=$&supply
op
let i_a = vmeter_a#branch
let i_b = vmeter_b#branch
let v_a = v(xcore.pair_a_hi) - v(xcore.pair_a_lo)
let v_b = v(xcore.pair_b_hi) - v(xcore.pair_b_lo)
echo "raw_i_a_cal = $&i_a"
echo "raw_i_b_cal = $&i_b"
echo "raw_v_a_cal = $&v_a"
echo "raw_v_b_cal = $&v_b"

* capacitance of each ramp, as drawn in this sample
let cap_a = @c.xcore.xramp_a1.c1[c] + @c.xcore.xramp_a2.c1[c] + @c.xcore.xramp_a3.c1[c] + @c.xcore.xramp_a4.c1[c]
let cap_b = @c.xcore.xramp_b1.c1[c] + @c.xcore.xramp_b2.c1[c] + @c.xcore.xramp_b3.c1[c] + @c.xcore.xramp_b4.c1[c]
echo "raw_cap_a = $&cap_a"
echo "raw_cap_b = $&cap_b"

* free ramps from run rising to each threshold inverter's output crossing at 27 C, which set the
* model's ramp capacitance for every temperature
if ramp_stop > 0
  let half = supply/2
  set half_level = $&half
  reset
  option temp=27
  alter rtie_a = 1e15
  alter rtie_b = 1e15
  tran 50n $&ramp_stop
  meas tran run_edge when v(run)=$half_level rise=1
  meas tran cross_a when v(xcore.cross_a)=$half_level fall=1
  meas tran cross_b when v(xcore.cross_b)=$half_level fall=1
  let ramp_a = cross_a - run_edge
  let ramp_b = cross_b - run_edge
  echo "ramp a 27 = $&ramp_a"
  echo "ramp b 27 = $&ramp_b"
end
.endc
.end
