`timescale 1ns / 1fs

// the controller on the model for one start: a calibration, or with +cal_skip a conversion from
// +trim=; prints the controller's results and the last conversion's pulse
module model_run;

    localparam real ClockPeriod = 100.0;
    localparam int  CycleLimit  = 20000;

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
    int          trim, cycles;

    ctrl controller (.*);

    nictherm_model front_end (.*);

    always #(ClockPeriod / 2) clk = !clk;

    // each conversion's code and decision, for the search record
    always @(negedge run)
        $display("conversion fine = %0d cal = %0d sign = %0d pulse_ns = %.3f", fine, cal, sign, pulse_ns);

    initial begin
        if ($test$plusargs("cal_skip")) begin
            if (!$value$plusargs("trim=%d", trim))
                $fatal(1, "model: +cal_skip needs +trim=");
            cal_skip = 1'b1;
            trim_in  = 6'(trim);
        end

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        cycles = 0;
        while (!ready && cycles < CycleLimit) begin
            @(negedge clk);
            cycles++;
        end
        if (!ready)
            $fatal(1, "model: no ready within %0d cycles", CycleLimit);

        $display("trim = %0d", fine);
        $display("offset_before = %0d", $signed(offset_before));
        $display("offset_after = %0d", $signed(offset_after));
        $display("code = %0d", $signed(code));
        $display("fault = %0d", fault);
        $display("pulse_ns = %.6f", pulse_ns);
        $display("ramp_a_ns = %.6f", front_end.core.ramp_a_ns);
        $display("ramp_b_ns = %.6f", front_end.core.ramp_b_ns);
        $display("half_period_ns = %.6f", 1.0e9 * model_params::get("half_period"));
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
