// ----------------------------------------------------------------------------
// nukcore_model_outbuf.sv   output buffer with retimed enable
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_model_outbuf (
    input  logic osc,
    input  logic en,
    output logic clk_out
);

    logic enable_meta = 1'b0;
    logic gate        = 1'b0;

    // Enable retimed on the falling edge, so every pulse on clk_out is whole
    always @(negedge osc) begin
        enable_meta <= en;
        gate        <= enable_meta;
    end

    assign clk_out = osc && gate;

endmodule
