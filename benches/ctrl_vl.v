`timescale 1ns / 1ps

// vlnggen takes the ports in its own order and reads at most 32 bits a vector,
// so the controller is seen through one input and two output vectors, msb first
module ctrl_vl (
    input  wire [13:0] in,
    output wire [10:0] control,
    output wire [27:0] result
);

    ctrl u_ctrl (
        .clk(in[13]), .rst_n(in[12]), .start(in[11]), .cal_skip(in[10]), .trim_in(in[9:4]),
        .pulse(in[3]), .sign(in[2]), .done(in[1]), .osc_clk(in[0]),
        .en_gen(control[10]), .cal(control[9]), .run(control[8]), .fine(control[7:2]), .ready(control[1]),
        .fault(control[0]),
        .code(result[27:16]), .offset_before(result[15:8]), .offset_after(result[7:0])
    );

endmodule
