// ----------------------------------------------------------------------------
// nukcore_fbcount.sv   fb edge counter read at ref_clk
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module nukcore_fbcount (
    input  logic       fb,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       closed,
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
    // Only one bit of gray moves at a time, so each synchroniser returns either
    // the old or the new count. fb stays below 8 times ref_clk, so the difference
    // of two reads never wraps.
    //
    // In closed loop fb rises with the rising edge of clk, where a read takes an
    // edge in one cycle or the next. The closed-loop delta is therefore read on
    // the falling edge, half a period from every fb edge in lock, so the count
    // since lock is exact. Search and trim keep the rising-edge read. The path
    // from the falling-edge synchroniser to delta is half a period.
    logic [3:0] rise_meta;
    logic [3:0] rise_sync;
    logic [3:0] fall_meta;
    logic [3:0] fall_sync;
    logic [3:0] rise_count;
    logic [3:0] fall_count;
    logic [3:0] rise_previous;
    logic [3:0] fall_previous;

    always_comb
        for (int i = 0; i < 4; i++) begin
            rise_count[i] = ^(rise_sync >> i);
            fall_count[i] = ^(fall_sync >> i);
        end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_meta <= '0;
            fall_sync <= '0;
        end else begin
            fall_meta <= gray;
            fall_sync <= fall_meta;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_meta     <= '0;
            rise_sync     <= '0;
            rise_previous <= '0;
            fall_previous <= '0;
            delta         <= '0;
        end else begin
            rise_meta     <= gray;
            rise_sync     <= rise_meta;
            rise_previous <= rise_count;
            fall_previous <= fall_count;
            delta         <= closed ? fall_count - fall_previous : rise_count - rise_previous;
        end
    end

endmodule
