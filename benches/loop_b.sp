generator B loop gain, taps driven in phase and in antiphase
.include $ROOT/spice/gen.spice
vsup vdd 0 {vdd}

* ladder at mid code
vcode code 0 0
rcode code coded 1k
xcode0 fine0 coded vdd 0 sg13g2_buf_1
xcode1 fine1 coded vdd 0 sg13g2_buf_1
xcode2 fine2 coded vdd 0 sg13g2_buf_1
xcode3 fine3 coded vdd 0 sg13g2_buf_1
xcode4 fine4 coded vdd 0 sg13g2_buf_1
vhigh high 0 {vdd}
rhigh high highd 1k
xcode5 fine5 highd vdd 0 sg13g2_buf_1
xlad vdd 0 vh vl vlb fine0 fine1 fine2 fine3 fine4 fine5 ladder

* enable
ven enr 0 {vdd}
ren enr end 1k
xen en end vdd 0 sg13g2_buf_1

* both generators on the core's pass arrays and their sensing resistors, cal and run low,
* with the loop of B broken at its amplifiers' sense inputs
vcal cal_s 0 0
rcal cal_s cal_d 1k
xbuf_cal cal cal_d vdd 0 sg13g2_buf_1
xinv_cal cal_n cal vdd 0 sg13g2_inv_1
xbuf_run run cal_d vdd 0 sg13g2_buf_1
xgen_a vdd 0 en vh vl a_sense_hi a_force_lo a_sense_lo gate_a gen
xgen_b vdd 0 en vh vlb gen_sense_hi b_force_lo gen_sense_lo gate_b gen
xres_a res_a_force_hi res_a_sense_hi res_a_force_lo res_a_sense_lo 0 res_a
xres_b res_b_force_hi res_b_sense_hi res_b_force_lo res_b_sense_lo 0 res_b
xcore vdd 0 cal cal_n run gate_a gate_b a_sense_hi a_force_lo a_sense_lo b_sense_hi b_force_lo b_sense_lo
+ res_a_force_hi res_a_sense_hi res_a_force_lo res_a_sense_lo res_b_force_hi res_b_sense_hi res_b_force_lo res_b_sense_lo
+ pulse sign done core

* probes: closed at dc, driven at ac
lhi b_sense_hi gen_sense_hi 1g
chi gen_sense_hi probe_hi 1
vhi probe_hi 0 dc 0 ac 1
llo b_sense_lo gen_sense_lo 1g
clo gen_sense_lo probe_lo 1
vlo probe_lo 0 dc 0 ac 1

.control
op
ac dec 40 10 100meg
set inphase = $curplot
alter vlo ac = -1
ac dec 40 10 100meg
set antiphase = $curplot

* return matrix from the two drives, then its characteristic loci
let r_in_hi = -{$inphase}.v(b_sense_hi)
let r_in_lo = -{$inphase}.v(b_sense_lo)
let r_an_hi = -v(b_sense_hi)
let r_an_lo = -v(b_sense_lo)
let a = (r_in_hi + r_an_hi) / 2
let b = (r_in_hi - r_an_hi) / 2
let c = (r_in_lo + r_an_lo) / 2
let d = (r_in_lo - r_an_lo) / 2
let half = (a + d) / 2
let root = sqrt((a - d) * (a - d) / 4 + b * c)
let locus1 = half + root
let locus2 = half - root

* sqrt jumps branch where its argument crosses the negative real axis, so follow each locus
let points = length(frequency)
let k = 1
while k < points
  let stay = abs(locus1[k] - locus1[k-1]) + abs(locus2[k] - locus2[k-1])
  let cross = abs(locus2[k] - locus1[k-1]) + abs(locus1[k] - locus2[k-1])
  if cross < stay
    let held = locus1[k]
    let locus1[k] = locus2[k]
    let locus2[k] = held
  end
  let k = k + 1
end

* in-phase locus has an eigenvector with both taps moving the same way
let mag1 = db(locus1)
let mag2 = db(locus2)
let phase1 = 180 / pi * cph(locus1)
let phase2 = 180 / pi * cph(locus2)
meas ac ugf1 when mag1=0 fall=last
meas ac ugf2 when mag2=0 fall=last
meas ac ph1 find phase1 at=ugf1
meas ac ph2 find phase2 at=ugf2
let shape1 = (locus1 - a) / b
let shape2 = (locus2 - a) / b
let share1 = real(shape1)
let share2 = real(shape2)
meas ac sign1 find share1 at=ugf1
meas ac sign2 find share2 at=ugf2
let pm1 = 180 + ph1 - 360 * floor((ph1 + 180) / 360)
let pm2 = 180 + ph2 - 360 * floor((ph2 + 180) / 360)
let f1 = ugf1 / 1e3
let f2 = ugf2 / 1e3
if sign1 > sign2
  echo "pm_inphase_deg = $&pm1"
  echo "ugf_inphase_khz = $&f1"
  echo "pm_antiphase_deg = $&pm2"
  echo "ugf_antiphase_khz = $&f2"
else
  echo "pm_inphase_deg = $&pm2"
  echo "ugf_inphase_khz = $&f2"
  echo "pm_antiphase_deg = $&pm1"
  echo "ugf_antiphase_khz = $&f1"
end
.endc
.end
