nictherm mismatch: generators, ramp mirrors and threshold inverters of one sample

vsup vdd 0 {vdd}

* probe sweep in shares of vdd with its step in volts, the leakage sweep's steps over the same
* span, and the end of the free ramp transients (none at 0)
.csparam sweep_low=0.43333
.csparam sweep_high=0.5
.csparam sweep_step=0.002
.csparam leak_steps=1
.csparam ramp_stop=0
.csparam settle=0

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

* generators, with a meter in each low force line
xgen_a vdd 0 en vh vl a_sense_hi a_meter a_sense_lo gate_a gen
xgen_b vdd 0 en vh vlb b_sense_hi b_meter b_sense_lo gate_b gen
vmeter_a a_force_lo a_meter 0
vmeter_b b_force_lo b_meter 0

* bench-only scaling of the channel currents for the model's free ramps: a series and a parallel
* resistor on each sensing resistor, idle at 1 mohm and 1 Tohm
* the series resistor must sit inside the sense loop, so the bench joins force and sense at the
* low end of each sensing resistor; the two joined leads put 5 ohm, under 0.01%, into each loop
xres_a res_a_force_hi res_a_hi res_a_end res_a_end 0 res_a
xres_b res_b_force_hi res_b_hi res_b_end res_b_end 0 res_b
rseries_a res_a_end res_a_lo 1m
rseries_b res_b_end res_b_lo 1m
* bench ties of the sensing resistors, idle at 1e15 ohm, for the pair's operating points below
rfloat_a res_a_lo 0 1e15
rfloat_b res_b_lo 0 1e15
rparallel_a res_a_force_hi res_a_lo 1T
rparallel_b res_b_force_hi res_b_lo 1T

* the core's ramp mirrors on gate lines of their own, probed, so that the leakage sweeps lift
* the mirror gates alone (the script puts the core_probe copy of the core in)
xcore vdd 0 cal cal_n run gate_a gate_b a_sense_hi a_force_lo a_sense_lo b_sense_hi b_force_lo b_sense_lo
+ res_a_force_hi res_a_hi res_a_lo res_a_lo res_b_force_hi res_b_hi res_b_lo res_b_lo pulse sign done
+ mirror_gate_a mirror_gate_b core_probe
vgate_a gate_a mirror_gate_a 0
vgate_b gate_b mirror_gate_b 0

* ramps held by a probe, which takes the mirror currents while the sweep crosses the thresholds
* the ties open for the free ramp transients
vprobe probe 0 0.55
vprobe_a probe probe_a 0
vprobe_b probe probe_b 0
rtie_a probe_a xcore.ramp_a 1m
rtie_b probe_b xcore.ramp_b 1m

* the sensing resistors' nodes float while the channels are on the pair, and an operating point
* there found no solution at -40 C without a shunt; 1 pA at 1 V is under 0.5% of the ramp leakage
.option rshunt=1e12

.control
save run vh vl vlb res_a_hi res_a_lo res_b_hi res_b_lo vmeter_a#branch vmeter_b#branch
+ vprobe_a#branch vprobe_b#branch xcore.ramp_a xcore.ramp_b xcore.cross_a xcore.cross_b
+ xcore.pair_a_hi xcore.pair_a_lo xcore.pair_b_hi xcore.pair_b_lo
let supply = @vsup[dc]
echo "raw_vdd = $&supply"

* settling run: an operating point at 27 C whose node voltages the main run takes as nodesets,
* since every sweep, temperature and set-up below starts an operating point of its own, which
* from nothing took gmin stepping and most of the run's time
if settle > 0
  option temp=27
  op
  wrnodev nodes.ic
  quit
end

* every vector that a later analysis reads is made here, in the constant plot, since a let after
* an analysis lands in that analysis's plot and is gone from the next one
let probe_low = sweep_low*supply
let probe_high = sweep_high*supply
let leak_step = (probe_high - probe_low)/leak_steps
set wr_singlescale
set wr_vecnames

* channels on their resistors, reset released, ramps swept across the thresholds at each
* temperature, one file a temperature
foreach temp_now -40 0 27 70 105
  option temp=$temp_now
  dc vprobe $&probe_low $&probe_high $&sweep_step
  wrdata sweep_$temp_now vmeter_a#branch vmeter_b#branch res_a_hi res_a_lo res_b_hi res_b_lo
  + vh vl vlb xcore.ramp_a xcore.ramp_b xcore.cross_a xcore.cross_b vprobe_a#branch vprobe_b#branch
end

