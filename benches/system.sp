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

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reset released at 0.3 us, start at 0.6 us
vrst rst_s 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_s rst_in 1k
vstart start_s 0 pwl(0 0 600n 0 601n {vdd} 900n {vdd} 901n 0)
rstart start_s start_in 1k
vskip skip_s 0 {vdd*skip}
rskip skip_s skip_in 1k

* stored trim code and oscillator trim
vt0 t0_s 0 {vdd*(trim - 2*floor(trim/2))}
vt1 t1_s 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vt2 t2_s 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vt3 t3_s 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vt4 t4_s 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vt5 t5_s 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}
rt0 t0_s t0_in 1k
rt1 t1_s t1_in 1k
rt2 t2_s t2_in 1k
rt3 t3_s t3_in 1k
rt4 t4_s t4_in 1k
rt5 t5_s t5_in 1k
vo0 o0_s 0 {vdd*(otrim - 2*floor(otrim/2))}
vo1 o1_s 0 {vdd*(floor(otrim/2) - 2*floor(otrim/4))}
vo2 o2_s 0 {vdd*(floor(otrim/4) - 2*floor(otrim/8))}
vo3 o3_s 0 {vdd*(floor(otrim/8) - 2*floor(otrim/16))}
ro0 o0_s otrim0 1k
ro1 o1_s otrim1 1k
ro2 o2_s otrim2 1k
ro3 o3_s otrim3 1k

xh vdd vbench 0 rst_in start_in skip_in t0_in t1_in t2_in t3_in t4_in t5_in
+ otrim0 otrim1 otrim2 otrim3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ready
+ fine0 fine1 fine2 fine3 fine4 fine5 run harness

.control
save vdd#branch ready run xh.done xh.xdut.res_a_hi xh.xdut.res_a_lo xh.xdut.res_b_hi xh.xdut.res_b_lo
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 fine0 fine1 fine2 fine3 fine4 fine5
let half = supply / 2
stop when v(ready) > $&half
tran 100n $&tstop

* the sequence ends on ready; the run's last rise is the converting one
let last = length(time) - 1
let t_end = time[last]
echo "raw_vdd = $&supply"
echo "raw_t_end_us = $&t_end"
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_run when v(run)=$&half rise=last
meas tran t_done when v(xh.done)=$&half rise=last
meas tran i_avg avg vdd#branch from=0 to=t_ready
let va = v(xh.xdut.res_a_hi) - v(xh.xdut.res_a_lo)
let vb = v(xh.xdut.res_b_hi) - v(xh.xdut.res_b_lo)
meas tran va_start find va at=t_run
meas tran va_end find va at=t_done
meas tran vb_start find vb at=t_run
meas tran vb_end find vb at=t_done
echo "raw_t_ready = $&t_ready"
echo "raw_t_run = $&t_run"
echo "raw_t_done = $&t_done"
echo "raw_i_avg = $&i_avg"
echo "raw_va_start = $&va_start"
echo "raw_va_end = $&va_end"
echo "raw_vb_start = $&vb_start"
echo "raw_vb_end = $&vb_end"
foreach node code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 fine0 fine1 fine2 fine3 fine4 fine5
  let level = v($node)[last]
  echo "raw_$node = $&level"
end
.endc
.end
