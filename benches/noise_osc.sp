nictherm noise: oscillator flips on generator O and the kit resistors' thermal noise

vsup vdd 0 {vdd}
.param tstart=20n
.csparam window_start={tstart}
.csparam window_end=140n
.csparam sweep_low=0.4
.csparam sweep_high=0.52
.csparam settle=0

* static inputs on the rails: en high, fine code 32, trim code 8
xbuf_en en vdd vdd 0 sg13g2_buf_1
xfine0 fine0 0 vdd 0 sg13g2_buf_1
xfine1 fine1 0 vdd 0 sg13g2_buf_1
xfine2 fine2 0 vdd 0 sg13g2_buf_1
xfine3 fine3 0 vdd 0 sg13g2_buf_1
xfine4 fine4 0 vdd 0 sg13g2_buf_1
xfine5 fine5 vdd vdd 0 sg13g2_buf_1
xtrim0 trim0 0 vdd 0 sg13g2_buf_1
xtrim1 trim1 0 vdd 0 sg13g2_buf_1
xtrim2 trim2 0 vdd 0 sg13g2_buf_1
xtrim3 trim3 vdd vdd 0 sg13g2_buf_1

* oscillator enable, high for the operating points and rising at tstart in the transients
vosc_en osc_en_s 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+0.2n} {vdd})
rosc_en osc_en_s osc_en_d 1k
xbuf_osc_en osc_en osc_en_d vdd 0 sg13g2_buf_1

* generator o on res_o, and the oscillator
xladder vdd 0 vh vl vlb fine0 fine1 fine2 fine3 fine4 fine5 ladder
xgen_o vdd 0 en vh vl o_hi o_lo o_lo gate_o gen
xres_o o_hi o_lo 0 trim0 trim1 trim2 trim3 res_o
xosc vdd 0 gate_o o_hi osc_en osc_clk osc
xload count count_n osc_clk count_n vdd vdd 0 sg13g2_dfrbp_1

* top-level wire loads
cw_vh vh 0 57.7f
cw_vl vl 0 49.9f
cw_o_hi o_hi 0 49.9f
cw_o_lo o_lo 0 49.9f
cw_gate_o gate_o 0 40.8f

* ramp a held by a probe through a meter, whose current is the voltage of a 1 ohm
* transresistance, and ramp b at vss; the ties are noiseless and open for the transients
vprobe probe 0 dc 0.3 ac 1
vmeter probe probe_a 0
rtie_a probe_a xosc.ramp_a 1m noisy=0
vhold_b hold_b 0 0
rtie_b hold_b xosc.ramp_b 1m noisy=0
hsense sense 0 vmeter 1

* kit resistors on their own source
vcheck check 0 dc 0.01 ac 1
vcheck_sil check check_sil 0
vcheck_high check check_high 0
vcheck_ppd check check_ppd 0
xcheck_sil check_sil 0 0 rsil w=1u l=1000u
xcheck_high check_high 0 0 rhigh w=1u l=20u
xcheck_ppd check_ppd 0 0 rppd w=1u l=20u
hsense_check sense_check 0 vcheck 1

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

* settling run at 27 c: the latch set by ramp b above the threshold and kept as ramp b comes
* down to vss, and its node voltages for the main run's nodesets, because every analysis here
* starts its own operating point, where the latch can settle either way
if settle > 0
  option temp=27
  let top = 0.7*supply
  dc vhold_b $&top 0 -0.05
  wrnodev nodes.ic
  quit
end

* levels pass between plots as variables, unset first because a failed meas keeps its old value
foreach temp_now -40 27 105
  option temp=$temp_now
  unset level

  * comparator threshold, where the sense stage rises through vdd/2
  dc vprobe $&probe_low $&probe_high 0.002
  meas dc vth_o when v(xosc.sense_a)=$&half rise=1
  set level = $&vth_o
  destroy $curplot
  echo "temp $temp_now vth_o = $level"

  * ramp a at half the threshold: current, latch and kit resistors, then the noise of
  * the ramp current and of the kit resistors at 1 MHz, above their flicker noise
  let hold = $level/2
  alter vprobe dc = $&hold
  op
  let i_o = -vmeter#branch
  let latch = v(xosc.hold_a)
  let r_sil = 0.01/vcheck_sil#branch
  let r_high = 0.01/vcheck_high#branch
  let r_ppd = 0.01/vcheck_ppd#branch
  echo "temp $temp_now i_o = $&i_o"
  echo "temp $temp_now latch_o = $&latch"
  echo "temp $temp_now r_sil = $&r_sil"
  echo "temp $temp_now r_high = $&r_high"
  echo "temp $temp_now r_ppd = $&r_ppd"
  destroy $curplot
  noise v(sense) vprobe dec 10 1 10g 1
  set integrated = $curplot
  setplot previous
  wrdata current_o_$temp_now onoise_spectrum
  destroy $integrated
  destroy $curplot
  noise v(sense_check) vcheck dec 1 1meg 10meg 1
  set integrated = $curplot
  setplot previous
  wrdata check_$temp_now onoise_n.xcheck_sil.nr1 onoise_n.xcheck_high.nr1 onoise_n.xcheck_ppd.nr1
  destroy $integrated
  destroy $curplot

  * comparator at its threshold
  alter vprobe dc = $level
  op
  let out_o = v(xosc.sense_a)
  echo "temp $temp_now out_o = $&out_o"
  destroy $curplot
  noise v(xosc.sense_a) vprobe dec 10 1 10g 1
  set integrated = $curplot
  setplot previous
  wrdata inverter_o_$temp_now onoise_spectrum inoise_spectrum
  destroy $integrated
  destroy $curplot

  * free flips from enable: the half period from the osc_clk rise that ends flip 3 to the one
  * that ends flip 5, and ramp a's slope between 0.6 and 0.9 of the threshold on its first ramp
  * from vss; the save list goes after the transient, since a noise analysis saves nothing
  * outside it
  alter rtie_a = 1e15
  alter rtie_b = 1e15
  save osc_clk xosc.ramp_a
  tran 1n $&window_end
  let last = length(time) - 1
  let t_end = time[last]
  let low_level = 0.6*$level
  let high_level = 0.9*$level
  meas tran flip3 when v(osc_clk)=$&half rise=2 from=$&window_start to=$&window_end
  meas tran flip5 when v(osc_clk)=$&half rise=3 from=$&window_start to=$&window_end
  meas tran ramp_low when v(xosc.ramp_a)=$&low_level rise=2 from=$&window_start to=$&window_end
  meas tran ramp_high when v(xosc.ramp_a)=$&high_level rise=2 from=$&window_start to=$&window_end
  let half_period = (flip5 - flip3)/2
  let slope_o = (high_level - low_level)/(ramp_high - ramp_low)
  let complete = t_end ge window_end - 1p
  echo "temp $temp_now complete = $&complete"
  echo "temp $temp_now half_period = $&half_period"
  echo "temp $temp_now slope_o = $&slope_o"
  destroy $curplot
  delete all
  alter rtie_a = 1m
  alter rtie_b = 1m
end
rusage all
.endc
.end
