nictherm mismatch: ladder taps and fine-trim span of one sample

vsup vdd 0 {vdd}
xladder vdd 0 vh vl vlb fine0 fine1 fine2 fine3 fine4 fine5 ladder

* code drivers, code 32 first
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}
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
save vh vl vlb
let supply = @vsup[dc]
op
let ref_a = v(vh) - v(vl)
let ref_b = v(vh) - v(vlb)
let top = v(vh)
echo "raw_ladder_vh = $&top"
echo "raw_ladder_ref_a = $&ref_a"
echo "raw_ladder_ref_b = $&ref_b"

alter vc5 dc=0
op
let vlb_low = v(vlb)
echo "raw_ladder_code0 = $&vlb_low"

alter vc0 dc=$&supply
alter vc1 dc=$&supply
alter vc2 dc=$&supply
alter vc3 dc=$&supply
alter vc4 dc=$&supply
alter vc5 dc=$&supply
op
let vlb_high = v(vlb)
echo "raw_ladder_code63 = $&vlb_high"
.endc
.end
