// ----------------------------------------------------------------------------
// nukcore_reset_test.sv   unknown logic outputs around reset, for Icarus
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module nukcore_reset_test;

    import nukcore_map::*;

    localparam int OUTPUT_BITS = 47;

    // ------------------------------------------------------------------------
    // Inputs and devices
    // ------------------------------------------------------------------------
    logic       ref_clk   = 1'bx;
    logic       rst_n     = 1'bx;
    logic       pd        = 1'bx;
    logic       fb        = 1'bx;
    logic       early     = 1'bx;
    logic       pfd_early = 1'bx;
    logic [3:0] reg_addr  = 'x;
    logic [7:0] reg_wdata = 'x;
    logic       reg_we    = 1'bx;
    bit         clock_running  = 1'b0;
    bit         fb_running  = 1'b0;

    logic [OUTPUT_BITS-1:0] product_outputs;
    logic [OUTPUT_BITS-1:0] override_outputs;

    // Product defaults, and the override start that co-simulation uses
    nukcore_logic product (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .pd         (pd),
        .fb         (fb),
        .early      (early),
        .pfd_early  (pfd_early),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (product_outputs[46:39]),
        .code       (product_outputs[38:28]),
        .fine       (product_outputs[27:20]),
        .band       (product_outputs[19:16]),
        .icp        (product_outputs[15:11]),
        .m          (product_outputs[10:8]),
        .cp_en      (product_outputs[7]),
        .force_up   (product_outputs[6]),
        .force_dn   (product_outputs[5]),
        .en         (product_outputs[4]),
        .lock       (product_outputs[3]),
        .bias_pd    (product_outputs[2]),
        .fast_start (product_outputs[1])
    );

    nukcore_logic #(
        .RESET_CONTROL (ENABLE | OVERRIDE | OVERRIDE_EN),
        .RESET_BAND    (4'd10),
        .RESET_ICP     (5'd9),
        .RESET_CODE    (11'd1320),
        .RESET_GEAR    (5'd16)
    ) override (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .pd         (pd),
        .fb         (fb),
        .early      (early),
        .pfd_early  (pfd_early),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (override_outputs[46:39]),
        .code       (override_outputs[38:28]),
        .fine       (override_outputs[27:20]),
        .band       (override_outputs[19:16]),
        .icp        (override_outputs[15:11]),
        .m          (override_outputs[10:8]),
        .cp_en      (override_outputs[7]),
        .force_up   (override_outputs[6]),
        .force_dn   (override_outputs[5]),
        .en         (override_outputs[4]),
        .lock       (override_outputs[3]),
        .bias_pd    (override_outputs[2]),
        .fast_start (override_outputs[1])
    );

    // Bit 0 is unused, so that bit numbers match the port list above.
    assign product_outputs[0]  = 1'b0;
    assign override_outputs[0] = 1'b0;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    always begin
        wait (clock_running);
        ref_clk = 1'b0;
        while (clock_running) begin
            #2 ref_clk = 1'b1;
            #2 ref_clk = 1'b0;
        end
    end

    // fb at 1 GHz, unrelated to ref_clk
    always begin
        wait (fb_running);
        fb = 1'b0;
        while (fb_running) #0.5 fb = !fb;
    end

    // ------------------------------------------------------------------------
    // Unknown bits after release
    // ------------------------------------------------------------------------
    bit                     released = 1'b0;
    logic [OUTPUT_BITS-1:0] product_unknown  = '0;
    logic [OUTPUT_BITS-1:0] override_unknown = '0;

    task automatic sample();
        for (int i = 1; i < OUTPUT_BITS; i++) begin
            if (product_outputs[i] !== 1'b0 && product_outputs[i] !== 1'b1)
                product_unknown[i] = 1'b1;
            if (override_outputs[i] !== 1'b0 && override_outputs[i] !== 1'b1)
                override_unknown[i] = 1'b1;
        end
    endtask

    always @(negedge ref_clk)
        if (released)
            sample();

    function automatic string port_of(input int bit_index);
        if (bit_index >= 39) return $sformatf("reg_rdata[%0d]", bit_index - 39);
        if (bit_index >= 28) return $sformatf("code[%0d]", bit_index - 28);
        if (bit_index >= 20) return $sformatf("fine[%0d]", bit_index - 20);
        if (bit_index >= 16) return $sformatf("band[%0d]", bit_index - 16);
        if (bit_index >= 11) return $sformatf("icp[%0d]", bit_index - 11);
        if (bit_index >= 8)  return $sformatf("m[%0d]", bit_index - 8);
        case (bit_index)
            7:       return "cp_en";
            6:       return "force_up";
            5:       return "force_dn";
            4:       return "en";
            3:       return "lock";
            2:       return "bias_pd";
            default: return "fast_start";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic drive(input logic value);
        pd        = value;
        early     = value;
        pfd_early = value;
        reg_addr  = {4{value}};
        reg_wdata = {8{value}};
        reg_we    = value;
        if (!fb_running)
            fb = value;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    // Every data input through X, 0 and 1, then again with fb running
    task automatic sweep_inputs();
        fb_running = 1'b0;
        drive(1'bx);
        cycles(3);
        drive(1'b0);
        cycles(3);
        drive(1'b1);
        cycles(3);
        fb_running = 1'b1;
        drive(1'bx);
        cycles(3);
        drive(1'b0);
        cycles(3);
        drive(1'b1);
        cycles(3);
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        cycles(1);
        reg_we    = 1'b0;
        reg_wdata = 'x;
    endtask

    initial begin
        int unknown;

        // Before reset: no clock, then the clock with rst_n unknown and high
        #10;
        clock_running = 1'b1;
        sweep_inputs();
        rst_n = 1'b1;
        sweep_inputs();

        // During reset
        #0.7 rst_n = 1'b0;
        sweep_inputs();
        cycles(2);

        // After release the register port is idle, so its address and data
        // may stay unknown. Every other input takes known values.
        #1 rst_n = 1'b1;
        drive(1'b0);
        reg_addr  = 'x;
        reg_wdata = 'x;
        released  = 1'b1;
        sample();
        cycles(8);

        early     = 1'b1;
        pfd_early = 1'b1;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            cycles(1);
            early     = !early;
            pfd_early = !pfd_early;
        end
        write_register(LOCK_RANGE, 8'h05);
        write_register(STATUS, 8'h02);
        cycles(400);

        // Power-down and back
        pd = 1'b1;
        cycles(8);
        pd = 1'b0;
        cycles(100);

        unknown = 0;
        for (int i = 1; i < OUTPUT_BITS; i++) begin
            if (product_unknown[i]) begin
                unknown++;
                $display("unknown after release: product %s", port_of(i));
            end
            if (override_unknown[i]) begin
                unknown++;
                $display("unknown after release: override %s", port_of(i));
            end
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
