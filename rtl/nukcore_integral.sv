// ----------------------------------------------------------------------------
// nukcore_integral.sv   geared integral accumulator of the DAC path
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module nukcore_integral #(
    parameter int RUN_COARSER = 16,
    parameter int RUN_FINEST  = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [20:0] load_level,
    input  logic [4:0]  load_gear,
    input  logic        hold,
    input  logic        set,
    input  logic [20:0] set_level,
    input  logic        fix,
    input  logic        to_finest,
    input  logic        early,
    input  logic        pfd_early,
    output logic [10:0] code,
    output logic [10:0] code_next,
    output logic [20:0] level,
    output logic [4:0]  gear,
    output logic        finest
);

    localparam logic [4:0]  FINEST_GEAR = 5'd16;
    localparam logic [20:0] CEILING     = {11'd2047, 10'd0};
    localparam int          RUN_WIDTH   = $clog2(RUN_FINEST + 1);

    logic [20:0]          accumulator;
    logic                 last_sign;
    logic                 primed;
    logic                 acquired;
    logic [RUN_WIDTH-1:0] run;

    // Step and sign
    logic                 sign;
    logic [20:0]          step;
    logic [21:0]          sum;
    logic [20:0]          raised;
    logic [20:0]          lowered;
    logic [20:0]          moved;

    assign finest  = gear == FINEST_GEAR;
    // The PFD's sign balances about 30 ps away from the BBPD's, so it steers only the
    // first acquisition, until it first reverses. Every later step follows the BBPD.
    assign sign    = gear == 5'd0 && !acquired ? pfd_early : early;
    assign step    = 21'd1 << (FINEST_GEAR - gear);
    assign sum     = {1'b0, accumulator} + {1'b0, step};
    assign raised  = sum > {1'b0, CEILING} ? CEILING : sum[20:0];
    assign lowered = accumulator > step ? accumulator - step : '0;
    assign moved   = sign ? lowered : raised;

    // Gear shifting
    logic                 reversal;
    logic [RUN_WIDTH-1:0] run_next;
    logic [RUN_WIDTH-1:0] run_limit;

    assign reversal  = primed && sign != last_sign;
    assign run_next  = run + 1'b1;
    assign run_limit = finest ? RUN_WIDTH'(RUN_FINEST) : RUN_WIDTH'(RUN_COARSER);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            gear        <= '0;
            run         <= '0;
            last_sign   <= 1'b0;
            primed      <= 1'b0;
            acquired    <= 1'b0;
        end else if (load) begin
            accumulator <= load_level > CEILING ? CEILING : load_level;
            gear        <= load_gear > FINEST_GEAR ? FINEST_GEAR : load_gear;
            run         <= '0;
            last_sign   <= 1'b0;
            primed      <= 1'b0;
            acquired    <= load_gear != 5'd0;
        end else if (set) begin
            accumulator <= set_level > CEILING ? CEILING : set_level;
        end else if (!hold) begin
            accumulator <= moved;
            last_sign   <= sign;
            primed      <= 1'b1;
            // fix holds the gear through the acquisition that follows the
            // sequencer's approximation, and to_finest ends it in the finest gear.
            if (to_finest) begin
                run  <= '0;
                gear <= FINEST_GEAR;
            end else if (fix) begin
                run <= '0;
                if (reversal)
                    acquired <= 1'b1;
            end else if (reversal) begin
                run      <= RUN_WIDTH'(1);
                acquired <= 1'b1;
                if (!finest)
                    gear <= gear + 5'd1;
            end else if (run_next >= run_limit) begin
                run <= '0;
                if (gear != 5'd0)
                    gear <= gear - 5'd1;
            end else begin
                run <= run_next;
            end
        end
    end

    // DAC code
    // A load or set is passed straight to the modulator, so the code reads the new level on
    // the next cycle, the same edge on which the sequencer moves the band.
    logic [20:0] next_level;

    assign next_level = load ? load_level : set ? set_level : accumulator;
    assign level      = accumulator;

    nukcore_deltasigma modulator (
        .clk       (clk),
        .rst_n     (rst_n),
        .level     (next_level > CEILING ? CEILING : next_level),
        .code      (code),
        .code_next (code_next)
    );

endmodule
