`timescale 1ns / 1fs

// I = gain (v_high - v_low) / R
// gain is the forced voltage over the reference, which holds the loop's offset and gain
// error. cal puts the channel on its half of the rppd pair.
module gen_model #(
    parameter string CHANNEL = "a"
) (
    input  logic refresh,
    input  logic en,
    input  logic cal,
    input  real  v_high,
    input  real  v_low,
    output real  current
);

    real gain, resistance;

    always @(en or cal or v_high or v_low or refresh) begin
        if (cal) begin
            gain       = model_params::get({"gain_cal_", CHANNEL});
            resistance = model_params::get({"r_pair_", CHANNEL});
        end else begin
            gain       = model_params::get({"gain_", CHANNEL});
            resistance = model_params::get({"r_", CHANNEL});
        end
        current = en ? gain * (v_high - v_low) / resistance : 0.0;
    end

endmodule
