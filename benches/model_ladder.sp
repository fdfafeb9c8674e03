model parameters of the ladder: vh, vl and vlb of every fine code at 27 C, and of codes 0, 32
* and 63 at the other check temperatures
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
save v(vlb) v(vl) v(vh)
let supply = @vsup[dc]
set curplot = new
set sweep = $curplot
let temps = vector(5)
let temps[0] = -40
let temps[1] = 0
let temps[2] = 27
let temps[3] = 70
let temps[4] = 105
let run = 0
repeat 5
  let temp_now = temps[run]
  option temp=$&temp_now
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
    let tap = {$point}.v(vlb)
    echo "tap vlb $&run $&code = $&tap"
    if code = 32
      let tap = {$point}.v(vh)
      echo "tap vh $&run = $&tap"
      let tap = {$point}.v(vl)
      echo "tap vl $&run = $&tap"
    end
    destroy $point
    if temp_now = 27
      let code = code + 1
    else
      let code = code + 32 - floor(code/32)
    end
  end
  let run = run + 1
end
.endc
.end
