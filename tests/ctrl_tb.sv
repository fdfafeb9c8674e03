`timescale 1ns / 1ps

module ctrl_tb;

    localparam real ClockPeriod = 100.0;
    localparam int  ReadyLimit  = 4000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        cal_skip = 1'b0;
    logic [5:0]  trim_in = '0;
    logic        pulse = 1'b0;
    logic        sign = 1'b0;
    logic        done = 1'b0;
    logic        osc_clk = 1'b0;
    logic        en_gen, cal, run, ready, fault;
    logic [5:0]  fine;
    logic [11:0] code;
    logic [7:0]  offset_before, offset_after;

    ctrl dut (.*);

    always #(ClockPeriod / 2) clk = !clk;

    // front end stand-in
    // channel A crosses at ramp_ns. channel B leads it by skew_ns in convert
    // mode plus step_ns for every code of fine below balance.
    real ramp_ns   = 8000.0;
    real balance   = 32.0;
    real step_ns   = 8.0;
    real skew_ns   = 0.0;
    real flip_ns   = 14.0;
    bit  drop_done = 1'b0;
    bit  manual    = 1'b0;

    function automatic real lead_ns(input int code_value, input bit calibrating);
        return (calibrating ? 0.0 : skew_ns) + (balance - code_value) * step_ns;
    endfunction

    always @(posedge run) begin : ramps
        real lead, first, second;
        if (!manual) begin
            lead   = lead_ns(fine, cal);
            first  = (lead > 0.0) ? ramp_ns - lead : ramp_ns;
            second = (lead > 0.0) ? ramp_ns : ramp_ns - lead;
            #(first);
            pulse = (lead != 0.0);
            sign  = (lead > 0.0);
            #(second - first);
            pulse = 1'b0;
            done  = !drop_done;
        end
    end

    always @(negedge run) begin
        disable ramps;
        pulse = 1'b0;
        done  = 1'b0;
        sign  = 1'b0;
    end

    // the latch flips half a flip after enable and every flip after that
    always @(posedge pulse) begin : oscillator
        if (!manual) begin
            #(flip_ns / 2);
            forever begin
                osc_clk = !osc_clk;
                #(flip_ns);
            end
        end
    end

    // en low resets the latch, so osc_clk falls once more after the pulse
    always @(negedge pulse)
        if (!manual) begin
            disable oscillator;
            osc_clk = 1'b0;
        end

    // reference model
    function automatic int edges(input real width);
        return (width > flip_ns / 2) ? $rtoi((width - flip_ns / 2) / flip_ns) + 1 : 0;
    endfunction

    function automatic int signed_count(input real lead);
        return (lead > 0.0) ? edges(lead) : -edges(-lead);
    endfunction

    function automatic int saturate(input int value, input int limit);
        return (value > limit) ? limit : (value < -limit) ? -limit : value;
    endfunction

    function automatic int search(input int dummy);
        int result;
        result = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            if (lead_ns(result | (1 << bit_index), 1'b1) > 0.0)
                result = result | (1 << bit_index);
        return result;
    endfunction

    // monitors
    int  conversions = 0;
    int  fine_waits_short = 0;
    int  rests_short = 0;
    int  cal_rises = 0;
    int  en_gen_falls = 0;
    real fine_time = 0.0;
    real run_fall_time = -1.0e9;
    real run_rise_time = 0.0;
    real en_gen_time = 0.0;
    real cal_time = 0.0;
    real first_run_time = 0.0;

    always @(fine)
        fine_time = $realtime;

    always @(posedge run) begin
        if (conversions == 0)
            first_run_time = $realtime;
        conversions++;
        run_rise_time = $realtime;
        if ($realtime - fine_time < 100 * ClockPeriod - 1.0)
            fine_waits_short++;
        if ($realtime - run_fall_time < 10 * ClockPeriod - 1.0)
            rests_short++;
    end

    always @(negedge run)
        run_fall_time = $realtime;

    always @(posedge en_gen)
        en_gen_time = $realtime;

    always @(negedge en_gen) begin
        #1;
        if (rst_n && !ready)
            en_gen_falls++;
    end

    always @(posedge cal) begin
        cal_rises++;
        cal_time = $realtime;
    end

    // checks
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic check_value(input int actual, input int expected, input string name);
        if (actual == expected) begin
            passed++;
            $display("PASS %s = %0d", name, actual);
        end else begin
            failed++;
            $display("FAIL %s = %0d, expected %0d", name, actual, expected);
        end
    endtask

    task automatic clear_monitors();
        conversions      = 0;
        fine_waits_short = 0;
        rests_short      = 0;
        cal_rises        = 0;
        en_gen_falls     = 0;
    endtask

    task automatic pulse_start(input bit skip, input logic [5:0] trim);
        @(negedge clk);
        cal_skip = skip;
        trim_in  = trim;
        start    = 1'b1;
        repeat (2) @(negedge clk);
        start    = 1'b0;
        cal_skip = 1'b0;
    endtask

    task automatic wait_ready(output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < ReadyLimit && !seen; cycle++) begin
            @(posedge clk);
            #1;
            seen = ready;
        end
    endtask

    task automatic check_known(input string name);
        check(^{en_gen, cal, run, fine, code, offset_before, offset_after, ready, fault} !== 1'bx, name);
    endtask

    // whole calibration against the reference model
    task automatic calibrate(input string name, input real balance_code, input real step, input real skew);
        int expected_fine;
        bit seen;
        balance = balance_code;
        step_ns = step;
        skew_ns = skew;
        expected_fine = search(0);
        clear_monitors();
        pulse_start(1'b0, 6'd0);
        check(!ready, {name, " ready low while busy"});
        wait_ready(seen);
        check(seen, {name, " ready"});
        check_value(fine, expected_fine, {name, " fine"});
        check_value($signed(offset_before),
                    saturate(signed_count(lead_ns(32, 1'b1)), 127), {name, " offset_before"});
        check_value($signed(offset_after),
                    saturate(signed_count(lead_ns(expected_fine, 1'b1)), 127), {name, " offset_after"});
        check_value($signed(code), saturate(signed_count(lead_ns(expected_fine, 1'b0)), 2047),
                    {name, " code"});
        check(code[11] == (lead_ns(expected_fine, 1'b0) < -flip_ns / 2), {name, " code sign"});
        check_value(conversions, 9, {name, " conversions"});
        check_value(fine_waits_short, 0, {name, " runs within 100 cycles of a fine change"});
        check_value(rests_short, 0, {name, " rests under 10 cycles"});
        check_value(cal_rises, 1, {name, " cal rises"});
        check_value($rtoi((cal_time - en_gen_time) / ClockPeriod + 0.5), 200, {name, " power-up cycles"});
        check_value($rtoi((first_run_time - cal_time) / ClockPeriod + 0.5), 150, {name, " calibrate cycles"});
        check(!cal && !en_gen && !run, {name, " idle outputs low"});
        check(!fault, {name, " no fault"});
    endtask

    // one conversion from a stored code
    task automatic convert_stored(input string name, input logic [5:0] trim, input real skew);
        bit seen;
        balance = 32.0;
        skew_ns = skew;
        clear_monitors();
        pulse_start(1'b1, trim);
        check_value(fine, trim, {name, " fine loaded from trim_in"});
        wait_ready(seen);
        check(seen, {name, " ready"});
        check_value(fine, trim, {name, " fine held"});
        check_value(conversions, 1, {name, " conversions"});
        check_value(cal_rises, 0, {name, " cal rises"});
        check_value(fine_waits_short, 0, {name, " runs within 100 cycles of a fine change"});
        check_value($rtoi((first_run_time - en_gen_time) / ClockPeriod + 0.5), 350,
                    {name, " cycles to run"});
        check_value($signed(code), saturate(signed_count(lead_ns(trim, 1'b0)), 2047), {name, " code"});
        check(!fault, {name, " no fault"});
    endtask

    // gray counter stopped at a carry
    // rises full periods, then a runt rise that pulse cuts before its fall
    task automatic count_by_hand(input string name, input int rises, input bit runt, input bit early);
        logic [11:0] previous, change;
        bit seen;
        manual = 1'b1;
        pulse_start(1'b1, 6'd32);
        @(posedge run);
        #(3000.0);
        pulse = 1'b1;
        sign  = early;
        repeat (rises) begin
            #(flip_ns);
            osc_clk = 1'b1;
            #(flip_ns);
            osc_clk = 1'b0;
        end
        previous = dut.gray_rise;
        if (runt) begin
            #(flip_ns);
            osc_clk = 1'b1;
            #(0.2);
        end else
            #(flip_ns / 2);
        pulse = 1'b0;
        osc_clk = 1'b0;
        // icarus miscounts $countones of an expression, so count a variable
        change = previous ^ dut.gray_rise;
        check_value($countones(change), runt ? 1 : 0, {name, " gray bits changed by the last edge"});
        #(1000.0);
        done = 1'b1;
        wait_ready(seen);
        check(seen, {name, " ready"});
        check_value($signed(code), early ? 2 * rises + runt : -(2 * rises + runt), {name, " code"});
        manual = 1'b0;
    endtask

    initial begin
        bit   seen;
        int   reference_fine;
        logic [11:0] reference_code;
        logic [7:0]  reference_before, reference_after;

        #(3.5 * ClockPeriod);
        check_known("reset outputs known");
        check(!en_gen && !cal && !run && !ready && !fault, "reset outputs low");
        rst_n = 1'b1;
        repeat (5) @(posedge clk);

        // calibration
        calibrate("balance 20.3", 20.3, 8.0, 900.0);
        calibrate("balance 47.9", 47.9, 8.0, -700.0);
        calibrate("balance 32.5", 32.5, 8.0, 40.0);
        calibrate("balance below 0", -3.0, 60.0, 3000.0);
        calibrate("balance above 63", 66.0, 60.0, -4000.0);

        // stored code
        convert_stored("cal_skip trim 40", 6'd40, 1500.0);
        convert_stored("cal_skip trim 9", 6'd9, -2500.0);
        ramp_ns = 30000.0;
        convert_stored("cal_skip saturated", 6'd32, 29000.0);
        ramp_ns = 8000.0;

        // missing done in the final conversion
        reference_code = code;
        drop_done = 1'b1;
        clear_monitors();
        skew_ns = 650.0;
        pulse_start(1'b1, 6'd32);
        check(!fault, "timeout fault clear at start");
        wait_ready(seen);
        check(seen, "timeout ready");
        check_value($rtoi((run_fall_time - run_rise_time) / ClockPeriod + 0.5), 402, "timeout run cycles");
        check(fault, "timeout fault");
        check_value(code, reference_code, "timeout code kept");
        check_value(fine, 32, "timeout fine kept");
        check(!run && !cal && !en_gen, "timeout idle outputs low");
        drop_done = 1'b0;
        convert_stored("after a timeout", 6'd40, 1500.0);

        // missing done in the first search step
        balance = 20.3;
        step_ns = 8.0;
        skew_ns = 900.0;
        reference_code = code;
        clear_monitors();
        pulse_start(1'b0, 6'd0);
        @(posedge run);
        @(posedge run);
        drop_done = 1'b1;
        wait_ready(seen);
        drop_done = 1'b0;
        check(seen, "search timeout ready");
        check_value(conversions, 2, "search timeout conversions");
        check(fault, "search timeout fault");
        check_value(fine, 32, "search timeout fine at mid code");
        check_value($signed(offset_before), saturate(signed_count(lead_ns(32, 1'b1)), 127),
                    "search timeout offset_before");
        check_value(code, reference_code, "search timeout code kept");
        check(!run && !cal && !en_gen, "search timeout idle outputs low");

        // reset clears the fault
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(!fault, "reset clears fault");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        calibrate("balance 20.3 after a search timeout", 20.3, 8.0, 900.0);

        // start while busy
        balance = 47.9;
        step_ns = 8.0;
        skew_ns = -700.0;
        clear_monitors();
        pulse_start(1'b0, 6'd0);
        repeat (3) @(posedge run);
        pulse_start(1'b1, 6'd5);
        @(negedge run);
        pulse_start(1'b0, 6'd0);
        wait_ready(seen);
        check(seen, "busy start ready");
        check_value(conversions, 9, "busy start conversions");
        check_value(en_gen_falls, 0, "busy start en_gen falls");
        check_value(cal_rises, 1, "busy start cal rises");
        check_value(fine, search(0), "busy start fine");
        reference_fine   = fine;
        reference_code   = code;
        reference_before = offset_before;
        reference_after  = offset_after;

        // reset in the search
        clear_monitors();
        balance = 20.3;
        pulse_start(1'b0, 6'd0);
        repeat (4) @(posedge run);
        #(2000.0);
        rst_n = 1'b0;
        #1;
        check(!run && !cal && !en_gen && !ready, "reset aborts with run, cal and en_gen low");
        check_known("reset abort outputs known");
        check_value(fine, 32, "reset abort fine");
        check_value(dut.gray_rise, 0, "reset abort rise counter clear");
        check_value(dut.gray_fall, 0, "reset abort fall counter clear");
        repeat (3) @(posedge clk);
        check(!run && !cal && !en_gen && !ready && !pulse && !done, "reset held idle");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        check(!en_gen && !ready, "no restart after reset");
        balance = 47.9;
        clear_monitors();
        pulse_start(1'b0, 6'd0);
        wait_ready(seen);
        check(seen, "after reset ready");
        check_value(fine, reference_fine, "after reset fine");
        check_value(code, reference_code, "after reset code");
        check_value(offset_before, reference_before, "after reset offset_before");
        check_value(offset_after, reference_after, "after reset offset_after");
        check_value(conversions, 9, "after reset conversions");

        // gray carry
        count_by_hand("carry runt 127 to 128", 127, 1'b1, 1'b1);
        count_by_hand("carry stop at 127", 127, 1'b0, 1'b0);
        count_by_hand("carry runt 255 to 256", 255, 1'b1, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
