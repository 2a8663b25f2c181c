// ----------------------------------------------------------------------------
// nukcore_model_pfd.sv   tri-state phase-frequency detector
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_model_pfd (
    input  logic ref_clk,
    input  logic fb,
    output logic up,
    output logic dn
);

    import nukcore_model_params::*;

    logic ref_delayed = 1'b0;
    logic fb_delayed  = 1'b0;
    logic clearing    = 1'b0;
    logic overlap;

    initial begin
        up = 1'b0;
        dn = 1'b0;
    end

    assign overlap = up && dn;

    always @(ref_clk) ref_delayed <= #(pfd_delay_s * 1.0e9) ref_clk;
    always @(fb)      fb_delayed  <= #(pfd_delay_s * 1.0e9) fb;

    // Edges that arrive during the reset pulse are lost, as in the flip-flops
    always @(posedge ref_delayed) if (!clearing) up = 1'b1;
    always @(posedge fb_delayed)  if (!clearing) dn = 1'b1;

    always @(posedge overlap) begin
        clearing = 1'b1;
        #(pfd_reset_s * 1.0e9);
        up       = 1'b0;
        dn       = 1'b0;
        clearing = 1'b0;
    end

endmodule