* leakage of the ramp nodes with the mirror gates lifted above vdd, in a few steps over the sweep,
* since it is smooth in the ramp voltage and the lifted gates make each point slow to converge
alter vgate_a dc=-0.6
alter vgate_b dc=-0.6
foreach temp_now -40 0 27 70 105
  option temp=$temp_now
  dc vprobe $&probe_low $&probe_high $&leak_step
  wrdata leakage_$temp_now vprobe_a#branch vprobe_b#branch
end
alter vgate_a dc=0
alter vgate_b dc=0

* channels on the calibration pair at 27 C, where the sequence calibrates, and at both ends of
* the range
* the sensing resistors float while the channels are on the pair, and on the redrawn core the
* operating points there found no solution from the nodesets (-40 C) or a wrong one (slow
* corner, the pair halves 0.26 mV apart), so a bench tie holds them to ground meanwhile
alter vcal dc=$&supply
alter rfloat_a = 1e6
alter rfloat_b = 1e6
foreach pair_temp -40 27 105
  option temp=$pair_temp
  op
  let i_a = vmeter_a#branch
  let i_b = vmeter_b#branch
  let v_a = v(xcore.pair_a_hi) - v(xcore.pair_a_lo)
  let v_b = v(xcore.pair_b_hi) - v(xcore.pair_b_lo)
  echo "cal $pair_temp i_a = $&i_a"
  echo "cal $pair_temp i_b = $&i_b"
  echo "cal $pair_temp v_a = $&v_a"
  echo "cal $pair_temp v_b = $&v_b"
end
alter rfloat_a = 1e15
alter rfloat_b = 1e15
alter vcal dc=0

* capacitance of each ramp, as drawn in this sample
let cap_a = @c.xcore.xramp_a1.c1[c] + @c.xcore.xramp_a2.c1[c] + @c.xcore.xramp_a3.c1[c] + @c.xcore.xramp_a4.c1[c]
let cap_b = @c.xcore.xramp_b1.c1[c] + @c.xcore.xramp_b2.c1[c] + @c.xcore.xramp_b3.c1[c] + @c.xcore.xramp_b4.c1[c]
echo "raw_cap_a = $&cap_a"
echo "raw_cap_b = $&cap_b"

* free ramps from run rising, at each temperature, and at 27 C with the channel currents scaled on
* the bench, A up and B down, then the reverse, each scale with its probe sweep; the 27 C ramps
* give the model its ramp equation and the others check it
if ramp_stop > 0
  option temp=27
  alter rparallel_a = 240k
  alter rparallel_b = 240k
  dc vprobe $&probe_low $&probe_high 0.01
  wrdata scaled_high vmeter_a#branch vmeter_b#branch res_a_hi res_a_lo res_b_hi res_b_lo
  + vh vl vlb xcore.ramp_a xcore.ramp_b xcore.cross_a xcore.cross_b vprobe_a#branch vprobe_b#branch
  alter rparallel_a = 1T
  alter rparallel_b = 1T
  alter rseries_a = 15k
  alter rseries_b = 15k
  dc vprobe $&probe_low $&probe_high 0.01
  wrdata scaled_low vmeter_a#branch vmeter_b#branch res_a_hi res_a_lo res_b_hi res_b_lo
  + vh vl vlb xcore.ramp_a xcore.ramp_b xcore.cross_a xcore.cross_b vprobe_a#branch vprobe_b#branch
  alter rseries_a = 1m
  alter rseries_b = 1m

  * the free ramps take at most 10 ns a step, because the one at 105 C at the slow corner stopped
  * on a timestep too small at 9.0 us, as ramp B crossed, without a limit
  alter rtie_a = 1e15
  alter rtie_b = 1e15
  foreach temp_now -40 0 27 70 105
    option temp=$temp_now
    tran 50n $&ramp_stop 0 10n
    wrdata free_$temp_now run xcore.ramp_a xcore.ramp_b xcore.cross_a xcore.cross_b
  end
  option temp=27
  alter rparallel_a = 240k
  alter rseries_b = 15k
  tran 50n $&ramp_stop 0 10n
  wrdata free_high run xcore.ramp_a xcore.ramp_b xcore.cross_a xcore.cross_b
  alter rparallel_a = 1T
  alter rseries_b = 1m
  alter rseries_a = 15k
  alter rparallel_b = 240k
  tran 50n $&ramp_stop 0 10n
  wrdata free_low run xcore.ramp_a xcore.ramp_b xcore.cross_a xcore.cross_b
end
.endc
.end
