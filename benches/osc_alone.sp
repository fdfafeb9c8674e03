oscillator alone, half period with gate_o from its own pass units on a kit resistor

vsup vdd 0 {vdd}

* the pass units drain into gate_o, so they form the diode, and the resistor sets about 10 uA
xosc vdd 0 gate_o gate_o en osc_clk osc
xbias gate_o 0 0 rhigh w=1u l=44u

ven en_src 0 pwl(0 0 200n 0 200.2n {vdd})
ren en_src en_in 1k
xen en en_in vdd 0 sg13g2_buf_1

.control
set num_threads=1
save en osc_clk gate_o
tran 0.2n 1.2u
rusage all
let half = 0.5 * v(en)[length(v(en)) - 1]

* rising edges 3 to 9 of osc_clk after enable, two flips each
meas tran edge3 when v(osc_clk)=$&half rise=3 from=200n
meas tran edge9 when v(osc_clk)=$&half rise=9 from=200n
meas tran gate_level avg v(gate_o) from=100n to=190n
let half_period_ns = 1e9 * (edge9 - edge3) / 12
let gate_o_v = gate_level
echo "half_period_ns = $&half_period_ns"
echo "gate_o_v = $&gate_o_v"
.endc
.end
