// ----------------------------------------------------------------------------
// nukcore_cosim.sv   loop logic wrapped for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// vlnggen lists the ports of the top module in Verilator's order, by width
// class, so every pin goes through one input vector and two output vectors,
// each listed MSB first in the d_cosim instance. Its shim reads an output bit
// with an int shift, so no vector may be wider than 32 bits, and the fine
// units have their own. The library lists fine_out ahead of digital_out, which
// rtl.mk checks. The presets are fixed when the library is built.
// Automatic relock is off, so a bench run never leaves the closed loop.
module nukcore_cosim #(
    parameter int PRESET_BAND     = 8,
    parameter int PRESET_CODE     = 1024,
    parameter int PRESET_FRACTION = 0,
    parameter int PRESET_ICP      = 10,
    parameter int PRESET_M        = 7,
    parameter int PRESET_GEAR     = 16,
    parameter int PRESET_EN       = 1
) (
    input  logic [4:0]  digital_in,
    output logic [29:0] digital_out,
    output logic [7:0]  fine_out
);

    localparam logic [7:0] CONTROL = {3'b000, PRESET_EN != 0, 4'b1001};

    logic [10:0] code;
    logic [7:0]  fine;
    logic [3:0]  band;
    logic [4:0]  icp;
    logic [2:0]  m;
    logic        cp_en;
    logic        force_up;
    logic        force_dn;
    logic        en;
    logic        lock;
    logic        bias_pd;
    logic        fast_start;
    logic [7:0]  reg_rdata;

    nukcore_logic #(
        .RESET_CONTROL  (CONTROL),
        .RESET_M        (3'(PRESET_M)),
        .RESET_BAND     (4'(PRESET_BAND)),
        .RESET_ICP      (5'(PRESET_ICP)),
        .RESET_CODE     (11'(PRESET_CODE)),
        .RESET_FRACTION (10'(PRESET_FRACTION)),
        .RESET_GEAR     (5'(PRESET_GEAR))
    ) logic_core (
        .ref_clk    (digital_in[4]),
        .rst_n      (digital_in[3]),
        .pd         (1'b0),
        .fb         (digital_in[2]),
        .early      (digital_in[1]),
        .pfd_early  (digital_in[0]),
        .reg_addr   (4'd0),
        .reg_wdata  (8'd0),
        .reg_we     (1'b0),
        .reg_rdata  (reg_rdata),
        .code       (code),
        .fine       (fine),
        .band       (band),
        .icp        (icp),
        .m          (m),
        .cp_en      (cp_en),
        .force_up   (force_up),
        .force_dn   (force_dn),
        .en         (en),
        .lock       (lock),
        .bias_pd    (bias_pd),
        .fast_start (fast_start)
    );

    assign digital_out = {code, band, icp, m, cp_en, force_up, force_dn, en, lock, bias_pd, fast_start};
    assign fine_out    = fine;

    // The register port is tied off, so its read data is not needed.
    logic unused;
    assign unused = ^reg_rdata;

endmodule
