// ----------------------------------------------------------------------------
// nukcore_fbcount.sv   fb edge counter read at ref_clk
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module nukcore_fbcount (
    input  logic       fb,
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] delta
);

    // ------------------------------------------------------------------------
    // fb domain
    // ------------------------------------------------------------------------
    // The counter leaves reset on fb's own edges, so a reset released close to an
    // fb edge cannot upset it. With the ring stopped it simply stays at zero.
    logic       fb_reset_meta;
    logic       fb_reset_n;
    logic [3:0] binary;
    logic [3:0] binary_next;
    logic [3:0] gray;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_reset_meta <= 1'b0;
            fb_reset_n    <= 1'b0;
        end else begin
            fb_reset_meta <= 1'b1;
            fb_reset_n    <= fb_reset_meta;
        end
    end

    assign binary_next = binary + 4'd1;

    always_ff @(posedge fb or negedge fb_reset_n) begin
        if (!fb_reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // ref_clk domain
    // ------------------------------------------------------------------------
    // Only one bit of gray moves at a time, so the synchroniser returns either
    // the old or the new count. fb stays below 8 times ref_clk, so the difference
    // of two reads never wraps.
    logic [3:0] gray_meta;
    logic [3:0] gray_sync;
    logic [3:0] count;
    logic [3:0] previous;

    always_comb
        for (int i = 0; i < 4; i++)
            count[i] = ^(gray_sync >> i);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            previous  <= '0;
            delta     <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            previous  <= count;
            delta     <= count - previous;
        end
    end

endmodule
