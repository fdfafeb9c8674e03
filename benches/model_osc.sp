model parameters of the oscillator: half period, first flip and reset edge at each temperature,
* or at 27 C alone with all_temps=0
.include $ROOT/spice/gen.spice

vsup vdd 0 {vdd}
.csparam supply={vdd}
.param wshort=20n
.param tstart=40n
.param tlong=0.2u
.csparam window_start={tstart}
.csparam window_long={tlong}
.csparam all_temps=1

* generator o on res_o at trim code 8, ladder at mid code, as in the osc bench
xfine0 fine0 0 vdd 0 sg13g2_buf_1
xfine1 fine1 0 vdd 0 sg13g2_buf_1
xfine2 fine2 0 vdd 0 sg13g2_buf_1
xfine3 fine3 0 vdd 0 sg13g2_buf_1
xfine4 fine4 0 vdd 0 sg13g2_buf_1
xfine5 fine5 vdd vdd 0 sg13g2_buf_1
xladder vdd 0 vh vl vlb fine0 fine1 fine2 fine3 fine4 fine5 ladder
xtrim0 trim0 0 vdd 0 sg13g2_buf_1
xtrim1 trim1 0 vdd 0 sg13g2_buf_1
xtrim2 trim2 0 vdd 0 sg13g2_buf_1
xtrim3 trim3 vdd vdd 0 sg13g2_buf_1
vgen gen_src 0 {vdd}
rgen gen_src gen_in 1k
xgen_en en_gen gen_in vdd 0 sg13g2_buf_1
xgen vdd 0 en_gen vh vl o_top o_bottom o_bottom gate_o gen
xres o_top o_bottom 0 trim0 trim1 trim2 trim3 res_o

* enable: a window for the period, then a short one that ends inside the first flip
ven en_src 0 pwl(0 0 {tstart} 0 {tstart+0.2n} {vdd} {tstart+tlong} {vdd} {tstart+tlong+0.2n} 0
+ {2*tstart+tlong} 0 {2*tstart+tlong+0.2n} {vdd} {2*tstart+tlong+wshort} {vdd}
+ {2*tstart+tlong+wshort+0.2n} 0)
ren en_src en_in 1k
xen en en_in vdd 0 sg13g2_buf_1

xosc vdd 0 gate_o o_top en osc_clk osc
xload count count_n osc_clk count_n vdd vdd 0 sg13g2_dfrbp_1

.control
save en osc_clk
let half = supply/2
let window_end = window_start + window_long
let short_start = 2*window_start + window_long

* loop values live in a plot of their own, since every transient makes a new current plot,
* and the temperature is set after each reset, which reloads the deck's own
set curplot = new
set results = $curplot
let temps = vector(5)
let temps[0] = -40
let temps[1] = 0
let temps[2] = 27
let temps[3] = 70
let temps[4] = 105
let count = 5
if all_temps = 0
  let temps[0] = 27
  let count = 1
end
let run = 0
repeat $&count
  let temp_now = temps[run]
  set temp_label = $&temp_now
  reset
  option temp=$&temp_now
  tran 2n $&window_end
  set point = $curplot

  * an aborted transient leaves every meas at its old value
  let last = length(time) - 1
  if time[last] lt window_end - 1n
    echo "model_osc: the transient at $temp_label C stopped early"
    quit 1
  end

  * half period over flips 3 to 9, first flip against a flip
  meas tran enable when v(en)=$&half rise=1 from=0 to=$&window_end
  meas tran first when v(osc_clk)=$&half rise=1 from=$&window_start to=$&window_end
  meas tran flip3 when v(osc_clk)=$&half rise=2 from=$&window_start to=$&window_end
  meas tran flip9 when v(osc_clk)=$&half rise=5 from=$&window_start to=$&window_end
  setplot $results
  let half_period = ({$point}.flip9 - {$point}.flip3)/6
  let share = ({$point}.first - {$point}.enable)/half_period
  echo "osc half_period $&run = $&half_period"
  echo "osc first_share $&run = $&share"

  * latch reset edge at 27 C, in a short window that ends half a flip after the first flip
  if temp_now = 27
    let width = (share + 0.5)*half_period
    alterparam wshort = $&width
    reset
    option temp=$&temp_now
    let stop = short_start + width + 20n
    set stop_label = $&stop
    tran 2n $&stop
    set point = $curplot
    meas tran short_fall when v(en)=$&half fall=1 from=$&short_start to=$stop_label
    meas tran reset_edge when v(osc_clk)=$&half fall=1 from=$&short_start to=$stop_label
    setplot $results
    let reset_delay = {$point}.reset_edge - {$point}.short_fall
    echo "osc reset_delay $&run = $&reset_delay"
  end
  destroy $point
  let run = run + 1
end
.endc
.end
