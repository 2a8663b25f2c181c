// ----------------------------------------------------------------------------
// nukcore_segment.sv   coarse code and fine count of the DAC
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module nukcore_segment (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    input  logic [10:0] code_next,
    output logic [10:0] coarse,
    output logic [3:0]  count
);

    localparam logic [3:0] CENTRE = 4'd4;
    localparam logic [3:0] FULL   = 4'd8;

    // Centred split, with the count taking the rest below code 4
    logic [10:0] centred;
    logic [11:0] offset;
    logic        in_range;
    logic [10:0] coarse_next;

    assign centred     = code_next >= 11'(CENTRE) ? code_next - 11'(CENTRE) : '0;
    assign offset      = {1'b0, code_next} - {1'b0, coarse};
    assign in_range    = code_next >= coarse && offset <= 12'(FULL);
    assign coarse_next = hold && in_range ? coarse : centred;

    // Both registers take the modulator's next code on its own edge, so
    // coarse + count equals the modulator's code in every cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse <= '0;
            count  <= '0;
        end else begin
            coarse <= coarse_next;
            count  <= 4'(code_next - coarse_next);
        end
    end

endmodule
