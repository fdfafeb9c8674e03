nictherm noise: current noise of the core's ramps and its threshold inverters at mid code

vsup vdd 0 {vdd}
.csparam sweep_low=0.4
.csparam sweep_high=0.52
.csparam settle=0

* static inputs on the rails: cal low, run and en high, fine code 32
xbuf_cal cal 0 vdd 0 sg13g2_buf_1
xinv_cal cal_n cal vdd 0 sg13g2_inv_1
xbuf_run run vdd vdd 0 sg13g2_buf_1
xbuf_en en vdd vdd 0 sg13g2_buf_1
xfine0 fine0 0 vdd 0 sg13g2_buf_1
xfine1 fine1 0 vdd 0 sg13g2_buf_1
xfine2 fine2 0 vdd 0 sg13g2_buf_1
xfine3 fine3 0 vdd 0 sg13g2_buf_1
xfine4 fine4 0 vdd 0 sg13g2_buf_1
xfine5 fine5 vdd vdd 0 sg13g2_buf_1

* references and channels, as the top level wires them
xladder vdd 0 vh vl vlb fine0 fine1 fine2 fine3 fine4 fine5 ladder
xgen_a vdd 0 en vh vl a_sense_hi a_force_lo a_sense_lo gate_a gen
xgen_b vdd 0 en vh vlb b_sense_hi b_force_lo b_sense_lo gate_b gen
xres_a res_a_force_hi res_a_sense_hi res_a_force_lo res_a_sense_lo 0 res_a
xres_b res_b_force_hi res_b_sense_hi res_b_force_lo res_b_sense_lo 0 res_b
xcore vdd 0 cal cal_n run gate_a gate_b a_sense_hi a_force_lo a_sense_lo b_sense_hi b_force_lo b_sense_lo
+ res_a_force_hi res_a_sense_hi res_a_force_lo res_a_sense_lo res_b_force_hi res_b_sense_hi res_b_force_lo res_b_sense_lo
+ pulse sign done core

* top-level wire loads
cw_vh vh 0 57.7f
cw_vl vl 0 49.9f
cw_vlb vlb 0 40.8f
cw_a_sense_hi a_sense_hi 0 40.8f
cw_a_force_lo a_force_lo 0 40.8f
cw_a_sense_lo a_sense_lo 0 40.8f
cw_gate_a gate_a 0 40.8f
cw_b_sense_hi b_sense_hi 0 40.8f
cw_b_force_lo b_force_lo 0 40.8f
cw_b_sense_lo b_sense_lo 0 40.8f
cw_gate_b gate_b 0 40.8f
cw_res_a_force_hi res_a_force_hi 0 40.8f
cw_res_a_sense_hi res_a_sense_hi 0 40.8f
cw_res_a_force_lo res_a_force_lo 0 40.8f
cw_res_a_sense_lo res_a_sense_lo 0 40.8f
cw_res_b_force_hi res_b_force_hi 0 40.8f
cw_res_b_sense_hi res_b_sense_hi 0 40.8f
cw_res_b_force_lo res_b_force_lo 0 40.8f
cw_res_b_sense_lo res_b_sense_lo 0 40.8f

* ramps held by one probe through a meter each; each meter's current is the voltage of a
* 1 ohm transresistance, the noise output
* the ties are noiseless, so only the circuit's own devices reach the outputs
vprobe probe 0 dc 0.3 ac 1
vprobe_a probe probe_a 0
vprobe_b probe probe_b 0
rtie_a probe_a xcore.ramp_a 1m noisy=0
rtie_b probe_b xcore.ramp_b 1m noisy=0
hsense_a sense_a 0 vprobe_a 1
hsense_b sense_b 0 vprobe_b 1

.control
* the sparse solver, since KLU refuses .noise
option sparse
set wr_singlescale
set wr_vecnames
let supply = @vsup[dc]
let half = supply/2
let probe_low = sweep_low*supply
let probe_high = sweep_high*supply
echo "raw_vdd = $&supply"

* settling run: an operating point at 27 c, the middle of the range, whose node voltages the
* main run takes as nodesets, because every analysis here starts its own operating point and
* gmin stepping took most of the run's time
if settle > 0
  option temp=27
  op
  wrnodev nodes.ic
  quit
end

* capacitance of each ramp as drawn
op
let cap_a = @c.xcore.xramp_a1.c1[c] + @c.xcore.xramp_a2.c1[c] + @c.xcore.xramp_a3.c1[c] + @c.xcore.xramp_a4.c1[c]
let cap_b = @c.xcore.xramp_b1.c1[c] + @c.xcore.xramp_b2.c1[c] + @c.xcore.xramp_b3.c1[c] + @c.xcore.xramp_b4.c1[c]
echo "raw_cap_a = $&cap_a"
echo "raw_cap_b = $&cap_b"
destroy $curplot

* levels pass between plots as variables, unset first because a failed meas keeps its old value
foreach temp_now -40 27 105
  option temp=$temp_now
  unset level_a level_b

  * thresholds, where cross falls through vdd/2
  dc vprobe $&probe_low $&probe_high 0.002
  meas dc vth_a when v(xcore.cross_a)=$&half fall=1
  meas dc vth_b when v(xcore.cross_b)=$&half fall=1
  set level_a = $&vth_a
  set level_b = $&vth_b
  destroy $curplot
  echo "temp $temp_now vth_a = $level_a"
  echo "temp $temp_now vth_b = $level_b"

  * ramps at half their thresholds: the ramp currents, then the current noise of each
  let hold = ($level_a + $level_b)/4
  alter vprobe dc = $&hold
  op
  let i_a = -vprobe_a#branch
  let i_b = -vprobe_b#branch
  echo "temp $temp_now i_a = $&i_a"
  echo "temp $temp_now i_b = $&i_b"
  destroy $curplot
  noise v(sense_a) vprobe dec 10 1 10g 1
  set integrated = $curplot
  setplot previous
  wrdata current_a_$temp_now onoise_spectrum onoise_n.xcore.xmirror_a.nsg13_lv_pmos onoise_n.xres_a.xr.nr1
  destroy $integrated
  destroy $curplot
  noise v(sense_b) vprobe dec 10 1 10g 1
  set integrated = $curplot
  setplot previous
  wrdata current_b_$temp_now onoise_spectrum onoise_n.xcore.xmirror_b.nsg13_lv_pmos onoise_n.xres_b.xr.nr1
  destroy $integrated
  destroy $curplot

  * each inverter at its threshold: output noise and its input-referred density
  alter vprobe dc = $level_a
  op
  let out_a = v(xcore.cross_a)
  echo "temp $temp_now out_a = $&out_a"
  destroy $curplot
  noise v(xcore.cross_a) vprobe dec 10 1 10g 1
  set integrated = $curplot
  setplot previous
  wrdata inverter_a_$temp_now onoise_spectrum inoise_spectrum
  destroy $integrated
  destroy $curplot
  alter vprobe dc = $level_b
  op
  let out_b = v(xcore.cross_b)
  echo "temp $temp_now out_b = $&out_b"
  destroy $curplot
  noise v(xcore.cross_b) vprobe dec 10 1 10g 1
  set integrated = $curplot
  setplot previous
  wrdata inverter_b_$temp_now onoise_spectrum inoise_spectrum
  destroy $integrated
  destroy $curplot
end
rusage all
.endc
.end
