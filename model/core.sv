`timescale 1ns / 1fs

// t = C V_th / (k I - I_leak)
// k is the mirror's ratio averaged over the ramp from 0 V to the threshold, and I_leak is the
// ramp node's leakage at the threshold. The ramps start when run rises and are reset when it
// falls. The latch takes the first crossing, so sign is high when B crosses first.
module core_model (
    input  logic run,
    input  real  current_a,
    input  real  current_b,
    output logic pulse,
    output logic sign,
    output logic done,
    output real  pulse_ns
);

    logic crossed_a = 1'b0;
    logic crossed_b = 1'b0;
    int   ramp_id = 0;
    real  ramp_a_ns, ramp_b_ns;

    function automatic real ramp_ns(input string channel, input real current);
        real ramp_current;
        ramp_current = model_params::get({"mirror_", channel}) * current
                     - model_params::get({"leak_", channel});
        if (ramp_current <= 0.0)
            return 1.0e9;
        return 1.0e9 * model_params::get({"cap_", channel}) * model_params::get({"vth_", channel})
             / ramp_current;
    endfunction

    always @(posedge run) begin : ramps
        int  id;
        id        = ++ramp_id;
        ramp_a_ns = ramp_ns("a", current_a);
        ramp_b_ns = ramp_ns("b", current_b);
        pulse_ns  = ramp_a_ns - ramp_b_ns;
        fork
            begin
                #(ramp_a_ns);
                if (id == ramp_id && run)
                    crossed_a = 1'b1;
            end
            begin
                #(ramp_b_ns);
                if (id == ramp_id && run)
                    crossed_b = 1'b1;
            end
        join_none
    end

    always @(negedge run) begin
        ramp_id++;
        crossed_a = 1'b0;
        crossed_b = 1'b0;
    end

    // edge-order latch, reset with the ramps
    always @(posedge crossed_a or posedge crossed_b or negedge run)
        if (!run)
            sign <= 1'b0;
        else if (!(crossed_a && crossed_b))
            sign <= crossed_b;

    assign pulse = run && (crossed_a ^ crossed_b);
    assign done  = crossed_a && crossed_b;

endmodule
