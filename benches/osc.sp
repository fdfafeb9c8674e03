oscillator period, delay and supply shift on generator O
.include $ROOT/spice/gen.spice

vsup vdd 0 {vdd}

* generator o on res_o at trim code 8, ladder at mid code
* the generator starts from its operating point, so the windows need no settling time
* static inputs sit on the rails, because 1k ties and kit tie cells both stalled the solver
* with a timestep too small (fast and slow corners)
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

* enable, one long window for the period and two short ones for the count
.param tlong=1u tshort=1.6u tgap=0.2u wunder=5n wover=8n
ven en_src 0 pwl(0 0 {tlong} 0 {tlong+0.2n} {vdd} {tlong+400n} {vdd} {tlong+400.2n} 0
+ {tshort} 0 {tshort+0.2n} {vdd} {tshort+wunder} {vdd} {tshort+wunder+0.2n} 0
+ {tshort+tgap} 0 {tshort+tgap+0.2n} {vdd} {tshort+tgap+wover} {vdd} {tshort+tgap+wover+0.2n} 0)
ren en_src en_in 1k
xen en en_in vdd 0 sg13g2_buf_1

* own supply for the oscillator, so its current is measured without the generator
vosc vdd_osc 0 {vdd}
xosc vdd_osc 0 gate_o o_top en osc_clk osc
xload count count_n osc_clk count_n vdd vdd 0 sg13g2_dfrbp_1
* osc_clk's route to the controller (the top level's wire estimate) and the routed controller's
* clock root with its own route, from report_net on the flow's final design
cload_route osc_clk 0 40.8f
cload_controller osc_clk 0 23.2f

* replica of the oscillator threshold inverter, at the same sizes, on a slow input
* ramp for its dc threshold
vprobe probe_src 0 pwl(0 {0.35*vdd} 0.1u {0.35*vdd} 0.9u {0.6*vdd})
rprobe probe_src probe 1k
xprobe_n probe_out probe 0 0 sg13_lv_nmos w=1u l=1u
xprobe_p probe_out probe vdd vdd sg13_lv_pmos w=4u l=1u

.control
let deck_vdd = @vsup[dc]
let supplies = vector(4)
let supplies[0] = 1.08
let supplies[1] = 1.2
let supplies[2] = 1.32
let supplies[3] = deck_vdd
let periods = vector(4)
let shares = vector(4)
let firsts = vector(4)
let unders = vector(4)
let overs = vector(4)
let idles = vector(4)
let runs = vector(4)
let steps = vector(4)
let resets = vector(4)
let shares_a = vector(4)
let shares_b = vector(4)
let ramp_currents = vector(4)
let nearest = 1
let complete = 0
let run = 0
repeat 4
  let level = supplies[run]
  alterparam vdd = $&level
  * from the second supply on, the over window holds one flip, so that the latch's reset
  * has an edge to put on osc_clk
  if run = 1
    let width = 0.5*periods[0]
    alterparam wover = $&width
  end
  if run = 3
    let width = 0.2*periods[nearest]
    alterparam wunder = $&width
    let width = 0.3*periods[nearest]
    alterparam wover = $&width
  end
  * reset forgets the save list, so it is given again after every reset
  reset
  save vdd en osc_clk probe probe_out gate_o xosc.ramp_a xosc.ramp_b i(vosc)
  save @n.xosc.xcascode_a.nsg13_lv_pmos[ids] @n.xosc.xcascode_b.nsg13_lv_pmos[ids]
  tran 2n 2u

  * an aborted transient leaves every meas at its old value, so count the runs that end
  let last = length(time) - 1
  if time[last] gt 1.99u
    let complete = complete + 1
  end
  let half = level/2

  * period over rising edges 3 to 8 of the long window, and the first flip
  * against the flip, which is half a period
  meas tran edge1 when v(osc_clk)=$&half rise=1 from=1u to=1.4u
  meas tran edge3 when v(osc_clk)=$&half rise=3 from=1u to=1.4u
  meas tran edge8 when v(osc_clk)=$&half rise=8 from=1u to=1.4u
  meas tran enable when v(en)=$&half rise=1 from=0.99u to=1.4u
  let period = (edge8 - edge3)/5
  let periods[run] = period
  let firsts[run] = 2*(edge1 - enable)/period

  * comparator delay, the part of a half period not spent ramping from vss to the
  * replica's dc threshold; each ramp's start is extrapolated from its 0.1 V crossing
  meas tran threshold find v(probe) when v(probe_out)=v(probe) from=0.1u to=0.9u
  * ramp a starts from its preset, so its first ramp never crosses 0.1 V
  meas tran a_start when v(xosc.ramp_a)=0.1 rise=4 from=1u to=1.4u
  meas tran a_cross when v(xosc.ramp_a)=$&threshold rise=5 from=1u to=1.4u
  meas tran b_start when v(xosc.ramp_b)=0.1 rise=5 from=1u to=1.4u
  meas tran b_cross when v(xosc.ramp_b)=$&threshold rise=5 from=1u to=1.4u
  let scale = threshold/(threshold - 0.1)
  let ramps = (a_cross - a_start + b_cross - b_start)*scale
  let shares[run] = 100*(period - ramps)/period

  * mim share of each ramp node, the mim's own capacitance over the charge that the
  * cascode delivers between the same two crossings, divided by their voltage step;
  * zeros first, so that a failed meas leaves a share that fails its row
  let a_charge = 0
  let b_charge = 0
  meas tran a_charge integ @n.xosc.xcascode_a.nsg13_lv_pmos[ids] from=$&a_start to=$&a_cross
  meas tran b_charge integ @n.xosc.xcascode_b.nsg13_lv_pmos[ids] from=$&b_start to=$&b_cross
  let step = threshold - 0.1
  let node_a = abs(a_charge)/step
  let node_b = abs(b_charge)/step
  let shares_a[run] = 100*@c.xosc.xramp_a.c1[capacitance]/node_a
  let shares_b[run] = 100*@c.xosc.xramp_b.c1[capacitance]/node_b
  let ramp_currents[run] = 1e6*(abs(a_charge) + abs(b_charge))/(a_cross - a_start + b_cross - b_start)

  * edges of osc_clk while en is high in each short window, as the controller
  * counts them
  let clock = v(osc_clk) gt half
  let enabled = v(en) gt half
  let points = length(clock)
  let flipped = abs(clock[1,points-1] - clock[0,points-2]) gt 0.5
  let counted = flipped*enabled[1,points-1]
  let stamp = time[1,points-1]
  let under_window = (stamp gt 1.6u) and (stamp lt 1.7u)
  let over_window = (stamp gt 1.8u) and (stamp lt 1.9u)
  let unders[run] = mean(counted*under_window)*(points-1)
  let overs[run] = mean(counted*over_window)*(points-1)
  meas tran over_rise when v(en)=$&half rise=1 from=1.79u to=1.9u
  meas tran over_fall when v(en)=$&half fall=1 from=1.79u to=1.9u
  let over_width = 2*(over_fall - over_rise)/period

  * the latch's reset edge on osc_clk after en falls, which the counters must not see
  if run gt 0
    meas tran reset_edge when v(osc_clk)=$&half fall=1 from=1.8u to=1.95u
    let resets[run] = 1e9*(reset_edge - over_fall)
  end

  * oscillator supply current, idle before the long window and while it runs
  meas tran idle_current avg i(vosc) from=0.5u to=0.95u
  meas tran run_current avg i(vosc) from=1u to=1.4u
  let idles[run] = -1e6*idle_current
  let runs[run] = -1e6*run_current

  * step of gate_o when the oscillator starts, against its idle level
  meas tran gate_idle avg v(gate_o) from=0.9u to=0.99u
  meas tran gate_early avg v(gate_o) from=1.01u to=1.03u
  meas tran gate_late avg v(gate_o) from=1.35u to=1.39u
  let early_step = abs(gate_early - gate_idle)
  let late_step = abs(gate_late - gate_idle)
  let steps[run] = 1e3*(early_step + late_step + abs(early_step - late_step))/2

  if abs(level - deck_vdd) lt abs(supplies[nearest] - deck_vdd)
    let nearest = run
  end
  let run = run + 1
