ladder fine trim over all codes
vsup vdd 0 {vdd}
xdut vdd 0 vh vl vlb fine0 fine1 fine2 fine3 fine4 fine5 ladder

* code drivers
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
rc0 c0 d0 1k
rc1 c1 d1 1k
rc2 c2 d2 1k
rc3 c3 d3 1k
rc4 c4 d4 1k
rc5 c5 d5 1k
xb0 fine0 d0 vdd 0 sg13g2_buf_1
xb1 fine1 d1 vdd 0 sg13g2_buf_1
xb2 fine2 d2 vdd 0 sg13g2_buf_1
xb3 fine3 d3 vdd 0 sg13g2_buf_1
xb4 fine4 d4 vdd 0 sg13g2_buf_1
xb5 fine5 d5 vdd 0 sg13g2_buf_1

.control
save v(vlb) v(vl) v(vh) v(vdd) i(vsup)
op
set first = $curplot
set curplot = new
set sweep = $curplot
let supply = {$first}.v(vdd)
let vlb_code = vector(64)
let vl_code = vector(64)
let code = 0
while code < 64
  let bits = code
  let bit = 0
  while bit < 6
    let level = supply * (bits - 2 * floor(bits / 2))
    alter vc$&bit dc = $&level
    let bits = floor(bits / 2)
    let bit = bit + 1
  end
  op
  set point = $curplot
  setplot $sweep
  let vlb_code[code] = {$point}.v(vlb)
  let vl_code[code] = {$point}.v(vl)
  if code = 32
    let vl_mid = {$point}.v(vl)
    let vh_mid = {$point}.v(vh)
    let ladder_ua = -{$point}.i(vsup) * 1e6
  end
  destroy $point
  let code = code + 1
end

* steps in units of the mean step
let unit = (vlb_code[63] - vlb_code[0]) / 63
let step = vlb_code[1,63] - vlb_code[0,62]
let step_units = step / unit
let step_max = vecmax(step_units)
let step_min = vecmin(step_units)
let mono = 1
if step_min <= 0
  let mono = 0
end
let span_mv = (vlb_code[63] - vlb_code[0]) * 1e3
let unit_mv = unit * 1e3
let centre_units = (vlb_code[32] - vl_mid) / unit
let vl_share = vl_mid / supply
let vl_shift_units = (vecmax(vl_code) - vecmin(vl_code)) / unit
let vh_share = vh_mid / supply
echo "step_max_units = $&step_max"
echo "step_min_units = $&step_min"
echo "monotonic = $&mono"
echo "vlb_span_mv = $&span_mv"
echo "unit_mv = $&unit_mv"
echo "vlb32_minus_vl_units = $&centre_units"
echo "vl_over_vdd = $&vl_share"
echo "vh_over_vdd = $&vh_share"
echo "vl_shift_units = $&vl_shift_units"
echo "ladder_ua = $&ladder_ua"
.endc
.end
