// ----------------------------------------------------------------------------
// nukcore_divider.sv   restoring divider, one quotient bit a cycle
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module nukcore_divider #(
    parameter int WIDTH = 20
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] numerator,
    input  logic [WIDTH-1:0] denominator,
    output logic [WIDTH-1:0] quotient,
    output logic             busy
);

    localparam int STEP_WIDTH = $clog2(WIDTH + 1);

    logic [WIDTH-1:0]      divisor;
    logic [WIDTH-1:0]      remainder;
    logic [STEP_WIDTH-1:0] steps;

    // Trial subtraction
    logic [WIDTH:0] shifted;
    logic [WIDTH:0] difference;

    assign shifted    = {remainder, quotient[WIDTH-1]};
    assign difference = shifted - {1'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divisor   <= '0;
            remainder <= '0;
            quotient  <= '0;
            steps     <= '0;
            busy      <= 1'b0;
        end else if (start) begin
            divisor   <= denominator;
            remainder <= '0;
            quotient  <= numerator;
            steps     <= STEP_WIDTH'(WIDTH);
            busy      <= 1'b1;
        end else if (busy) begin
            if (difference[WIDTH]) begin
                remainder <= shifted[WIDTH-1:0];
                quotient  <= {quotient[WIDTH-2:0], 1'b0};
            end else begin
                remainder <= difference[WIDTH-1:0];
                quotient  <= {quotient[WIDTH-2:0], 1'b1};
            end
            steps <= steps - 1'b1;
            busy  <= steps != STEP_WIDTH'(1);
        end
    end

endmodule
