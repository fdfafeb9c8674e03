nictherm system: start-up, calibration and one conversion

.include $ROOT/spice/gen.spice
.include $ROOT/spice/nictherm.spice
.include $ROOT/benches/ctrl_cosim.inc
.include $ROOT/benches/harness.inc

* run settings
.param skip=0
.param trim=32
.param otrim=8
.param tmax=320u
.csparam supply={vdd}
.csparam tstop={tmax}

* supply ramps up in 1 us from a cold start, reset is released at 2 us and start pulses at 2.3 us
* the run starts from zero rather than an operating point, which does not converge at the
* slow corner below 0 C and would leave the latches undefined
vdd vdd 0 pwl(0 0 1u {vdd})
vrst rst_s 0 pwl(0 0 2u 0 2.001u {vdd})
rrst rst_s rst_n 1k
vstart start_s 0 pwl(0 0 2.3u 0 2.301u {vdd} 2.6u {vdd} 2.601u 0)
rstart start_s start 1k
vskip skip_s 0 pwl(0 0 1u {vdd*skip})
rskip skip_s cal_skip 1k

* stored trim code and oscillator trim
vt0 t0_s 0 pwl(0 0 1u {vdd*(trim - 2*floor(trim/2))})
vt1 t1_s 0 pwl(0 0 1u {vdd*(floor(trim/2) - 2*floor(trim/4))})
vt2 t2_s 0 pwl(0 0 1u {vdd*(floor(trim/4) - 2*floor(trim/8))})
vt3 t3_s 0 pwl(0 0 1u {vdd*(floor(trim/8) - 2*floor(trim/16))})
vt4 t4_s 0 pwl(0 0 1u {vdd*(floor(trim/16) - 2*floor(trim/32))})
vt5 t5_s 0 pwl(0 0 1u {vdd*(floor(trim/32) - 2*floor(trim/64))})
rt0 t0_s trim0 1k
rt1 t1_s trim1 1k
rt2 t2_s trim2 1k
rt3 t3_s trim3 1k
rt4 t4_s trim4 1k
rt5 t5_s trim5 1k
vo0 o0_s 0 pwl(0 0 1u {vdd*(otrim - 2*floor(otrim/2))})
vo1 o1_s 0 pwl(0 0 1u {vdd*(floor(otrim/2) - 2*floor(otrim/4))})
vo2 o2_s 0 pwl(0 0 1u {vdd*(floor(otrim/4) - 2*floor(otrim/8))})
vo3 o3_s 0 pwl(0 0 1u {vdd*(floor(otrim/8) - 2*floor(otrim/16))})
ro0 o0_s otrim0 1k
ro1 o1_s otrim1 1k
ro2 o2_s otrim2 1k
ro3 o3_s otrim3 1k

xh vdd 0 rst_n start cal_skip trim0 trim1 trim2 trim3 trim4 trim5
+ otrim0 otrim1 otrim2 otrim3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ready
+ fine0 fine1 fine2 fine3 fine4 fine5 run harness

.control
save vdd#branch ready run xh.done xh.xctrl.fault xh.xdut.res_a_sense_hi xh.xdut.res_a_sense_lo xh.xdut.res_b_sense_hi xh.xdut.res_b_sense_lo
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 fine0 fine1 fine2 fine3 fine4 fine5
let half = supply / 2
stop when v(ready) > $&half
tran 100n $&tstop uic

* the sequence ends on ready; the run's last rise is the converting one
let last = length(time) - 1
let t_end = time[last]
echo "raw_vdd = $&supply"
echo "raw_t_end_us = $&t_end"
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_run when v(run)=$&half rise=last
meas tran i_avg avg vdd#branch from=0 to=t_ready
let va = v(xh.xdut.res_a_sense_hi) - v(xh.xdut.res_a_sense_lo)
let vb = v(xh.xdut.res_b_sense_hi) - v(xh.xdut.res_b_sense_lo)
meas tran va_start find va at=t_run
meas tran vb_start find vb at=t_run
echo "raw_t_ready = $&t_ready"
echo "raw_t_run = $&t_run"
echo "raw_i_avg = $&i_avg"
echo "raw_va_start = $&va_start"
echo "raw_vb_start = $&vb_start"

* done of the converting run
* a conversion that timed out has no done after its run rose, and a failed measure would void
* the run, so the done figures are measured only when done rose
meas tran done_peak max v(xh.done) from=$&t_run to=$&t_end
if done_peak gt half
  meas tran t_done when v(xh.done)=$&half rise=1 td=$&t_run
  * the ramps' end is taken 100 ns before done, because the crossings' own edges couple about
  * 0.2 mV into the drawn core's sense lines from about 25 ns before done, once the ramp nodes
  * have reached the threshold, for about 0.1 us
  let t_ramp_end = t_done - 100e-9
  meas tran va_end find va at=$&t_ramp_end
  meas tran vb_end find vb at=$&t_ramp_end
  echo "raw_t_done = $&t_done"
  echo "raw_va_end = $&va_end"
  echo "raw_vb_end = $&vb_end"
end

* result buses and fault
foreach node code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 fine0 fine1 fine2 fine3 fine4 fine5
  let level = v($node)[last]
  echo "raw_$node = $&level"
end
let level = v(xh.xctrl.fault)[last]
echo "raw_fault = $&level"
.endc
.end
