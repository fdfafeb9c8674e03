`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real ClockPeriod = 100.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        cal_skip = 1'b0;
    logic [5:0]  trim_in = 6'd0;
    logic        pulse = 1'b0;
    logic        sign = 1'b0;
    logic        done = 1'b0;
    logic        osc_clk = 1'b0;
    logic        en_gen, cal, run, ready, fault;
    logic [5:0]  fine;
    logic [11:0] code;
    logic [7:0]  offset_before, offset_after;

    ctrl controller (.*);

    always #(ClockPeriod / 2) clk = !clk;

    int unknowns = 0;

    task automatic count_bits(input string name, input logic [63:0] bits, input int width, input string moment);
        for (int i = 0; i < width; i++)
            if ($isunknown(bits[i])) begin
                unknowns++;
                $display("unknown %s[%0d] %s", name, i, moment);
            end
    endtask

    task automatic count_unknowns(input string moment);
        count_bits("en_gen", {63'd0, en_gen}, 1, moment);
        count_bits("cal", {63'd0, cal}, 1, moment);
        count_bits("run", {63'd0, run}, 1, moment);
        count_bits("fine", {58'd0, fine}, 6, moment);
        count_bits("code", {52'd0, code}, 12, moment);
        count_bits("offset_before", {56'd0, offset_before}, 8, moment);
        count_bits("offset_after", {56'd0, offset_after}, 8, moment);
        count_bits("ready", {63'd0, ready}, 1, moment);
        count_bits("fault", {63'd0, fault}, 1, moment);
    endtask

    // the first checks follow clock edges, which apply the reset even if the initial low rst_n
    // gave no edge
    initial begin
        repeat (2) @(posedge clk);
        #(ClockPeriod / 4);
        count_unknowns("two cycles into reset");
        repeat (3) @(posedge clk);
        #(ClockPeriod / 4);
        count_unknowns("five cycles into reset");

        @(negedge clk);
        rst_n = 1'b1;
        #1;
        count_unknowns("as reset ends");
        @(posedge clk);
        #1;
        count_unknowns("one cycle after reset");
        repeat (10) @(posedge clk);
        #1;
        count_unknowns("eleven cycles after reset");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
