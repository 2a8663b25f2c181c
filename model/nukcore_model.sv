// ----------------------------------------------------------------------------
// nukcore_model.sv   real-number model of the PLL with the real logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_model (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic        clk_out,
    output logic        lock,

    // Model environment. preset_hold runs the ring and divider at the preset
    // band, code and modulus until the override start, as a logic built with
    // those reset values would.
    input  logic        cold_start,
    input  logic        preset_hold,
    input  logic [3:0]  preset_band,
    input  logic [10:0] preset_code,
    input  logic [2:0]  preset_m,
    input  real         temperature_k,
    input  real         supply_v,
    input  logic        noise,
    input  int          seed
);

    // Logic outputs. code is the nominal value, the coarse code plus the count
    // of fine units, and the DAC takes the coarse bits and units apart.
    logic [10:0] coarse;
    logic [7:0]  fine;
    logic [10:0] code;
    logic [3:0]  band;
    logic [4:0]  icp;
    logic [2:0]  m;
    logic        cp_en;
    logic        force_up;
    logic        force_dn;
    logic        en;
    logic        bias_pd;
    logic        fast_start;

    // Analog nets
    logic        fb;
    logic        early;
    logic        pfd_early;
    logic        up;
    logic        dn;
    logic        osc;
    logic        settled;
    real         vprop;
    real         vprop_target;
    real         segment_s;
    int          segments;

    nukcore_logic logic_core (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .pd         (pd),
        .fb         (fb),
        .early      (early),
        .pfd_early  (pfd_early),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata),
        .code       (coarse),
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

    assign code = coarse + 11'($countones(fine));

    nukcore_model_bias bias (
        .cold_start (cold_start),
        .bias_pd    (bias_pd),
        .fast_start (fast_start),
        .settled    (settled)
    );

    nukcore_model_pfd pfd (
        .ref_clk (ref_clk),
        .fb      (fb),
        .up      (up),
        .dn      (dn)
    );

    nukcore_model_cp cp (
        .up           (up),
        .dn           (dn),
        .force_up     (force_up),
        .force_dn     (force_dn),
        .cp_en        (cp_en),
        .icp          (icp),
        .vprop        (vprop),
        .vprop_target (vprop_target),
        .segment_s    (segment_s),
        .segments     (segments)
    );

    nukcore_model_bbpd bbpd (
        .ref_clk   (ref_clk),
        .fb        (fb),
        .dn        (dn),
        .seed      (seed),
        .early     (early),
        .pfd_early (pfd_early)
    );

    nukcore_model_ring ring (
        .running       (settled && bias_pd === 1'b0),
        .band          (preset_hold ? preset_band : band),
        .code          (preset_hold ? preset_code : coarse),
        .fine          (preset_hold ? 8'd0 : fine),
        .vprop         (vprop),
        .vprop_target  (vprop_target),
        .segment_s     (segment_s),
        .segments      (segments),
        .temperature_k (temperature_k),
        .supply_v      (supply_v),
        .noise         (noise),
        .seed          (seed),
        .osc           (osc)
    );

    nukcore_model_div div (
        .osc (osc),
        .m   (preset_hold ? preset_m : m),
        .fb  (fb)
    );

    nukcore_model_outbuf outbuf (
        .osc     (osc),
        .en      (en),
        .clk_out (clk_out)
    );

endmodule
