`timescale 1ns / 1fs

// checks and equations are class methods because Verilator inlines a module's function at every
// call, which made tens of megabytes of c++
class check_tally;

    int    checks = 0;
    int    failures = 0;
    string misses[$];
    string case_name = "";

    function void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            misses.push_back({case_name, ": ", what});
        end
    endfunction

    function void check_count(input int actual, input int expected, input string what);
        check(actual == expected, $sformatf("%s %0d, expected %0d", what, actual, expected));
    endfunction

endclass

// the model's equations
class model_equations;

    static function real value(input string name);
        return model_params::get(name);
    endfunction

    static function void base_values();
        model_params::set("vh", 0.9);
        model_params::set("vl", 0.3);
        for (int c = 0; c < 64; c++)
            model_params::set($sformatf("vlb_%0d", c), 0.3 + 0.0006 * (c - 32) + 0.0003);
        model_params::set("gain_a", 1.0);
        model_params::set("gain_b", 1.0);
        model_params::set("gain_cal_a", 1.0);
        model_params::set("gain_cal_b", 1.0);
        model_params::set("r_a", 60.0e3);
        model_params::set("r_b", 60.0e3);
        model_params::set("r_pair_a", 60.0e3);
        model_params::set("r_pair_b", 60.0e3);
        model_params::set("mirror_a", 0.05);
        model_params::set("mirror_b", 0.05);
        model_params::set("leak_a", 0.0);
        model_params::set("leak_b", 0.0);
        model_params::set("cap_a", 6.4e-12);
        model_params::set("cap_b", 6.4e-12);
        model_params::set("vth_a", 0.6);
        model_params::set("vth_b", 0.6);
        model_params::set("couple_a", 0.0);
        model_params::set("couple_b", 0.0);
        model_params::set("delay_a", 0.0);
        model_params::set("delay_b", 0.0);
        model_params::set("delay_slope_a", 0.0);
        model_params::set("delay_slope_b", 0.0);
        model_params::set("half_period", 16.4e-9);
        model_params::set("first_share", 0.53);
        model_params::set("reset_delay", 3.0e-9);
    endfunction

    // vlb between codes is a straight line, and beyond the ends the end step carries on
    static function real tap(input real position);
        int  low;
        real low_tap;
        low     = (position < 0.0) ? 0 : (position >= 63.0) ? 62 : $rtoi($floor(position));
        low_tap = value($sformatf("vlb_%0d", low));
        return low_tap + (position - low) * (value($sformatf("vlb_%0d", low + 1)) - low_tap);
    endfunction

    static function real channel_current(input string channel, input bit calibrating, input real low_tap);
        if (calibrating)
            return value({"gain_cal_", channel}) * (value("vh") - low_tap) / value({"r_pair_", channel});
        return value({"gain_", channel}) * (value("vh") - low_tap) / value({"r_", channel});
    endfunction

    // a ramp that never crosses gets a time far beyond any run
    // the bench holds the ramps' coupling at zero, so each ramp is its own
    static function real ramp_ns(input string channel, input real current);
        real ramp_current, delay;
        ramp_current = value({"mirror_", channel}) * current - value({"leak_", channel});
        if (ramp_current <= 0.0)
            return 1.0e12;
        delay = value({"delay_", channel}) + value({"delay_slope_", channel}) / ramp_current;
        return 1.0e9 * (value({"cap_", channel}) * value({"vth_", channel}) / ramp_current + delay);
    endfunction

    static function real time_a(input bit calibrating);
        return ramp_ns("a", channel_current("a", calibrating, value("vl")));
    endfunction

    static function real time_b(input int fine_code, input bit calibrating);
        return ramp_ns("b", channel_current("b", calibrating, tap(fine_code)));
    endfunction

    // positive while channel B crosses first
    static function real lead_ns(input int fine_code, input bit calibrating);
        return time_a(calibrating) - time_b(fine_code, calibrating);
    endfunction

    static function int flips_in(input real window_ns);
        real flip_ns, first_ns;
        flip_ns  = 1.0e9 * value("half_period");
        first_ns = value("first_share") * flip_ns;
        if (window_ns <= first_ns)
            return 0;
        return $rtoi($floor((window_ns - first_ns) / flip_ns)) + 1;
    endfunction

    // flip n of the oscillator after pulse rises
    static function real flip_time(input int n);
        return 1.0e9 * value("half_period") * (value("first_share") + n - 1);
    endfunction

    static function int expected_count(input int fine_code, input bit calibrating, input int limit);
        real lead;
        int  count;
        lead  = lead_ns(fine_code, calibrating);
        count = flips_in(lead < 0.0 ? -lead : lead);
        if (count > limit)
            count = limit;
        return (lead > 0.0) ? count : -count;
    endfunction

    // generator B's pair resistor, or its calibration gain, that balances the channels at a real
    // fine position
    // the pair's B half is drawn half a unit short, so on the pair the channels balance half a
    // unit above their own balance, which makes the search end on the nearest code
    static function void balance_at(input real position, input string knob);
        real current_b;
        position = position + 0.5;
        current_b = (value("cap_b") * value("vth_b") / (1.0e-9 * time_a(1'b1)) + value("leak_b"))
                  / value("mirror_b");
        if (knob == "gain_cal_b")
            model_params::set("gain_cal_b", current_b * value("r_pair_b") / (value("vh") - tap(position)));
        else
            model_params::set("r_pair_b", value("gain_cal_b") * (value("vh") - tap(position)) / current_b);
    endfunction

    // a channel's capacitor that makes its ramp take ramp in conversion
    static function void ramp_in(input string channel, input real ramp, input int fine_code);
        real ramp_current;
        ramp_current = value({"mirror_", channel})
                     * channel_current(channel, 1'b0, (channel == "a") ? value("vl") : tap(fine_code))
                     - value({"leak_", channel});
        model_params::set({"cap_", channel}, 1.0e-9 * ramp * ramp_current / value({"vth_", channel}));
    endfunction

    // ramp B's capacitor that makes B lead A by lead in conversion
    static function void lead_by(input real lead, input int fine_code);
        real ramp_current;
        ramp_current = value("mirror_b") * channel_current("b", 1'b0, tap(fine_code)) - value("leak_b");
        model_params::set("cap_b", 1.0e-9 * (time_a(1'b0) - lead) * ramp_current / value("vth_b"));
    endfunction

endclass

module logic_tb;

    localparam real ClockPeriod   = 100.0;
    localparam int  PowerCycles   = 200;
    localparam int  SettleCycles  = 150;
    localparam int  RestCycles    = 10;
    localparam int  TimeoutCycles = 400;
    localparam int  HoldCycles    = 2;
    localparam int  SequenceLimit = 8000;
    localparam int  BenchLimit    = 400000;

    // run to done of the slowest conversion on transistors (slow corner at 1.32 V and -40 C, cal_skip
    // from trim 32), and how long channel A crosses before B in it, its code of -204 flips
    localparam real SlowestConversion = 11740.0;
    localparam real SlowestLag        = 3350.0;

    // done reaches the sequencer through two flops, one more cycle leaves convert, then the hold
    localparam int  DoneToLatch   = 2 + 1 + HoldCycles;

    localparam int  StateIdle    = 0;
    localparam int  StatePower   = 1;
    localparam int  StateSettle  = 2;
    localparam int  StateConvert = 3;
    localparam int  StateHold    = 4;
    localparam int  StateRest    = 5;

    localparam int  PhaseBefore = 0;
    localparam int  PhaseSearch = 1;
    localparam int  PhaseAfter  = 2;
    localparam int  PhaseFinal  = 3;
    localparam int  PhaseAny    = -1;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        cal_skip = 1'b0;
    logic [5:0]  trim_in = '0;
    logic        refresh = 1'b0;
    logic        pulse, sign, done, osc_clk;
    logic        en_gen, cal, run, ready, fault;
    logic [5:0]  fine;
    logic [11:0] code;
    logic [7:0]  offset_before, offset_after;
    real         pulse_ns;

    ctrl #(.TimeoutCycles(TimeoutCycles)) controller (.*);

    nictherm_model front_end (.*);

    real clock_period = ClockPeriod;

    always #(clock_period / 2) clk = !clk;

    check_tally tally = new;

    // cycle count and watchdog
    int cycle = 0;

    always @(posedge clk) begin
        cycle++;
        if (cycle > BenchLimit)
            $fatal(1, "bench: no end within %0d cycles", BenchLimit);
    end

    // conversion records
    typedef struct {
        int  rise;
        int  fall;
        int  done_at;
        bit  done_seen;
        int  fine_at_rise;
        int  fine_at_fall;
        bit  cal;
        int  flips;
        int  rises;
        real lead_ns;
        bit  high_at_end;
        real last_high_ns;
        real reset_ns;
    } conversion_t;

    conversion_t conversions[$];
    conversion_t now;

    int  en_rises[$], en_falls[$], cal_rises[$], cal_falls[$], ready_rises[$], ready_falls[$];
    int  fault_rises[$], fault_falls[$];
    int  start_cycle;
    real osc_rise_time;
    real pulse_fall_time;

    always @(posedge run) begin
        now              = '{default: 0};
        now.rise         = cycle;
        now.fine_at_rise = fine;
        now.cal          = cal;
        now.last_high_ns = -1.0;
    end

    always @(posedge done) begin
        now.done_at   = cycle;
        now.done_seen = 1'b1;
    end

    always @(posedge osc_clk) begin
        osc_rise_time = $realtime;
        if (pulse) begin
            now.flips++;
            now.rises++;
        end
    end

    always @(negedge osc_clk)
        if (pulse)
            now.flips++;
        else if (now.high_at_end && now.last_high_ns < 0.0) begin
            now.last_high_ns = $realtime - osc_rise_time;
            now.reset_ns     = $realtime - pulse_fall_time;
        end

    always @(negedge pulse) begin
        now.high_at_end = osc_clk;
        pulse_fall_time = $realtime;
    end

    always @(negedge run) begin
        now.fall         = cycle;
        now.fine_at_fall = fine;
        now.lead_ns      = pulse_ns;
        conversions.push_back(now);
    end

    always @(posedge en_gen) en_rises.push_back(cycle);
    always @(negedge en_gen) en_falls.push_back(cycle);
    always @(posedge cal)    cal_rises.push_back(cycle);
    always @(negedge cal)    cal_falls.push_back(cycle);
    always @(posedge ready)  ready_rises.push_back(cycle);
    always @(negedge ready)  ready_falls.push_back(cycle);
    always @(posedge fault)  fault_rises.push_back(cycle);
    always @(negedge fault)  fault_falls.push_back(cycle);

    task automatic clear_records();
        conversions.delete();
        en_rises.delete();
        en_falls.delete();
        cal_rises.delete();
        cal_falls.delete();
        ready_rises.delete();
        ready_falls.delete();
        fault_rises.delete();
        fault_falls.delete();
    endtask

    // model values
    task automatic apply_values();
        refresh = !refresh;
        #1;
    endtask

    task automatic base_values();
        model_equations::base_values();
        apply_values();
    endtask

    function automatic int observed_count(input conversion_t conversion, input int limit);
        int count;
        count = (conversion.flips > limit) ? limit : conversion.flips;
        return (conversion.lead_ns > 0.0) ? count : -count;
    endfunction

    // stimulus
    task automatic reset_controller();
        @(negedge clk);
        rst_n    = 1'b0;
        start    = 1'b0;
        cal_skip = 1'b0;
        trim_in  = '0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
    endtask

    task automatic pulse_start(input bit skip, input logic [5:0] trim);
        @(negedge clk);
        cal_skip    = skip;
        trim_in     = trim;
        start       = 1'b1;
        start_cycle = cycle + 1;
        @(negedge clk);
        start       = 1'b0;
    endtask

    task automatic wait_ready();
        int waited;
        waited = 0;
        while (ready_rises.size() == 0 && waited < SequenceLimit) begin
            @(negedge clk);
            waited++;
        end
        tally.check(ready_rises.size() != 0, "ready within the cycle limit");
        repeat (20) @(negedge clk);
    endtask

    task automatic wait_state(input int state, input int phase, input int converted, input string what);
        int waited;
        waited = 0;
        while (!(int'(controller.state) == state && (phase == PhaseAny || int'(controller.phase) == phase)
                 && conversions.size() >= converted) && waited < SequenceLimit) begin
            @(negedge clk);
            waited++;
        end
        tally.check(waited < SequenceLimit, {"reaches ", what});
    endtask

    function automatic void summary();
        $display("%s: fine %0d, offset_before %0d, offset_after %0d, code %0d", tally.case_name, fine,
                 $signed(offset_before), $signed(offset_after), $signed(code));
    endfunction

    // whole calibration
    task automatic check_calibration(input real position);
        int          trial, search_code, found, gap;
        int          trajectory[6];

        tally.check_count(conversions.size(), 9, "conversions");
        if (conversions.size() != 9)
            return;

        // sequence
        tally.check(en_rises.size() == 1 && en_rises[0] == start_cycle, "en_gen rises once, at the start");
        tally.check_count(cal_rises.size(), 1, "cal rises");
        tally.check_count(cal_falls.size(), 1, "cal falls");
        if (cal_rises.size() == 1)
            tally.check_count(cal_rises[0] - start_cycle, PowerCycles, "power-up cycles");
        if (cal_rises.size() == 1)
            tally.check_count(conversions[0].rise - cal_rises[0], SettleCycles, "calibrate cycles");
        if (cal_falls.size() == 1) begin
            tally.check_count(cal_falls[0] - conversions[7].fall, RestCycles, "cycles from offset after to cal low");
            tally.check_count(conversions[8].rise - cal_falls[0], SettleCycles, "convert settle cycles");
        end
        foreach (conversions[k]) begin
            tally.check(conversions[k].cal == (k < 8), $sformatf("conversion %0d cal %0d", k, conversions[k].cal));
            tally.check(conversions[k].done_seen, $sformatf("conversion %0d ends on done", k));
            tally.check_count(conversions[k].fall - conversions[k].done_at, DoneToLatch,
                        $sformatf("conversion %0d cycles from done to latch", k));
            tally.check(conversions[k].fine_at_fall == conversions[k].fine_at_rise,
                  $sformatf("conversion %0d holds fine while run is high", k));
            if (k > 0) begin
                gap = conversions[k].rise - conversions[k - 1].fall;
                tally.check(gap >= RestCycles, $sformatf("run low %0d cycles before conversion %0d", gap, k));
            end
        end
        tally.check(ready_falls.size() == 0 || (ready_falls.size() == 1 && ready_falls[0] == start_cycle),
              "ready falls at the start and only then");
        tally.check_count(ready_rises.size(), 1, "ready rises");
        if (ready_rises.size() == 1) begin
            tally.check_count(ready_rises[0] - conversions[8].fall, RestCycles, "cycles from the last conversion to ready");
            tally.check(en_falls.size() == 1 && en_falls[0] == ready_rises[0], "en_gen falls with ready");
        end
        tally.check(!run && !cal && !en_gen && ready, "idle outputs after ready");
        tally.check(!fault && fault_rises.size() == 0, "no fault");

        // search
        search_code = 32;
        trial       = 32;
        for (int k = 0; k < 6; k++) begin
            trajectory[k] = search_code;
            if (model_equations::lead_ns(search_code, 1'b1) <= 0.0)
                search_code &= ~trial;
            trial >>= 1;
            search_code |= trial;
        end
        tally.check_count(conversions[0].fine_at_rise, 32, "offset before at fine");
        for (int k = 0; k < 6; k++)
            tally.check_count(conversions[k + 1].fine_at_rise, trajectory[k], $sformatf("search trial %0d at fine", k));
        tally.check_count(conversions[7].fine_at_rise, search_code, "offset after at fine");
        tally.check_count(conversions[8].fine_at_rise, search_code, "convert at fine");

        // results
        found = fine;
        tally.check_count(found, search_code, "fine after the search rule");
        if (position < -0.5)
            tally.check_count(found, 0, "fine at the range end");
        else if (position > 63.5)
            tally.check_count(found, 63, "fine at the range end");
        else
            tally.check(found - position <= 0.5 && position - found <= 0.5,
                  $sformatf("fine %0d, nearest to balance %.2f is %0d", found, position,
                            $rtoi($floor(position + 0.5))));

        tally.check_count($signed(offset_before), model_equations::expected_count(32, 1'b1, 127), "offset_before");
        tally.check_count($signed(offset_before), observed_count(conversions[0], 127), "offset_before against flips in pulse");
        if (model_equations::expected_count(32, 1'b1, 127) != 0)
            tally.check((position + 0.5 > 32.0) == ($signed(offset_before) > 0),
                  $sformatf("offset_before %0d has the sign of balance %.2f against 32", $signed(offset_before), position));

        tally.check_count($signed(offset_after), model_equations::expected_count(found, 1'b1, 127), "offset_after");
        tally.check_count($signed(offset_after), observed_count(conversions[7], 127), "offset_after against flips in pulse");
        if (position >= -0.5 && position <= 63.5) begin
            real step;
            step = model_equations::lead_ns(found, 1'b1) - model_equations::lead_ns(found < 63 ? found + 1 : found - 1, 1'b1);
            tally.check($signed(offset_after) <= model_equations::flips_in(step < 0.0 ? -step : step)
                  && -$signed(offset_after) <= model_equations::flips_in(step < 0.0 ? -step : step),
                  $sformatf("offset_after %0d within one fine step", $signed(offset_after)));
        end

        tally.check_count($signed(code), model_equations::expected_count(found, 1'b0, 2047), "code");
        tally.check_count($signed(code), observed_count(conversions[8], 2047), "code against flips in pulse");
    endtask

    task automatic calibrate(input real position, input string knob);
        tally.case_name = $sformatf("calibration balance %.2f by %s", position, knob);
        base_values();
        model_equations::balance_at(position, knob);
        apply_values();
        clear_records();
        pulse_start(1'b0, '0);
        wait_ready();
        check_calibration(position);
        summary();
    endtask

    // one conversion from a stored code
    task automatic check_stored(input int trim);
        tally.check_count(conversions.size(), 1, "conversions");
        tally.check_count(cal_rises.size(), 0, "cal rises");
        tally.check(en_rises.size() == 1 && en_rises[0] == start_cycle, "en_gen rises once, at the start");
        tally.check_count(fine, trim, "fine loaded from trim_in");
        tally.check_count(ready_rises.size(), 1, "ready rises");
        if (conversions.size() != 1 || ready_rises.size() != 1)
            return;
        tally.check_count(conversions[0].fine_at_rise, trim, "conversion at fine");
        tally.check_count(conversions[0].rise - start_cycle, PowerCycles + SettleCycles, "cycles from start to run");
        tally.check_count(ready_rises[0] - conversions[0].fall, RestCycles, "cycles from the conversion to ready");
        tally.check_count($signed(code), observed_count(conversions[0], 2047), "code against flips in pulse");
        tally.check(conversions[0].done_seen, "conversion ends on done");
        tally.check_count(conversions[0].fall - conversions[0].done_at, DoneToLatch, "cycles from done to latch");
        tally.check_count($signed(code), model_equations::expected_count(trim, 1'b0, 2047), "code");
        tally.check(!fault && fault_rises.size() == 0, "no fault");
    endtask

    // a sequence that a timeout ended in its last conversion, against the results held at its start
    task automatic check_timeout(input int converted, input logic [11:0] held_code);
        conversion_t last;
        tally.check_count(conversions.size(), converted, "conversions");
        tally.check_count(ready_rises.size(), 1, "ready rises");
        if (conversions.size() != converted || ready_rises.size() != 1)
            return;
        last = conversions[converted - 1];
        for (int k = 0; k < converted - 1; k++)
            tally.check(conversions[k].done_seen, $sformatf("conversion %0d ends on done", k));
        tally.check(!last.done_seen, "no done in the last conversion");
        tally.check_count(last.fall - last.rise, TimeoutCycles + HoldCycles, "run cycles of the last conversion");
        tally.check(fault_rises.size() == 1 && fault_rises[0] == last.fall - HoldCycles,
                    "fault rises once, as the timeout ends the conversion");
        tally.check_count(ready_rises[0] - last.fall, RestCycles, "cycles from the last conversion to ready");
        tally.check(en_falls.size() == 1 && en_falls[0] == ready_rises[0], "en_gen falls with ready");
        if (last.cal)
            tally.check(cal_falls.size() == 1 && cal_falls[0] == ready_rises[0], "cal falls with ready");
        tally.check_count($signed(code), $signed(held_code), "code held");
        tally.check(!run && !cal && !en_gen && ready && fault, "idle outputs and fault after ready");
    endtask

    // ramp B stops crossing from the next conversion on
    task automatic drop_ramp_b(input int state, input int phase, input int converted, input string what);
        wait_state(state, phase, converted, what);
        model_params::set("leak_b", 1.0e-6);
        apply_values();
    endtask

    // the slowest conversion from a stored trim at a clock at the edge of its range. done reaches
    // the sequencer in time when it comes before clock edge TimeoutCycles - 2 of the conversion, so
    // the range ends at (TimeoutCycles - 2) / SlowestConversion, and the clock is set half a cycle
    // inside or outside it.
    task automatic slowest_conversion(input bit outside);
        real         edges;
        string       where;
        logic [11:0] held_code;
        edges = TimeoutCycles - 2 + (outside ? 0.5 : -0.5);
        where = outside ? "just outside" : "at the top of";
        base_values();
        model_equations::ramp_in("a", SlowestConversion - SlowestLag, 32);
        model_equations::ramp_in("b", SlowestConversion, 32);
        apply_values();
        @(negedge clk);
        clock_period = SlowestConversion / edges;
        tally.case_name = $sformatf("slowest conversion, clock %.3f MHz %s the range", 1.0e3 / clock_period, where);
        held_code = code;
        clear_records();
        pulse_start(1'b1, 6'd32);
        wait_ready();
        if (!outside)
            check_stored(32);
        else if (conversions.size() == 1 && ready_rises.size() == 1) begin
            tally.check(conversions[0].done_seen, "done while run is high");
            tally.check_count(conversions[0].fall - conversions[0].rise, TimeoutCycles + HoldCycles,
                              "run cycles of the conversion");
            tally.check(fault_rises.size() == 1 && fault_rises[0] == conversions[0].fall - HoldCycles,
                        "fault rises once, as the timeout ends the conversion");
            tally.check($signed(held_code) != model_equations::expected_count(32, 1'b0, 2047),
                        "code held from before differs from the conversion's count");
            tally.check_count($signed(code), $signed(held_code), "code held");
            tally.check(!run && !en_gen && ready && fault, "idle outputs and fault after ready");
        end else
            tally.check(1'b0, $sformatf("%0d conversions and %0d ready rises, not one each", conversions.size(),
                                        ready_rises.size()));
        if (conversions.size() == 1)
            tally.check_count(conversions[0].done_at - conversions[0].rise, TimeoutCycles - (outside ? 2 : 3),
                              "clock edges from run to done");
        summary();
        @(negedge clk);
        clock_period = ClockPeriod;
    endtask

    task automatic convert_stored(input int trim);
        clear_records();
        pulse_start(1'b1, 6'(trim));
        wait_ready();
        check_stored(trim);
        summary();
    endtask

    // gray counter stopped at a carry
    // pulse falls margin after flip n, or before it for a negative margin; b_first low puts
    // channel A first
    task automatic count_to(input int n, input real margin, input bit b_first, input real flip_ns,
                            input real share);
        real lead, reset_ns;
        int  expected;
        base_values();
        model_params::set("half_period", 1.0e-9 * flip_ns);
        model_params::set("first_share", share);
        lead = model_equations::flip_time(n) + margin;
        model_equations::lead_by(b_first ? lead : -lead, 32);
        apply_values();
        expected = (margin > 0.0) ? n : n - 1;
        if (margin > 0.0)
            tally.case_name = $sformatf("counter carry, pulse after flip %0d by %.1f ns", n, margin);
        else
            tally.case_name = $sformatf("counter carry, pulse before flip %0d by %.1f ns", n, -margin);
        clear_records();
        pulse_start(1'b1, 6'd32);
        wait_ready();
        check_stored(32);
        summary();
        if (conversions.size() != 1)
            return;
        tally.check_count(conversions[0].flips, expected, "flips in pulse");
        tally.check_count(conversions[0].rises, (expected + 1) / 2, "rising flips in pulse");
        tally.check_count($signed(code), b_first ? expected : -expected, "code from the flips in pulse");
        tally.check(conversions[0].high_at_end == expected[0], "osc_clk level as pulse falls");
        if (expected[0]) begin
            reset_ns = 1.0e9 * model_equations::value("reset_delay");
            tally.check(conversions[0].last_high_ns > 0.0 && conversions[0].reset_ns > reset_ns - 0.001
                        && conversions[0].reset_ns < reset_ns + 0.001,
                        $sformatf("osc_clk falls at the latch reset, %.3f ns after pulse", conversions[0].reset_ns));
            if (margin > 0.0)
                tally.check(conversions[0].last_high_ns < flip_ns,
                            $sformatf("last osc_clk high is a runt, %.2f ns", conversions[0].last_high_ns));
        end
    endtask

    // states for a busy start and for a reset
    typedef struct {
        int    state;
        int    phase;
        int    converted;
        string name;
    } target_t;

    target_t targets[$];

    initial begin
        targets.push_back('{StatePower,   PhaseAny,    0, "power-up"});
        targets.push_back('{StateSettle,  PhaseBefore, 0, "calibrate"});
        targets.push_back('{StateConvert, PhaseBefore, 0, "offset before conversion"});
        targets.push_back('{StateHold,    PhaseBefore, 0, "hold"});
        targets.push_back('{StateRest,    PhaseBefore, 0, "rest"});
        targets.push_back('{StateSettle,  PhaseSearch, 2, "search settle"});
        targets.push_back('{StateConvert, PhaseSearch, 4, "search conversion"});
        targets.push_back('{StateHold,    PhaseSearch, 5, "search hold"});
        targets.push_back('{StateConvert, PhaseAfter,  0, "offset after conversion"});
        targets.push_back('{StateSettle,  PhaseFinal,  0, "convert settle"});
        targets.push_back('{StateConvert, PhaseFinal,  0, "final conversion"});
        targets.push_back('{StateRest,    PhaseFinal,  0, "final rest"});
    end

    initial begin
        int          reference_length, reference_fine, expected;
        logic [11:0] reference_code, held_code;
        logic [7:0]  reference_before, reference_after, held_before, held_after;

        base_values();
        reset_controller();

        // calibration over the trim range
        calibrate(5.2, "r_pair_b");
        calibrate(20.3, "gain_cal_b");
        calibrate(32.5, "r_pair_b");
        calibrate(47.9, "r_pair_b");
        calibrate(60.4, "r_pair_b");
        calibrate(-5.0, "r_pair_b");
        calibrate(68.0, "gain_cal_b");

        // counter carry
        count_to(127, 1.0, 1'b1, 16.4, 0.53);
        count_to(255, 1.0, 1'b1, 16.4, 0.53);
        count_to(511, 1.0, 1'b1, 8.2, 0.45);
        count_to(1023, 1.0, 1'b1, 4.1, 0.6);
        count_to(255, 1.0, 1'b0, 16.4, 0.53);
        count_to(128, 1.0, 1'b1, 16.4, 0.53);
        count_to(127, -0.5, 1'b1, 16.4, 0.53);
        count_to(128, -0.5, 1'b1, 16.4, 0.53);

        // cal_skip restarts
        base_values();
        tally.case_name = "cal_skip trim 0";
        convert_stored(0);
        tally.case_name = "cal_skip trim 63";
        convert_stored(63);
        tally.case_name = "cal_skip trim 17";
        convert_stored(17);
        tally.case_name = "cal_skip trim 44";
        convert_stored(44);
        model_params::set("r_b", 57.0e3);
        apply_values();
        tally.case_name = "cal_skip trim 29, r_b 5% low";
        convert_stored(29);
        tally.case_name = "calibration after cal_skip";
        base_values();
        model_equations::balance_at(12.3, "r_pair_b");
        apply_values();
        clear_records();
        pulse_start(1'b0, 6'd50);
        wait_ready();
        check_calibration(12.3);
        summary();

        // start while busy
        tally.case_name = "busy start reference";
        base_values();
        model_equations::balance_at(40.3, "r_pair_b");
        apply_values();
        clear_records();
        pulse_start(1'b0, '0);
        wait_ready();
        check_calibration(40.3);
        summary();
        reference_length = (ready_rises.size() == 1) ? ready_rises[0] - start_cycle : -1;
        reference_fine   = fine;
        reference_code   = code;
        reference_before = offset_before;
        reference_after  = offset_after;
        foreach (targets[t]) begin
            int first_start;
            tally.case_name = {"start while busy in ", targets[t].name};
            clear_records();
            pulse_start(1'b0, '0);
            first_start = start_cycle;
            wait_state(targets[t].state, targets[t].phase, targets[t].converted, targets[t].name);
            pulse_start(1'b1, 6'd7);
            start_cycle = first_start;
            cal_skip = 1'b0;
            wait_ready();
            check_calibration(40.3);
            tally.check_count(ready_rises.size() == 1 ? ready_rises[0] - start_cycle : -1, reference_length,
                        "cycles from start to ready");
            tally.check_count(fine, reference_fine, "fine against the undisturbed run");
            tally.check(code == reference_code && offset_before == reference_before && offset_after == reference_after,
                  "code and offsets of the undisturbed run");
        end

        // start rises while busy and stays high past ready
        tally.case_name = "start held high past ready";
        clear_records();
        pulse_start(1'b0, '0);
        wait_state(StateRest, PhaseFinal, 0, "final rest");
        @(negedge clk);
        start = 1'b1;
        wait_ready();
        repeat (50) @(negedge clk);
        start = 1'b0;
        repeat (5) @(negedge clk);
        tally.check_count(en_rises.size(), 1, "en_gen rises");
        tally.check_count(conversions.size(), 9, "conversions");
        tally.check(ready && !en_gen, "idle after ready");

        // reset in each state
        targets.push_back('{StateIdle, PhaseAny, 9, "idle"});
        foreach (targets[t]) begin
            tally.case_name = {"reset in ", targets[t].name};
            clear_records();
            pulse_start(1'b0, '0);
            wait_state(targets[t].state, targets[t].phase, targets[t].converted, targets[t].name);
            #(0.3 * ClockPeriod);
            rst_n = 1'b0;
            #0.001;
            tally.check(!run && !cal && !en_gen, "run, cal and en_gen low at once");
            tally.check(!ready, "ready low at once");
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            repeat (3) @(negedge clk);
            tally.check(!run && !cal && !en_gen && !ready, "outputs held low in reset");
            rst_n = 1'b1;
            repeat (20) @(negedge clk);
            tally.check(!run && !cal && !en_gen && !ready, "no sequence from a start in reset");
            clear_records();
            pulse_start(1'b0, '0);
            wait_ready();
            check_calibration(40.3);
        end

        // missing done in the final conversion
        tally.case_name = "conversion before the timeouts";
        base_values();
        convert_stored(44);
        tally.case_name = "timeout in the final conversion, channel A never crosses";
        held_code = code;
        model_params::set("leak_a", 1.0e-6);
        apply_values();
        clear_records();
        pulse_start(1'b1, 6'd32);
        wait_ready();
        check_timeout(1, held_code);
        tally.check_count(fine, 32, "fine keeps the stored trim");
        tally.check(conversions.size() == 1 && conversions[0].flips > 0, "the count ran on in the pulse");
        summary();

        tally.case_name = "timeout in the final conversion, neither channel crosses";
        model_params::set("leak_b", 1.0e-6);
        apply_values();
        clear_records();
        pulse_start(1'b1, 6'd17);
        wait_ready();
        check_timeout(1, held_code);
        tally.check(fault_falls.size() == 1 && fault_falls[0] == start_cycle, "fault falls at the start");
        tally.check_count(fine, 17, "fine keeps the stored trim");
        summary();

        tally.case_name = "conversion after a timeout";
        base_values();
        clear_records();
        pulse_start(1'b1, 6'd44);
        wait_ready();
        tally.check(fault_falls.size() == 1 && fault_falls[0] == start_cycle, "fault falls at the start");
        check_stored(44);
        tally.check_count($signed(code), $signed(held_code), "code of the same conversion before the timeouts");
        summary();

        // missing done in a calibration
        tally.case_name = "timeout in the offset before conversion";
        base_values();
        model_equations::balance_at(40.3, "r_pair_b");
        model_params::set("leak_b", 1.0e-6);
        apply_values();
        held_code   = code;
        held_before = offset_before;
        held_after  = offset_after;
        clear_records();
        pulse_start(1'b0, '0);
        wait_ready();
        check_timeout(1, held_code);
        tally.check_count(fine, 32, "fine at mid code");
        tally.check(offset_before == held_before && offset_after == held_after, "offsets held");
        summary();

        tally.case_name = "timeout in the fourth search step";
        base_values();
        model_equations::balance_at(12.3, "r_pair_b");
        apply_values();
        held_after = offset_after;
        expected   = model_equations::expected_count(32, 1'b1, 127);
        clear_records();
        pulse_start(1'b0, '0);
        drop_ramp_b(StateSettle, PhaseSearch, 4, "the fourth search step");
        tally.check_count(fine, 12, "fine before the fourth search step");
        wait_ready();
        check_timeout(5, held_code);
        tally.check_count(fine, 32, "fine at mid code");
        tally.check_count($signed(offset_before), expected, "offset_before");
        tally.check_count(offset_after, held_after, "offset_after held");
        summary();

        tally.case_name = "calibration after a search timeout";
        base_values();
        model_equations::balance_at(12.3, "r_pair_b");
        apply_values();
        clear_records();
        pulse_start(1'b0, '0);
        wait_ready();
        tally.check(fault_falls.size() == 1 && fault_falls[0] == start_cycle, "fault falls at the start");
        check_calibration(12.3);
        summary();

        tally.case_name = "timeout in the first search step";
        base_values();
        model_equations::balance_at(47.9, "r_pair_b");
        apply_values();
        held_code = code;
        clear_records();
        pulse_start(1'b0, '0);
        drop_ramp_b(StateSettle, PhaseSearch, 1, "the first search step");
        wait_ready();
        check_timeout(2, held_code);
        tally.check_count(fine, 32, "fine at mid code");
        summary();

        tally.case_name = "timeout in the offset after conversion";
        base_values();
        model_equations::balance_at(20.3, "r_pair_b");
        apply_values();
        held_code  = code;
        held_after = offset_after;
        clear_records();
        pulse_start(1'b0, '0);
        drop_ramp_b(StateSettle, PhaseAfter, 7, "the offset after conversion");
        wait_ready();
        check_timeout(8, held_code);
        tally.check_count(fine, 32, "fine at mid code");
        tally.check_count(offset_after, held_after, "offset_after held");
        summary();

        tally.case_name = "timeout in the final conversion of a calibration";
        base_values();
        model_equations::balance_at(20.3, "r_pair_b");
        apply_values();
        expected = model_equations::expected_count(20, 1'b1, 127);
        clear_records();
        pulse_start(1'b0, '0);
        drop_ramp_b(StateSettle, PhaseFinal, 8, "the final conversion");
        wait_ready();
        check_timeout(9, held_code);
        tally.check_count(fine, 20, "fine keeps the found trim");
        tally.check_count($signed(offset_after), expected, "offset_after");
        summary();

        tally.case_name = "calibration after a final timeout";
        base_values();
        model_equations::balance_at(20.3, "r_pair_b");
        apply_values();
        clear_records();
        pulse_start(1'b0, '0);
        wait_ready();
        tally.check(fault_falls.size() == 1 && fault_falls[0] == start_cycle, "fault falls at the start");
        check_calibration(20.3);
        summary();

        // edge of the clock range
        base_values();
        tally.case_name = "conversion before the clock range";
        convert_stored(44);
        slowest_conversion(1'b1);
        slowest_conversion(1'b0);

        // reset clears the fault
        tally.case_name = "reset after a timeout";
        model_params::set("leak_a", 1.0e-6);
        apply_values();
        clear_records();
        pulse_start(1'b1, 6'd32);
        wait_ready();
        tally.check(fault, "fault before the reset");
        #(0.3 * ClockPeriod);
        rst_n = 1'b0;
        #0.001;
        tally.check(!fault, "fault low at once");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        tally.check(!fault && !ready, "fault and ready low after the reset");

        $display("bench cycles %0d", cycle);
        $display("checks = %0d", tally.checks);
        $display("failures = %0d", tally.failures);
        foreach (tally.misses[i])
            $display("miss %s", tally.misses[i]);
        $finish;
    end

endmodule
