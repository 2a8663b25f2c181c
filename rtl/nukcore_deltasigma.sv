// ----------------------------------------------------------------------------
// nukcore_deltasigma.sv   first-order delta-sigma for the DAC code
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module nukcore_deltasigma (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [20:0] level,
    output logic [10:0] code,
    output logic [10:0] code_next
);

    // Error feedback on the fraction
    logic [9:0]  residue;
    logic [10:0] sum;

    assign sum       = {1'b0, residue} + {1'b0, level[9:0]};
    assign code_next = level[20:10] + {10'd0, sum[10]};

    // The caller keeps level at or below 2047.0, so the carry can never wrap the code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            code    <= '0;
        end else begin
            residue <= sum[9:0];
            code    <= code_next;
        end
    end

endmodule