end

let t_osc_ns = periods[3]*1e9
let t_osc_108_ns = periods[0]*1e9
let t_osc_120_ns = periods[1]*1e9
let t_osc_132_ns = periods[2]*1e9
let td_share_pct = shares[0]
let period_shift_pct = 100*abs(periods[2] - periods[0])/periods[1]
let first_edge_share = firsts[3]
let counts_under = unders[3]
let counts_over = overs[3]
let idle_current_ua = idles[3]
let run_current_ua = runs[3]
let gate_step_mv = steps[3]
let over_width_share = over_width
let mim_share_a_pct = shares_a[3]
let mim_share_b_pct = shares_b[3]
let mim_share_pct = mim_share_a_pct
if mim_share_b_pct lt mim_share_a_pct
  let mim_share_pct = mim_share_b_pct
end
let ramp_current_ua = ramp_currents[3]
let reset_delay_ns = resets[1]
if resets[2] lt resets[1]
  let reset_delay_ns = resets[2]
end
* print nothing unless all four transients reached the end
if complete = 4
  echo "t_osc_ns = $&t_osc_ns"
  echo "t_osc_108_ns = $&t_osc_108_ns"
  echo "t_osc_120_ns = $&t_osc_120_ns"
  echo "t_osc_132_ns = $&t_osc_132_ns"
  echo "td_share_pct = $&td_share_pct"
  echo "period_shift_pct = $&period_shift_pct"
  echo "first_edge_share = $&first_edge_share"
  echo "counts_under = $&counts_under"
  echo "counts_over = $&counts_over"
  echo "idle_current_ua = $&idle_current_ua"
  echo "run_current_ua = $&run_current_ua"
  echo "gate_step_mv = $&gate_step_mv"
  echo "over_width_share = $&over_width_share"
  echo "reset_delay_ns = $&reset_delay_ns"
  echo "mim_share_a_pct = $&mim_share_a_pct"
  echo "mim_share_b_pct = $&mim_share_b_pct"
  echo "mim_share_pct = $&mim_share_pct"
  echo "ramp_current_ua = $&ramp_current_ua"
else
  echo "osc: only $&complete of 4 transients reached the end"
end
rusage all
.endc
.end
