// ----------------------------------------------------------------------------
// nukcore_map.sv   register addresses, control bits and sequencer states
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Each importer uses only part of the map.
/* verilator lint_off UNUSEDPARAM */
package nukcore_map;

    // Register addresses
    localparam logic [3:0] CONTROL       = 4'h0;
    localparam logic [3:0] DIVIDE        = 4'h1;
    localparam logic [3:0] STATUS        = 4'h2;
    localparam logic [3:0] BAND          = 4'h3;
    localparam logic [3:0] ICP           = 4'h4;
    localparam logic [3:0] CODE_HIGH     = 4'h5;
    localparam logic [3:0] CODE_LOW      = 4'h6;
    localparam logic [3:0] FRACTION_HIGH = 4'h7;
    localparam logic [3:0] FRACTION_LOW  = 4'h8;
    localparam logic [3:0] GEAR          = 4'h9;
    localparam logic [3:0] LOCK_WINDOWS  = 4'hA;
    localparam logic [3:0] LOCK_RANGE    = 4'hB;
    localparam logic [3:0] BAND_STEP     = 4'hC;
    localparam logic [3:0] TRIM_COUNT    = 4'hD;
    localparam logic [3:0] SEARCH_COUNT  = 4'hE;
    localparam logic [3:0] SLIP          = 4'hF;

    // CONTROL bits
    localparam logic [7:0] ENABLE      = 8'h01;
    localparam logic [7:0] POWER_DOWN  = 8'h02;
    localparam logic [7:0] RELOCK      = 8'h04;
    localparam logic [7:0] OVERRIDE    = 8'h08;
    localparam logic [7:0] OVERRIDE_EN = 8'h10;
    localparam logic [7:0] RESTART     = 8'h80;

    // Sequencer states, STATUS[7:4]
    localparam logic [3:0] START   = 4'd0;
    localparam logic [3:0] OFF     = 4'd1;
    localparam logic [3:0] BIAS    = 4'd2;
    localparam logic [3:0] SEARCH  = 4'd3;
    localparam logic [3:0] NEXT    = 4'd4;
    localparam logic [3:0] TRIM_UP = 4'd5;
    localparam logic [3:0] TRIM_DN = 4'd6;
    localparam logic [3:0] SOLVE   = 4'd7;
    localparam logic [3:0] ACQUIRE = 4'd8;
    localparam logic [3:0] LOCKED  = 4'd9;
    localparam logic [3:0] PREDICT = 4'd10;
    localparam logic [3:0] RELOCK_DIVIDE = 4'd11;
    localparam logic [3:0] FAILED  = 4'd15;

endpackage
/* verilator lint_on UNUSEDPARAM */
