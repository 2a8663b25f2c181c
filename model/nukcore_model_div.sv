// ----------------------------------------------------------------------------
// nukcore_model_div.sv   div2 and the /M counter
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_model_div (
    input  logic       osc,
    input  logic [2:0] m,
    output logic       fb
);

    import nukcore_model_params::*;

    // The count runs in ring cycles. fb rises at count 0 and falls at count M,
    // and the modulus is sampled one div2 period ahead of the load, as in divcnt.
    int count          = 0;
    int modulus        = 8;
    int loaded_modulus = 8;

    initial fb = 1'b0;

    always @(posedge osc) begin
        if (count == 0) begin
            modulus = loaded_modulus;
            fb <= #(div_delay_s * 1.0e9) 1'b1;
        end else if (count == modulus) begin
            fb <= #(div_delay_s * 1.0e9) 1'b0;
        end

        if (count == 2 * modulus - 2 && !$isunknown(m))
            loaded_modulus = int'(m) + 1;
        count = count >= 2 * modulus - 1 ? 0 : count + 1;
    end

endmodule
