`timescale 1ns / 1fs

// every latch flip toggles osc_clk, one flip every half period
// The first flip comes first_share of a flip after en rises, because ramp A starts from its
// preset. When en falls the flips stop, and the latch reset takes osc_clk low reset_delay later.
module osc_model (
    input  logic en,
    output logic osc_clk
);

    int enable_id = 0;

    initial osc_clk = 1'b0;

    always @(posedge en) begin : flips
        int  id;
        real flip_ns;
        id      = ++enable_id;
        flip_ns = 1.0e9 * model_params::get("half_period");
        #(model_params::get("first_share") * flip_ns);
        while (id == enable_id && en) begin
            osc_clk = !osc_clk;
            #(flip_ns);
        end
    end

    always @(negedge en) begin : reset
        int id;
        id = ++enable_id;
        #(1.0e9 * model_params::get("reset_delay"));
        if (id == enable_id)
            osc_clk = 1'b0;
    end

endmodule
