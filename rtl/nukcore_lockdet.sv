// ----------------------------------------------------------------------------
// nukcore_lockdet.sv   lock detector on DAC code and BBPD signs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module nukcore_lockdet (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [10:0] window,
    input  logic [3:0]  tolerance,
    input  logic        finest,
    input  logic        early,
    input  logic [10:0] code,
    output logic        lock
);

    logic [10:0] count;
    logic [10:0] reference;
    logic        seen_early;
    logic        seen_late;

    // Distance from the code at the window start
    logic [10:0] distance;
    logic        in_range;
    logic        both_signs;

    assign distance   = code > reference ? code - reference : reference - code;
    assign in_range   = distance <= {7'd0, tolerance};
    assign both_signs = (seen_early || early) && (seen_late || !early);

    // Windows restart on any excursion and run only in the finest gear.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count      <= '0;
            reference  <= '0;
            seen_early <= 1'b0;
            seen_late  <= 1'b0;
            lock       <= 1'b0;
        end else if (!finest) begin
            count      <= '0;
            seen_early <= 1'b0;
            seen_late  <= 1'b0;
            lock       <= 1'b0;
        end else if (count == '0) begin
            count      <= 11'd1;
            reference  <= code;
            seen_early <= early;
            seen_late  <= !early;
        end else if (!in_range) begin
            count      <= '0;
        end else begin
            seen_early <= seen_early || early;
            seen_late  <= seen_late || !early;
            if (count >= window - 11'd1) begin
                count <= '0;
                if (both_signs)
                    lock <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
