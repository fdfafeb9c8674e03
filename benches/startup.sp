generator start-up after the supply ramp and after enable
.include $ROOT/spice/gen.spice
.param tdown=40u tup=45u

* supply ramp through its source resistance
vsup supply 0 pwl(0 0 0.5u 0 1.5u {vdd})
rsup supply vdd 1

* ladder at mid code
vcode code 0 0
rcode code coded 1k
vhigh high 0 pwl(0 0 0.5u 0 1.5u {vdd})
rhigh high highd 1k
xcode0 fine0 coded vdd 0 sg13g2_buf_1
xcode1 fine1 coded vdd 0 sg13g2_buf_1
xcode2 fine2 coded vdd 0 sg13g2_buf_1
xcode3 fine3 coded vdd 0 sg13g2_buf_1
xcode4 fine4 coded vdd 0 sg13g2_buf_1
xcode5 fine5 highd vdd 0 sg13g2_buf_1
xlad vdd 0 vh vl vlb fine0 fine1 fine2 fine3 fine4 fine5 ladder

* enable high with the supply, low at tdown, high again at tup
ven enr 0 pwl(0 0 0.5u 0 1.5u {vdd} {tdown} {vdd} {tdown+10n} 0 {tup} 0 {tup+10n} {vdd})
ren enr end 1k
xen en end vdd 0 sg13g2_buf_1

* three generators on their pass units and resistors, a and b through the core with cal and run
* low, o through the idle oscillator; the ramp mirrors' own currents are measured
vcal cal_s 0 0
rcal cal_s cal_d 1k
xbuf_cal cal cal_d vdd 0 sg13g2_buf_1
xinv_cal cal_n cal vdd 0 sg13g2_inv_1
xbuf_run run cal_d vdd 0 sg13g2_buf_1
xgena vdd 0 en vh vl a_sense_hi a_force_lo a_sense_lo gate_a gen
xgenb vdd 0 en vh vlb b_sense_hi b_force_lo b_sense_lo gate_b gen
xresa res_a_force_hi res_a_sense_hi res_a_force_lo res_a_sense_lo 0 res_a
xresb res_b_force_hi res_b_sense_hi res_b_force_lo res_b_sense_lo 0 res_b
xcore vdd 0 cal cal_n run gate_a gate_b a_sense_hi a_force_lo a_sense_lo b_sense_hi b_force_lo b_sense_lo
+ res_a_force_hi res_a_sense_hi res_a_force_lo res_a_sense_lo res_b_force_hi res_b_sense_hi res_b_force_lo res_b_sense_lo
+ pulse sign done core

xgeno vdd 0 en vh vl o_top o_bottom o_bottom gate_o gen
xreso o_top o_bottom 0 trim0 trim1 trim2 trim3 res_o
xtrim0 trim0 coded vdd 0 sg13g2_buf_1
xtrim1 trim1 coded vdd 0 sg13g2_buf_1
xtrim2 trim2 coded vdd 0 sg13g2_buf_1
xtrim3 trim3 highd vdd 0 sg13g2_buf_1
vpulse pulse 0 0
rpulse pulse pulsed 1k
xpulse osc_en pulsed vdd 0 sg13g2_buf_1
xosc vdd 0 gate_o o_top osc_en osc_clk osc

.control
save @n.xcore.xmirror_a.nsg13_lv_pmos[ids] @n.xcore.xmirror_b.nsg13_lv_pmos[ids]
+ @n.xosc.xmirror_a.nsg13_lv_pmos[ids]
tran 20n 85u
let mirror_a = abs(@n.xcore.xmirror_a.nsg13_lv_pmos[ids])
let mirror_b = abs(@n.xcore.xmirror_b.nsg13_lv_pmos[ids])
let mirror_o = abs(@n.xosc.xmirror_a.nsg13_lv_pmos[ids])
let t_power = 1.5u
let t_enable = 45u
let settle_max = 0
let fine_max = 0
foreach unit mirror_a mirror_b mirror_o
  let current = $unit
  meas tran final_on find current at=39.9u
  meas tran final_re find current at=84.9u
  let error_on = abs(current / final_on - 1)
  let error_re = abs(current / final_re - 1)

* last crossing of each band, 1% for the row and 0.02% for the ramp current
  let last_on = 999u
  let last_re = 999u
  let fine_on = 999u
  let fine_re = 999u
  meas tran last_on when error_on=0.01 cross=last from=1.5u to=39.9u
  meas tran last_re when error_re=0.01 cross=last from=45u to=84.9u
  meas tran fine_on when error_on=2e-4 cross=last from=1.5u to=39.9u
  meas tran fine_re when error_re=2e-4 cross=last from=45u to=84.9u
  let settle_on = (last_on - t_power) * 1e6
  let settle_re = (last_re - t_enable) * 1e6
  let fine_on = (fine_on - t_power) * 1e6
  let fine_re = (fine_re - t_enable) * 1e6
  if final_on < 0.1u
    let settle_on = 999
    let fine_on = 999
  end
  if final_re < 0.1u
    let settle_re = 999
    let fine_re = 999
  end
  echo "$unit settles in $&settle_on us after power-up and $&settle_re us after enable, to 0.02% in $&fine_on and $&fine_re us"
  if settle_on > settle_max
    let settle_max = settle_on
  end
  if settle_re > settle_max
    let settle_max = settle_re
  end
  if fine_on > fine_max
    let fine_max = fine_on
  end
  if fine_re > fine_max
    let fine_max = fine_re
  end
end
echo "settle_us = $&settle_max"
echo "settle_fine_us = $&fine_max"
.endc
.end
