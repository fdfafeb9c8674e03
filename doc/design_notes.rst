Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic simulations at the typical corner unless a corner is named.

Generators
----------

Width-binned mirrors
   Bias mirrors drawn as one wide device came out 2.5 times off their ratio, because the kit's
   MOS models are binned by width. Current ratios are now repeated unit devices.

ota_n input pair in triode
   A weak-inversion NMOS pair at 3VDD/4 lost gain and gave 26 mV of offset. A strong-inversion
   pair (w 2 µm, l 8 µm) lowers the tail node and gives the pair its drain-source voltage.

Averaged loop gain hid the margin
   Averaging the two probe returns in each mode showed a 90° margin where the real one was 17°,
   which a start-up transient confirmed as a 250 kHz ring. The loop benches now rebuild the 2×2
   return matrix from the in-phase and antiphase runs and follow its two characteristic loci.
   Node capacitors on both force nodes had made ota_n's loop a double integrator, so only
   force_lo keeps one.

Start-up deadlock
   A kick that pulled gate_p fought an awake ota_n while ota_p had no bias. The start-up circuit
   now injects into the bias diode, gated by a copy of the pass unit that senses the real current
   against a weak pull-down.

Slow re-enable
   Parking ota_p's first-stage node at vdd while disabled made the restart take 17 µs. It is now
   parked at vss, which gives 7 to 13 µs.

Core and oscillator
-------------------

Oscillator comparator delay
   A plain inverter with l = 1 µm feeding a gain stage took about 0.9 ns, because its output had
   to slew about 0.6 V while its own capacitance limited its speed. A gain stage with resistive
   feedback holds that output near its switching point and brings the delay to about 0.3 ns,
   still about twice the 3% share of a half period.

Slow release path
   A NAND latch with buffers added about 0.45 ns before the other ramp was released. A NOR latch
   releases it through one gate.

Ramp linearity in the oscillator
   The mirror's drain capacitance, about 5 fF per unit, was comparable to the ramp capacitor and
   depended on voltage. A cascode keeps it off the ramp.

Crowbar current of the core's threshold inverters
   Inverters of 1 µm by 4 µm drew 25.6 µA at the fast corner while a ramp crossed. At 0.75 µm
   by 3 µm they draw 19.4 µA, under the 20 µA budget.

Oscillator idle current
   The first oscillator drew 119 µA with en low, because its mirrors ran into the idle switches
   and the feedback gain stages sat at their trip point, which put the system bench at 230 µW
   against the 160 µW limit.

Controller and co-simulation
----------------------------

Bench clock edges
   With the 10 MHz bench clock as an analog source through a kit buffer, every cycle cost about
   96 timepoints, 37 000 in an idle power-up alone, and a calibration would have overrun its
   CPU budget. The clock reaches only the controller, so it is now an XSPICE digital clock.

Time reversal in the Icarus co-simulation
   When ngspice rejected a timepoint after the Icarus model had advanced to it, the shim printed
   an error line, which voids a sign-off run. The controller now runs as a Verilator model built
   by vlnggen, which evaluates on input events and keeps no time of its own.

vlnggen reads at most 32 bits a port
   The shim tests output bits with a 32-bit shift, so the upper bits of a 38-bit output vector
   came out wrong (fine read 4 instead of 40). The wrapper now has one 10-bit control vector and
   one 28-bit result vector.

Icarus and ngspice control language
   Icarus 13 miscounts ``$countones`` of an expression, so the testbench counts a variable.
   In ngspice's control language ``>`` redirects output, so comparisons use ``gt`` and ``ge``,
   and a ``meas ... when`` level must be a number, so the decks substitute it with ``$&``.
