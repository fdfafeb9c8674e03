controller cosimulation smoke test at trim 40
.include $ROOT/benches/ctrl_cosim.inc

vsup vdd 0 {vdd}

* controls
vrst rst_src 0 pwl(0 0 250n 0 251n {vdd})
rrst rst_src rst_in 1k
xrst rst_n rst_in vdd 0 sg13g2_buf_1
vstart start_src 0 pwl(0 0 420n 0 421n {vdd} 720n {vdd} 721n 0)
rstart start_src start_in 1k
xstart start start_in vdd 0 sg13g2_buf_1

* cal_skip and trim_in 40
xhigh tie_high vdd 0 sg13g2_tiehi
xlow tie_low vdd 0 sg13g2_tielo

xctrl vdd 0 rst_n start tie_high tie_low tie_low tie_low tie_high tie_low tie_high
+ pulse sign done osc_clk en_gen cal run fine0 fine1 fine2 fine3 fine4 fine5
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ready ctrl_cosim

* ramp release
xrun run_b run vdd 0 sg13g2_buf_1
xrunn run_n run_b vdd 0 sg13g2_inv_1

* ramps
* channel b charges about 45% faster, so it crosses first and the count is positive
xra vdd ramp_a 0 rppd w=1u l=754u
xca ramp_a 0 cap_cmim w=70u l=70u
xsa ramp_a run_n 0 0 sg13_lv_nmos w=2u l=0.13u
xrb vdd ramp_b 0 rppd w=1u l=415u
xcb ramp_b 0 cap_cmim w=70u l=70u
xsb ramp_b run_n 0 0 sg13_lv_nmos w=2u l=0.13u

* threshold flags
xta flag_a_n ramp_a vdd 0 sg13g2_inv_1
xfa flag_a flag_a_n vdd 0 sg13g2_inv_1
xtb flag_b_n ramp_b vdd 0 sg13g2_inv_1
xfb flag_b flag_b_n vdd 0 sg13g2_inv_1
xpulse pulse flag_a flag_b vdd 0 sg13g2_xor2_1
xdone done flag_a flag_b vdd 0 sg13g2_and2_1

* edge order, sign high when b crosses while a is still low
xsign sign sign_n flag_b flag_a_n run_b vdd 0 sg13g2_dfrbp_1

* gated ring
xgate ring0 pulse ring4 vdd 0 sg13g2_nand2_1
xring1 ring1 ring0 vdd 0 sg13g2_inv_1
xring2 ring2 ring1 vdd 0 sg13g2_inv_1
xring3 ring3 ring2 vdd 0 sg13g2_inv_1
xring4 ring4 ring3 vdd 0 sg13g2_inv_1
xosc osc_clk ring1 vdd 0 sg13g2_buf_1
xload0 ring0 0 cap_cmim w=14u l=14u
xload1 ring1 0 cap_cmim w=14u l=14u
xload2 ring2 0 cap_cmim w=14u l=14u
xload3 ring3 0 cap_cmim w=14u l=14u
xload4 ring4 0 cap_cmim w=14u l=14u

.control
save v(vdd) v(osc_clk) v(pulse) v(sign) v(ready)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
tran 100n 38.6u

* output code
meas tran supply find v(vdd) at=38.5u
let half = 0.5 * supply
meas tran level0 find v(code0) at=38.5u
meas tran level1 find v(code1) at=38.5u
meas tran level2 find v(code2) at=38.5u
meas tran level3 find v(code3) at=38.5u
meas tran level4 find v(code4) at=38.5u
meas tran level5 find v(code5) at=38.5u
meas tran level6 find v(code6) at=38.5u
meas tran level7 find v(code7) at=38.5u
meas tran level8 find v(code8) at=38.5u
meas tran level9 find v(code9) at=38.5u
meas tran level10 find v(code10) at=38.5u
meas tran level11 find v(code11) at=38.5u
meas tran ready_level find v(ready) at=38.5u
let unsigned = 0
let weight = 1
foreach level $&level0 $&level1 $&level2 $&level3 $&level4 $&level5 $&level6 $&level7 $&level8 $&level9 $&level10 $&level11
  if $level gt half
    let unsigned = unsigned + weight
  end
  let weight = 2 * weight
end
let code = unsigned
if unsigned ge 2048
  let code = unsigned - 4096
end

* fine code
meas tran fine_level0 find v(fine0) at=38.5u
meas tran fine_level1 find v(fine1) at=38.5u
meas tran fine_level2 find v(fine2) at=38.5u
meas tran fine_level3 find v(fine3) at=38.5u
meas tran fine_level4 find v(fine4) at=38.5u
meas tran fine_level5 find v(fine5) at=38.5u
let fine = 0
let weight = 1
foreach level $&fine_level0 $&fine_level1 $&fine_level2 $&fine_level3 $&fine_level4 $&fine_level5
  if $level gt half
    let fine = fine + weight
  end
  let weight = 2 * weight
end

* reference count
* the ring runs only in the one conversion, so every rising edge of osc_clk is counted
let high = v(osc_clk) gt half
let last = length(high) - 1
let before = last - 1
let later = high[1,$&last]
let earlier = high[0,$&before]
let rising = later gt earlier
let rises = mean(rising) * length(rising)
meas tran pulse_start when v(pulse)=half rise=1
meas tran pulse_end when v(pulse)=half fall=1
meas tran sign_level find v(sign) at=pulse_end
let pulse_ns = (pulse_end - pulse_start) * 1e9
let expected = rises
if sign_level lt half
  let expected = -rises
end
echo "code = $&code"
echo "fine = $&fine"
echo "expected_code = $&expected"
echo "pulse_ns = $&pulse_ns"
echo "ready = $&ready_level"
.endc
.end
