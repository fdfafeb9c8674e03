oscillator generator loop gain, taps driven in phase and in antiphase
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

* generator on its resistor at trim code 8, through the oscillator's pass units
xgen vdd 0 en vh vl sense_hi bottom sense_lo gate_p gen
xres top bottom 0 trim0 trim1 trim2 trim3 res_o
xtrim0 trim0 coded vdd 0 sg13g2_buf_1
xtrim1 trim1 coded vdd 0 sg13g2_buf_1
xtrim2 trim2 coded vdd 0 sg13g2_buf_1
xtrim3 trim3 highd vdd 0 sg13g2_buf_1

* oscillator enable, idle first, then running
vrun run 0 0
rrun run rund 1k
xrun osc_en rund vdd 0 sg13g2_buf_1
xosc vdd 0 gate_p top osc_en osc_clk osc

* probes: closed at dc, driven at ac
lhi top sense_hi 1g
chi sense_hi probe_hi 1
vhi probe_hi 0 dc 0 ac 1
llo bottom sense_lo 1g
clo sense_lo probe_lo 1
vlo probe_lo 0 dc 0 ac 1

.control
let supply = @vsup[dc]
let worst_inphase = 180
let worst_antiphase = 180
let worst_inphase_khz = 0
let worst_antiphase_khz = 0
let state = 0
while state < 2
  if state > 0
    alter vrun dc = $&supply
  end
  op
  alter vlo ac = 1
  ac dec 40 10 100meg
  set inphase = $curplot
  alter vlo ac = -1
  ac dec 40 10 100meg

* return matrix from the two drives, then its characteristic loci
  let r_in_hi = -{$inphase}.v(top)
  let r_in_lo = -{$inphase}.v(bottom)
  let r_an_hi = -v(top)
  let r_an_lo = -v(bottom)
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
* a crossing that is not found leaves zero, so the margin reads as failed
  let mag1 = db(locus1)
  let mag2 = db(locus2)
  let phase1 = 180 / pi * cph(locus1)
  let phase2 = 180 / pi * cph(locus2)
  let ugf1 = 0
  let ugf2 = 0
  meas ac ugf1 when mag1=0 fall=last
  meas ac ugf2 when mag2=0 fall=last
  let ph1 = -180
  let ph2 = -180
  if ugf1 > 0
    meas ac ph1 find phase1 at=ugf1
  end
  if ugf2 > 0
    meas ac ph2 find phase2 at=ugf2
  end
  let shape1 = (locus1 - a) / b
  let shape2 = (locus2 - a) / b
  let share1 = real(shape1)
  let share2 = real(shape2)
  let sign1 = 0
  let sign2 = 0
  meas ac sign1 find share1 at=ugf1
  meas ac sign2 find share2 at=ugf2
  let pm1 = 180 + ph1 - 360 * floor((ph1 + 180) / 360)
  let pm2 = 180 + ph2 - 360 * floor((ph2 + 180) / 360)
  let f1 = ugf1 / 1e3
  let f2 = ugf2 / 1e3
  if sign1 > sign2
    let pm_in = pm1
    let f_in = f1
    let pm_an = pm2
    let f_an = f2
  else
    let pm_in = pm2
    let f_in = f2
    let pm_an = pm1
    let f_an = f1
  end
  echo "oscillator enable $&state: in phase $&pm_in deg at $&f_in khz, antiphase $&pm_an deg at $&f_an khz"
  if pm_in < worst_inphase
    let worst_inphase = pm_in
    let worst_inphase_khz = f_in
  end
  if pm_an < worst_antiphase
    let worst_antiphase = pm_an
    let worst_antiphase_khz = f_an
  end
  let state = state + 1
end

* worse of the idle and running oscillator
echo "pm_inphase_deg = $&worst_inphase"
echo "ugf_inphase_khz = $&worst_inphase_khz"
echo "pm_antiphase_deg = $&worst_antiphase"
echo "ugf_antiphase_khz = $&worst_antiphase_khz"
.endc
.end
