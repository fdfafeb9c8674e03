`timescale 1ns / 1ps

// TimeoutCycles must cover the slowest conversion from run to done at the clock in use, plus the
// two cycles of the done synchroniser. The default of 400 suits the 10 MHz bench clock.
module ctrl #(
    parameter int TimeoutCycles = 400
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cal_skip,
    input  logic [5:0]  trim_in,
    input  logic        pulse,
    input  logic        sign,
    input  logic        done,
    input  logic        osc_clk,
    output logic        en_gen,
    output logic        cal,
    output logic        run,
    output logic [5:0]  fine,
    output logic [11:0] code,
    output logic [7:0]  offset_before,
    output logic [7:0]  offset_after,
    output logic        ready,
    output logic        fault
);

    localparam int PowerCycles   = 200;
    localparam int SettleCycles  = 150;
    localparam int FineCycles    = 100;
    localparam int HoldCycles    = 2;
    localparam int RestCycles    = 10;

    // the timer holds the longest wait, the time-out or the power-up
    localparam int LongestWait = (TimeoutCycles > PowerCycles) ? TimeoutCycles : PowerCycles;
    localparam int TimerWidth  = $clog2(LongestWait);

    localparam logic [5:0] FineMid = 6'd32;

    typedef enum logic [2:0] {
        Idle,
        Power,
        Settle,
        Convert,
        Hold,
        Rest
    } state_t;

    typedef enum logic [1:0] {
        OffsetBefore,
        Search,
        OffsetAfter,
        Final
    } phase_t;

    function automatic logic [11:0] gray_to_binary(input logic [11:0] value);
        logic [11:0] result;
        result[11] = value[11];
        for (int i = 10; i >= 0; i--)
            result[i] = result[i + 1] ^ value[i];
        return result;
    endfunction

    function automatic logic [11:0] binary_to_gray(input logic [11:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [11:0] signed_code(input logic positive, input logic [12:0] count);
        logic [11:0] magnitude;
        magnitude = (count > 13'd2047) ? 12'd2047 : count[11:0];
        return positive ? magnitude : -magnitude;
    endfunction

    function automatic logic [7:0] signed_offset(input logic positive, input logic [12:0] count);
        logic [7:0] magnitude;
        magnitude = (count > 13'd127) ? 8'd127 : count[7:0];
        return positive ? magnitude : -magnitude;
    endfunction

    // flip counters
    // osc_clk toggles at every flip of the oscillator's latch and both edges count.
    // each edge has its own gray counter, so a runt last edge moves the sum by at
    // most one. pulse gates both, because en falling resets the latch and can take
    // osc_clk low once more after the pulse. run low holds them clear.
    logic [11:0] gray_rise, gray_fall;

    always_ff @(posedge osc_clk or negedge run)
        if (!run)
            gray_rise <= '0;
        else if (pulse)
            gray_rise <= binary_to_gray(gray_to_binary(gray_rise) + 12'd1);

    always_ff @(negedge osc_clk or negedge run)
        if (!run)
            gray_fall <= '0;
        else if (pulse)
            gray_fall <= binary_to_gray(gray_to_binary(gray_fall) + 12'd1);

    logic [12:0] count;

    assign count = {1'b0, gray_to_binary(gray_rise)} + {1'b0, gray_to_binary(gray_fall)};

    // done synchroniser
    logic done_meta, done_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            done_meta <= 1'b0;
            done_sync <= 1'b0;
        end else begin
            done_meta <= done;
            done_sync <= done_meta;
        end

    // start edge
    logic start_last;
    logic start_rise;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            start_last <= 1'b0;
        else
            start_last <= start;

    assign start_rise = start && !start_last;

    // sequencer
    state_t      state;
    phase_t      phase;
    logic [TimerWidth-1:0] timer;
    logic [5:0]  trial;
    logic        early;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= Idle;
            phase         <= OffsetBefore;
            timer         <= '0;
            trial         <= '0;
            early         <= 1'b0;
            en_gen        <= 1'b0;
            cal           <= 1'b0;
            run           <= 1'b0;
            fine          <= FineMid;
            code          <= '0;
            offset_before <= '0;
            offset_after  <= '0;
            ready         <= 1'b0;
            fault         <= 1'b0;
        end else begin
            if (timer != 0)
                timer <= timer - 1'b1;

            case (state)
                Idle:
                    if (start_rise) begin
                        ready  <= 1'b0;
                        fault  <= 1'b0;
                        en_gen <= 1'b1;
                        timer  <= TimerWidth'(PowerCycles - 1);
                        state  <= Power;
                        if (cal_skip) begin
                            phase <= Final;
                            fine  <= trim_in;
                        end else begin
                            phase <= OffsetBefore;
                            fine  <= FineMid;
                        end
                    end

                Power:
                    if (timer == 0) begin
                        cal   <= (phase == OffsetBefore);
                        timer <= TimerWidth'(SettleCycles - 1);
                        state <= Settle;
                    end

                Settle:
                    if (timer == 0) begin
                        run   <= 1'b1;
                        timer <= TimerWidth'(TimeoutCycles - 1);
                        state <= Convert;
                    end

                // a missing done ends the conversion at the timeout and raises fault
                Convert:
                    if (done_sync || timer == 0) begin
                        fault <= !done_sync;
                        timer <= TimerWidth'(HoldCycles - 1);
                        state <= Hold;
                    end

                // a high fault here is always the ending conversion's own, since the first timeout
                // ends the sequence
                Hold:
                    if (timer == 0) begin
                        early <= sign;
                        if (!fault)
                            case (phase)
                                OffsetBefore: offset_before <= signed_offset(sign, count);
                                OffsetAfter:  offset_after  <= signed_offset(sign, count);
                                Final:        code          <= signed_code(sign, count);
                                default:      ;
                            endcase
                        run   <= 1'b0;
                        timer <= TimerWidth'(RestCycles - 1);
                        state <= Rest;
                    end

                // a timeout ends the sequence after its rest, with ready high and no new result. A
                // calibration stops its search there and leaves fine at mid code, because a trim
                // found on ramps that stop crossing means nothing.
                Rest:
                    if (timer == 0 && fault) begin
                        cal    <= 1'b0;
                        en_gen <= 1'b0;
                        ready  <= 1'b1;
                        state  <= Idle;
                        if (phase != Final)
                            fine <= FineMid;
                    end else if (timer == 0) begin
                        timer <= TimerWidth'(FineCycles - 1);
                        state <= Settle;
                        case (phase)
                            OffsetBefore: begin
                                trial <= 6'b100000;
                                fine  <= 6'b100000;
                                phase <= Search;
                            end

                            // keep the trial bit while channel B is early
                            Search: begin
                                fine  <= (early ? fine : fine & ~trial) | (trial >> 1);
                                trial <= trial >> 1;
                                if (trial[0])
                                    phase <= OffsetAfter;
                            end

                            OffsetAfter: begin
                                cal   <= 1'b0;
                                timer <= TimerWidth'(SettleCycles - 1);
                                phase <= Final;
                            end

                            Final: begin
                                en_gen <= 1'b0;
                                ready  <= 1'b1;
                                state  <= Idle;
                            end
                        endcase
                    end

                default:
                    state <= Idle;
            endcase
        end

endmodule
