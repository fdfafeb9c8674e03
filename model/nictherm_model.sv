`timescale 1ns / 1fs

// front end: ladder, three generators' channels, core and oscillator
// Generator O is carried by the oscillator's half period, which its bench measures with it.
module nictherm_model (
    input  logic       refresh,
    input  logic       en_gen,
    input  logic       cal,
    input  logic       run,
    input  logic [5:0] fine,
    output logic       pulse,
    output logic       sign,
    output logic       done,
    output logic       osc_clk,
    output real        pulse_ns
);

    real vh, vl, vlb, current_a, current_b;

    ladder_model ladder (.refresh, .fine, .vh, .vl, .vlb);

    gen_model #(.CHANNEL("a")) gen_a (
        .refresh, .en(en_gen), .cal, .v_high(vh), .v_low(vl), .current(current_a)
    );

    gen_model #(.CHANNEL("b")) gen_b (
        .refresh, .en(en_gen), .cal, .v_high(vh), .v_low(vlb), .current(current_b)
    );

    core_model core (.run, .current_a, .current_b, .pulse, .sign, .done, .pulse_ns);

    osc_model osc (.en(pulse), .osc_clk);

endmodule
