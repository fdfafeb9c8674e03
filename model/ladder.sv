`timescale 1ns / 1fs

// vlb of every fine code comes from the ladder bench, so step errors and switch resistance
// are the circuit's own
module ladder_model (
    input  logic       refresh,
    input  logic [5:0] fine,
    output real        vh,
    output real        vl,
    output real        vlb
);

    always @(fine or refresh) begin
        vh  = model_params::get("vh");
        vl  = model_params::get("vl");
        vlb = model_params::get($sformatf("vlb_%0d", fine));
    end

endmodule
