`timescale 1ns / 1fs

// t = C V_th / i + t_d,  i = k I - I_leak,  C = C_0 + C_c (1 - i_o / i),  t_d = d_0 + d_1 / i
// k is the mirror's ratio averaged over the ramp from 0 V to the threshold, and I_leak is the
// ramp node's leakage at the threshold. C_c couples the two ramp nodes, so a node rising faster
// than the other (i_o is the other channel's i) sees more capacitance. t_d is the time from
// run's edge to the inverter's output that the charge does not account for. The ramps start
// when run rises and are reset when it falls. The latch takes the first crossing, so sign is
// high when B crosses first.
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
    real  ramp_a_ns, ramp_b_ns, charging_a, charging_b;

    function automatic real ramp_current(input string channel, input real current);
        return model_params::get({"mirror_", channel}) * current - model_params::get({"leak_", channel});
    endfunction

    function automatic real ramp_ns(input string channel, input real own, input real other);
        real capacitance, delay;
        if (own <= 0.0)
            return 1.0e9;
        capacitance = model_params::get({"cap_", channel})
                    + model_params::get({"couple_", channel}) * (1.0 - other / own);
        delay = model_params::get({"delay_", channel}) + model_params::get({"delay_slope_", channel}) / own;
        return 1.0e9 * (capacitance * model_params::get({"vth_", channel}) / own + delay);
    endfunction

    always @(posedge run) begin : ramps
        int  id;
        id        = ++ramp_id;
        charging_a = ramp_current("a", current_a);
        charging_b = ramp_current("b", current_b);
        ramp_a_ns  = ramp_ns("a", charging_a, charging_b);
        ramp_b_ns  = ramp_ns("b", charging_b, charging_a);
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
