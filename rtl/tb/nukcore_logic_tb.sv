// ----------------------------------------------------------------------------
// nukcore_logic_tb.sv   self-checking testbench of the loop logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module nukcore_logic_tb;

    localparam int CEILING = 2047 * 1024;
    localparam int FINEST  = 16;

    // ------------------------------------------------------------------------
    // Stimulus and device
    // ------------------------------------------------------------------------
    localparam logic [3:0]  RESET_BAND    = 4'd9;
    localparam logic [10:0] RESET_CODE    = 11'd1024;
    localparam logic [4:0]  RESET_ICP     = 5'd10;
    localparam logic [2:0]  RESET_M       = 3'd7;

    import nukcore_map::*;

    logic        ref_clk     = 1'b0;
    logic        rst_n       = 1'b0;
    logic        pd          = 1'b0;
    logic        fb          = 1'b0;
    logic        early       = 1'b0;
    logic        pfd_early   = 1'b0;
    logic [3:0]  reg_addr    = '0;
    logic [7:0]  reg_wdata   = '0;
    logic        reg_we      = 1'b0;

    logic [7:0]  reg_rdata;
    logic [10:0] coarse;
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

    always #2 ref_clk = !ref_clk;

    nukcore_logic #(
        .RESET_CONTROL (ENABLE | OVERRIDE | OVERRIDE_EN),
        .RESET_M       (RESET_M),
        .RESET_BAND    (RESET_BAND),
        .RESET_ICP     (RESET_ICP),
        .RESET_CODE    (RESET_CODE),
        .RESET_GEAR    (5'd16)
    ) dut (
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

    // The checks below read the DAC's nominal value, coarse code plus count.
    wire [3:0]  count       = 4'($countones(fine));
    wire [10:0] code        = coarse + 11'(count);
    wire [20:0] accumulator = dut.integral.accumulator;
    wire [4:0]  gear        = dut.integral.gear;
    wire [3:0]  state       = dut.sequencer.state;
    wire [3:0]  fb_delta    = dut.fb_delta;

    // Co-simulation wrapper with its own presets
    logic        cosim_rst_n = 1'b0;
    logic [29:0] cosim_out;
    logic [7:0]  cosim_fine;

    nukcore_cosim #(
        .PRESET_BAND     (5),
        .PRESET_CODE     (1500),
        .PRESET_FRACTION (512),
        .PRESET_ICP      (7),
        .PRESET_M        (5),
        .PRESET_GEAR     (16),
        .PRESET_EN       (1)
    ) cosim (
        .digital_in  ({ref_clk, cosim_rst_n, fb, early, pfd_early}),
        .digital_out (cosim_out),
        .fine_out    (cosim_fine)
    );

    wire [10:0] cosim_code       = cosim_out[29:19] + 11'($countones(cosim_fine));
    wire [3:0]  cosim_band       = cosim_out[18:15];
    wire [4:0]  cosim_icp        = cosim_out[14:10];
    wire [2:0]  cosim_m          = cosim_out[9:7];
    wire        cosim_cp_en      = cosim_out[6];
    wire        cosim_forces     = cosim_out[5] || cosim_out[4];
    wire        cosim_en         = cosim_out[3];
    wire        cosim_lock       = cosim_out[2];
    wire        cosim_bias_pd    = cosim_out[1];
    wire        cosim_fast_start = cosim_out[0];

    // Units under test on their own
    logic        unit_rst_n   = 1'b0;
    logic [20:0] unit_level   = '0;
    logic [10:0] unit_dsm_code;
    logic [10:0] unit_dsm_next;
    logic        unit_finest  = 1'b0;
    logic        unit_early   = 1'b0;
    logic [10:0] unit_code    = '0;
    logic [3:0]  unit_fb_delta = 4'd1;
    logic        unit_lock;

    nukcore_deltasigma dsm_unit (
        .clk       (ref_clk),
        .rst_n     (unit_rst_n),
        .level     (unit_level),
        .code      (unit_dsm_code),
        .code_next (unit_dsm_next)
    );

    logic        unit_hold    = 1'b0;
    logic [10:0] unit_next    = '0;
    logic [10:0] unit_coarse;
    logic [3:0]  unit_count;

    nukcore_segment segment_unit (
        .clk       (ref_clk),
        .rst_n     (unit_rst_n),
        .hold      (unit_hold),
        .code_next (unit_next),
        .coarse    (unit_coarse),
        .count     (unit_count)
    );

    nukcore_lockdet lockdet_unit (
        .clk       (ref_clk),
        .rst_n     (unit_rst_n),
        .window    (11'd64),
        .tolerance (4'd4),
        .finest    (unit_finest),
        .early     (unit_early),
        .code      (unit_code),
        .fb_delta  (unit_fb_delta),
        .lock      (unit_lock)
    );

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

    // Inputs change 1 ns after a rising edge and outputs are read there too.
    task automatic cycle(input int count);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    // Icarus misreads $isunknown of a concatenation, so a net is used.
    wire [37:0] outputs_all = {coarse, fine, band, icp, m, cp_en, force_up, force_dn, en, lock, bias_pd, fast_start};

    function automatic bit outputs_known();
        return !$isunknown(outputs_all);
    endfunction

    // Fine segment of the device: after the hand-over from the reset code the
    // nominal value is the modulator's code, and fine is a thermometer of 0 to 8.
    int segment_errors = 0;
    int segment_cycles = 0;

    always @(negedge ref_clk)
        if (rst_n && dut.driving) begin
            segment_cycles++;
            if (code !== dut.integral_code || count > 4'd8 || fine !== 8'((16'd1 << count) - 16'd1))
                segment_errors++;
        end

    // Register port
    task automatic write(input logic [3:0] address, input logic [7:0] data);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        cycle(1);
        reg_we    = 1'b0;
    endtask

    // Read data is registered, so it is valid one edge after the address.
    task automatic read(input logic [3:0] address, output logic [7:0] data);
        reg_addr = address;
        cycle(1);
        data = reg_rdata;
    endtask

    // Reset, write the override registers and restart from them. The
    // restart loads on the edge before the task returns, as a reset would.
    task automatic start(input int code_value, input int gear_value, input bit force_enable);
        rst_n     = 1'b0;
        early     = 1'b0;
        pfd_early = 1'b0;
        cycle(2);
        rst_n = 1'b1;
        cycle(2);
        write(CODE_HIGH, 8'(code_value >> 8));
        write(CODE_LOW, 8'(code_value));
        write(FRACTION_HIGH, 8'd0);
        write(FRACTION_LOW, 8'd0);
        write(GEAR, 8'(gear_value));
        write(CONTROL, ENABLE | OVERRIDE | (force_enable ? OVERRIDE_EN : 8'd0) | RESTART);
        cycle(1);
    endtask

    // Reference model of the accumulator and gears
    int model_acc;
    int model_gear;
    int model_run;
    bit model_last;
    bit model_primed;
    bit model_acquired;

    task automatic model_load(input int code_value, input int gear_value);
        model_acc    = code_value * 1024;
        model_gear   = gear_value > FINEST ? FINEST : gear_value;
        model_run    = 0;
        model_last   = 1'b0;
        model_primed = 1'b0;
        model_acquired = gear_value != 0;
    endtask

    task automatic model_step(input bit early_value, input bit pfd_value);
        bit sign;
        int step;
        int limit;
        sign  = model_gear == 0 && !model_acquired ? pfd_value : early_value;
        step  = 1 << (FINEST - model_gear);
        limit = model_gear == FINEST ? 256 : 16;
        if (sign)
            model_acc = model_acc > step ? model_acc - step : 0;
        else
            model_acc = model_acc + step > CEILING ? CEILING : model_acc + step;
        if (model_primed && sign != model_last) begin
            model_run = 1;
            model_acquired = 1'b1;
            if (model_gear < FINEST)
                model_gear++;
        end else if (model_run + 1 >= limit) begin
            model_run = 0;
            if (model_gear > 0)
                model_gear--;
        end else begin
            model_run++;
        end
        model_last   = sign;
        model_primed = 1'b1;
    endtask

    // Fixed-seed noise, the same on every simulator
    logic [31:0] lfsr = 32'h1d87_2b41;

    function automatic int noise(input int amplitude);
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        return int'({16'd0, lfsr[15:0]}) % (2 * amplitude + 1) - amplitude;
    endfunction

    // ------------------------------------------------------------------------
    // Feedback source
    // ------------------------------------------------------------------------
    // FB_REFERENCE follows ref_clk 1 ns late, as a locked loop would, and
    // FB_FIXED runs at fb_period. While the loop is open, FB_LOOP runs a ring
    // whose frequency follows band, code, the forced pump and the modulus, and
    // which stops in power-down. While the loop is closed, and during the
    // approximation, it follows the reference, because the ring model has no
    // proportional path to hold the phase.
    localparam int FB_REFERENCE = 0;
    localparam int FB_FIXED     = 1;
    localparam int FB_LOOP      = 2;
    localparam int FB_JITTER    = 3;

    int  fb_mode    = FB_REFERENCE;
    real fb_period  = 4.0;
    real fb_phase   = 0.0;
    real fb_offset  = 0.0;
    real ring_scale = 1.0;
    real gain_scale = 1.0;

    localparam real BAND_MHZ = 250.0;
    localparam real LSB_MHZ  = 0.33;
    localparam real ORIGIN   = 4.5;
    localparam real PUMP_MHZ = 40.0;

    function automatic real ring_mhz(input real level_lsb);
        real f;
        f = ring_scale * ((real'(band) + ORIGIN) * BAND_MHZ + level_lsb * LSB_MHZ);
        if (cp_en && force_up)
            f += gain_scale * real'(icp) * PUMP_MHZ;
        if (cp_en && force_dn)
            f -= gain_scale * real'(icp) * PUMP_MHZ;
        return f;
    endfunction

    function automatic int divide_ratio();
        return 2 * (int'(m) + 1);
    endfunction

    // extra_edges adds a short pulse after the next fb pulse, and skip_edges
    // leaves the next pulse out, each once a cycle until used up.
    int extra_edges = 0;
    int skip_edges  = 0;

    always begin
        if (fb_mode == FB_REFERENCE || (fb_mode == FB_LOOP && (dut.sequencer.closed || dut.sequencer.approaching))) begin
            @(posedge ref_clk);
            if (skip_edges > 0) begin
                skip_edges--;
            end else begin
                #1 fb = 1'b1;
                #2 fb = 1'b0;
                if (extra_edges > 0) begin
                    extra_edges--;
                    #0.3 fb = 1'b1;
                    #0.3 fb = 1'b0;
                end
            end
        end else if (fb_mode == FB_FIXED) begin
            #(fb_period / 2.0) fb = !fb;
        end else if (fb_mode == FB_JITTER) begin
            // Each edge is placed from the falling edge before it, so the
            // offset may take either sign about the rising edge of ref_clk.
            @(negedge ref_clk);
            fb_offset = fb_phase + 0.01 * real'(noise(10));
            if (skip_edges > 0) begin
                skip_edges--;
            end else begin
                fork
                    begin
                        #(2.0 + fb_offset) fb = 1'b1;
                        #0.4 fb = 1'b0;
                    end
                join_none
                if (extra_edges > 0) begin
                    extra_edges--;
                    fork
                        begin
                            #(2.7 + fb_offset) fb = 1'b1;
                            #0.3 fb = 1'b0;
                        end
                    join_none
                end
            end
        end else if (bias_pd) begin
            fb = 1'b0;
            #1;
        end else begin
            #(500.0 * real'(divide_ratio()) / ring_mhz(real'(code))) fb = !fb;
        end
    end

    // Signs from a settled proportional path: the accumulator against the level
    // that puts the ring on N times the reference, with fixed-seed noise.
    bit sign_model = 1'b0;

    function automatic real target_level();
        real lsb;
        lsb = ((real'(divide_ratio()) * 250.0 / ring_scale) - (real'(band) + ORIGIN) * BAND_MHZ) / LSB_MHZ;
        return lsb * 1024.0;
    endfunction

    always @(posedge ref_clk)
        if (sign_model && (dut.sequencer.closed || dut.sequencer.approaching)) begin
            #1;
            pfd_early = real'(accumulator) > target_level();
            early     = real'(int'(accumulator) + noise(256)) > target_level();
        end

    // ------------------------------------------------------------------------
    // Sequence monitors and helpers
    // ------------------------------------------------------------------------
    int en_in_search = 0;
    int open_loop    = 0;
    int losses       = 0;
    int fast_cycles  = 0;

    // en over the two cycles before each rise of bias_pd
    int         bias_stops   = 0;
    int         early_stops  = 0;
    logic [1:0] en_history   = '0;
    logic       bias_pd_last = 1'b0;

    always @(negedge ref_clk) begin
        if (bias_pd === 1'b1 && bias_pd_last === 1'b0) begin
            bias_stops++;
            if (en_history != 2'b00 || en !== 1'b0)
                early_stops++;
        end
        en_history   = {en_history[0], en};
        bias_pd_last = bias_pd;
    end

    // en and searches while divide writes are watched
    bit divide_watch    = 1'b0;
    int divide_gaps     = 0;
    int divide_searches = 0;

    always @(negedge ref_clk)
        if (divide_watch) begin
            if (!en)
                divide_gaps++;
            if (state == SEARCH)
                divide_searches++;
        end

    always @(negedge ref_clk) begin
        if (state >= SEARCH && state <= SOLVE && en)
            en_in_search++;
        if ((state == SEARCH || state == NEXT) &&
            (cp_en || force_up || force_dn || code != 11'd1024))
            open_loop++;
        if (dut.lock_lost)
            losses++;
        if (fast_start)
            fast_cycles++;
    end

    // Reset, then a full start from power-down at modulus M
    task automatic power_up(input int modulus, input real scale, input real gain);
        sign_model = 1'b0;
        fb_mode    = FB_LOOP;
        ring_scale = scale;
        gain_scale = gain;
        rst_n      = 1'b0;
        cycle(2);
        rst_n = 1'b1;
        cycle(2);
        write(CONTROL, ENABLE | RELOCK | POWER_DOWN);
        write(DIVIDE, 8'(modulus - 1));
        sign_model  = 1'b1;
        fast_cycles = 0;
        losses      = 0;
        write(CONTROL, ENABLE | RELOCK);
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = -1;
        for (int i = 1; i <= limit && cycles < 0; i++) begin
            cycle(1);
            if (lock)
                cycles = i;
        end
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
        cycles = -1;
        for (int i = 1; i <= limit && cycles < 0; i++) begin
            cycle(1);
            if (state == wanted)
                cycles = i;
        end
    endtask

    function automatic int rounded_code(input int trim_code, input int difference);
        return (2 * trim_code * 1647 + 64 * difference) / (128 * difference);
    endfunction

    // Full start up to lock, giving the band and pump code at the trim
    task automatic calibrate(input int modulus, input real scale, input real gain,
                             output int band_found, output int trim_code, output int cycles_to_lock);
        int cycles_step;
        power_up(modulus, scale, gain);
        cycles_to_lock = 0;
        band_found     = -1;
        trim_code      = -1;
        wait_state(TRIM_UP, 300, cycles_step);
        if (cycles_step > 0) begin
            band_found = int'(band);
            trim_code  = int'(icp);
            cycles_to_lock += cycles_step;
            wait_lock(1200, cycles_step);
        end
        cycles_to_lock = cycles_step < 0 ? -1 : cycles_to_lock + cycles_step;
        cycle(2);
    endtask

    // The band nearest the target at mid code in the ring model
    // Divide shift as the sequencer works it out, 4096/M rounded
    function automatic int divide_shift(input int band_value, input int code_value, input int from_m, input int to_m);
        int reciprocal [1:8] = '{4096, 2048, 1365, 1024, 819, 683, 585, 512};
        int product;
        product = (band_value * 760 + code_value + 3300) * reciprocal[from_m] * (to_m - from_m) + 2048;
        return int'(product >>> 12);
    endfunction

    function automatic int nearest_band(input int modulus, input real scale);
        real wanted;
        wanted = (2.0 * modulus * 250.0 / scale - 1024.0 * LSB_MHZ) / BAND_MHZ - ORIGIN;
        return wanted < 0.0 ? 0 : wanted > 15.0 ? 15 : int'(wanted);
    endfunction

    // Alternating signs, with the lowest and highest SLIP read on the way
    int slip_low;
    int slip_high;

    task automatic alternate(input int count);
        reg_addr  = SLIP;
        slip_low  = 127;
        slip_high = -128;
        for (int i = 0; i < count; i++) begin
            early = !early;
            cycle(1);
            if (int'($signed(reg_rdata)) < slip_low)
                slip_low = int'($signed(reg_rdata));
            if (int'($signed(reg_rdata)) > slip_high)
                slip_high = int'($signed(reg_rdata));
        end
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int  lock_cycle;
    int  total;
    int  expected;
    int  previous_acc;
    bit  ok;
    bit  ok_extra;
    bit  stopped;
    int  target;
    int  level_before;
    int  fractions [6] = '{0, 1, 341, 512, 700, 1023};
    real fb_ratios [3] = '{7.9, 1.0, 0.37};
    real expected_real;
    int  cycles;
    int  lock_cycles;
    int  found_band;
    int  icp_trim;
    int  difference;
    int  gear_before;
    int  code_before;
    int  band_before;
    logic [7:0] data [6];
    real gains [3]  = '{1.35, 0.7, 1.0};
    int  moduli [3] = '{8, 8, 4};
    int  trims [3]  = '{5, 5, 3};
    real ideal;
    int  deficit;
    int  step;
    int  steps;
    int  spacing;
    int  last_change;
    int  solve_icp;
    bit  steps_ok;
    bit  raising;
    bit  raised_last;
    int  reversals;
    real fb_phases [6] = '{-1.5, -0.5, -0.05, 0.05, 0.5, 1.5};
    int  segment_codes [5] = '{1000, 2047, 4, 3, 0};
    int  segment_split [5] = '{996, 2043, 0, 0, 0};
    logic [10:0] unit_next_code;
    int  recentres;
    int  coarse_moves;

    initial begin
        $display("nukcore_logic testbench");

        // Reset
        cycle(1);
        check("outputs show the reset values during reset",
              code == RESET_CODE && band == RESET_BAND && icp == RESET_ICP && m == RESET_M &&
              !cp_en && !force_up && !force_dn && en && !lock && !bias_pd && !fast_start);
        early = 1'b1;
        rst_n = 1'b1;
        ok    = 1'b1;
        for (int i = 1; i <= 3; i++) begin
            cycle(1);
            if (cp_en != (i == 3) || code != RESET_CODE)
                ok = 1'b0;
        end
        check($sformatf("pump enabled and override loaded on the 3rd edge after release (accumulator %0d)",
                        accumulator),
              ok && accumulator == 21'(1024 * 1024) && gear == 5'd16 && state == ACQUIRE);
        cycle(1);
        check("first integral step on the 4th edge", accumulator == 21'(1024 * 1024 - 1));

        start(1024, 16, 1'b0);
        check("no unknown output after reset", outputs_known());
        check("override values loaded by a restart",
              code == 11'd1024 && band == 4'd9 && icp == 5'd10 && m == 3'd7 && gear == 5'd16 &&
              accumulator == 21'(1024 * 1024) && cp_en && !en && !lock && !force_up && !force_dn);
        write(BAND, 8'd3);
        write(CODE_LOW, 8'd17);
        cycle(1);
        check("override writes wait for the next start", band == 4'd9 && code == 11'd1024);

        // Sign
        start(1000, 4, 1'b0);
        early = 1'b1;
        cycle(8);
        check($sformatf("early high lowers the code (code %0d from 1000)", code),
              code == 11'd972 && accumulator == 21'(968 * 1024) && gear == 5'd4);
        early = 1'b0;
        cycle(8);
        check($sformatf("early low raises the code (accumulator %0d/1024, gear %0d)", accumulator, gear),
              accumulator == 21'((968 + 4 + 7 * 2) * 1024) && gear == 5'd5);

        start(1000, 0, 1'b0);
        pfd_early = 1'b1;
        early     = 1'b0;
        cycle(5);
        check($sformatf("pfd_early high lowers the code in gear 0 (code %0d)", code),
              code == 11'(1000 - 4 * 64) && gear == 5'd0);
        pfd_early = 1'b0;
        early     = 1'b1;
        cycle(1);
        check($sformatf("pfd_early low raises the code and its reversal leaves gear 0 (gear %0d)", gear),
              accumulator == 21'((1000 - 4 * 64) * 1024) && gear == 5'd1);
        pfd_early = 1'b1;
        early     = 1'b0;
        cycle(4);
        check($sformatf("early low raises the code in gear 1, pfd_early ignored (accumulator %0d/1024)",
                        accumulator),
              accumulator == 21'((1000 - 4 * 64 + 4 * 32) * 1024) && gear == 5'd1);
        pfd_early = 1'b0;
        early     = 1'b1;
        cycle(4);
        check($sformatf("early high lowers the code in gear 2, pfd_early ignored (accumulator %0d/1024)",
                        accumulator),
              accumulator == 21'((1000 - 4 * 64 + 4 * 32 - 32 - 3 * 16) * 1024) && gear == 5'd2);

        // Gears
        start(1024, 8, 1'b0);
        early = 1'b0;
        cycle(1);
        early = 1'b1;
        cycle(1);
        check($sformatf("one reversal moves one gear finer (gear %0d)", gear), gear == 5'd9);
        for (int i = 0; i < 7; i++) begin
            early = !early;
            cycle(1);
        end
        check($sformatf("each reversal moves one gear finer down to the finest (gear %0d)", gear), gear == 5'd16);
        early     = !early;
        pfd_early = early;
        cycle(1);
        check("reversal in the finest gear keeps it", gear == 5'd16);
        cycle(254);
        check("255 equal signs keep the finest gear", gear == 5'd16);
        cycle(1);
        check("256 equal signs leave the finest gear", gear == 5'd15);
        cycle(15);
        check("15 equal signs keep gear 15", gear == 5'd15);
        cycle(1);
        check("16 equal signs move one gear coarser", gear == 5'd14);
        cycle(16 * 14);
        check($sformatf("runs of 16 reach gear 0 (gear %0d)", gear), gear == 5'd0);
        cycle(40);
        check("gear 0 holds under a long run", gear == 5'd0);
        // The long run has clamped the accumulator, so the next step goes back the other way.
        early     = !early;
        pfd_early = !early;
        level_before = int'(accumulator);
        cycle(1);
        check($sformatf("after acquisition gear 0 follows early, not pfd_early (step %0d/1024)",
                        int'(accumulator) - level_before),
              int'(accumulator) == level_before + (early ? -64 : 64) * 1024);

        start(1024, 31, 1'b0);
        check("preset gear above 16 loads as 16", gear == 5'd16);

        // Clamp at the top
        start(2040, 0, 1'b0);
        pfd_early = 1'b0;
        ok = 1'b1;
        for (int i = 0; i < 40; i++) begin
            cycle(1);
            if (accumulator > 21'(CEILING) || code < 11'd2040)
                ok = 1'b0;
        end
        check($sformatf("clamp at 2047.0 in gear 0, no wrap (code %0d)", code),
              ok && accumulator == 21'(CEILING) && code == 11'd2047);

        start(2046, 16, 1'b0);
        early = 1'b0;
        ok = 1'b1;
        for (int i = 0; i < 1200; i++) begin
            cycle(1);
            if (accumulator > 21'(CEILING) || code < 11'd2046)
                ok = 1'b0;
        end
        check($sformatf("clamp at 2047.0 from the finest gear, no wrap (code %0d)", code),
              ok && accumulator == 21'(CEILING) && code == 11'd2047);

        // Clamp at the bottom
        start(5, 0, 1'b0);
        pfd_early = 1'b1;
        ok = 1'b1;
        for (int i = 0; i < 40; i++) begin
            cycle(1);
            if (accumulator > 21'(5 * 1024) || code > 11'd5)
                ok = 1'b0;
        end
        check($sformatf("clamp at 0 in gear 0, no wrap (code %0d)", code), ok && accumulator == '0 && code == '0);

        start(1, 16, 1'b0);
        early     = 1'b1;
        pfd_early = 1'b1;
        ok = 1'b1;
        for (int i = 0; i < 1200; i++) begin
            cycle(1);
            if (accumulator > 21'(1024) || code > 11'd1)
                ok = 1'b0;
        end
        check($sformatf("clamp at 0 from the finest gear, no wrap (code %0d)", code),
              ok && accumulator == '0 && code == '0);

        // Delta-sigma mean on its own
        foreach (fractions[k]) begin
            unit_rst_n = 1'b0;
            unit_level = {11'd1000, 10'(fractions[k])};
            cycle(1);
            unit_rst_n = 1'b1;
            cycle(1);
            total = 0;
            ok    = 1'b1;
            for (int i = 0; i < 1024; i++) begin
                cycle(1);
                total += int'(unit_dsm_code);
                if (unit_dsm_code != 11'd1000 && unit_dsm_code != 11'd1001)
                    ok = 1'b0;
            end
            expected = 1000 * 1024 + fractions[k];
            check($sformatf("delta-sigma mean over 1024 cycles at 1000 + %0d/1024 (sum %0d, expected %0d)",
                            fractions[k], total, expected),
                  ok && total - expected <= 1 && expected - total <= 1);
        end

        unit_rst_n = 1'b0;
        unit_level = {11'd2046, 10'd1023};
        cycle(1);
        unit_rst_n = 1'b1;
        ok = 1'b1;
        for (int i = 0; i < 2048; i++) begin
            cycle(1);
            if (i == 1024)
                unit_level = 21'(CEILING);
            if (unit_dsm_code < 11'd2046)
                ok = 1'b0;
        end
        check("delta-sigma code never wraps at 2046 + 1023/1024 and 2047.0", ok && unit_dsm_code == 11'd2047);

        // Delta-sigma mean in the loop, accumulator moving
        start(1500, 16, 1'b0);
        early = 1'b0;
        cycle(200);
        total        = 0;
        expected     = 0;
        previous_acc = int'(accumulator);
        for (int i = 0; i < 1024; i++) begin
            early = noise(1) > 0;
            cycle(1);
            expected    += previous_acc;
            total       += int'(code) * 1024;
            previous_acc = int'(accumulator);
        end
        check($sformatf("average code equals average accumulator within 1/1024 LSB (%0d, %0d /1024^2)",
                        total, expected),
              total - expected < 1024 && expected - total < 1024 && expected != 1500 * 1024 * 1024);

        // Lock with alternating signs
        start(1024, 16, 1'b0);
        lock_cycle = -1;
        ok = 1'b1;
        for (int i = 0; i < 200; i++) begin
            early = !early;
            cycle(1);
            if (lock && lock_cycle < 0)
                lock_cycle = i;
            if (lock_cycle < 0 && en)
                ok = 1'b0;
        end
        check($sformatf("lock asserts with alternating signs in the finest gear (cycle %0d)", lock_cycle),
              lock_cycle >= 63 && lock_cycle < 130 && lock);
        check("enable stays low before the first lock and is set after it", ok && en);
        // GEAR is read one edge after its address, and its snapshot is taken
        // on the edge before, so the address leaves it after each read.
        early = 1'b1;
        cycle(254);
        read(GEAR, data[0]);
        reg_addr = STATUS;
        check($sformatf("lock holds through 255 equal signs with no raise counted (GEAR %h)", data[0]),
              lock && gear == 5'd16 && data[0] == 8'h10);
        cycle(2);
        read(GEAR, data[0]);
        reg_addr = STATUS;
        check($sformatf("a gear raise in lock keeps the flag and is counted in GEAR[7:5] (GEAR %h, state %0d)",
                        data[0], state),
              lock && gear == 5'd15 && state == LOCKED && data[0] == 8'h2f);
        cycle(18);
        read(GEAR, data[0]);
        reg_addr = STATUS;
        check($sformatf("a raise outside the finest gear is not counted again (GEAR %h)", data[0]),
              lock && gear == 5'd14 && data[0] == 8'h2e);
        early = 1'b0;
        for (int i = 0; i < 12; i++) begin
            early = !early;
            cycle(1);
        end
        check($sformatf("lock and enable held while the gear returns to the finest (gear %0d)", gear),
              en && lock && gear == 5'd16);

        // A run of raises to a step of 4 LSB a cycle (gear 4) is a loss of lock.
        // Gear g is reached after 256 + 16 (15 - g) equal signs.
        start(1024, 16, 1'b0);
        for (int i = 0; i < 100; i++) begin
            early = !early;
            cycle(1);
        end
        losses = 0;
        early  = 1'b1;
        cycle(256 + 16 * 10 + 4);
        check($sformatf("a run of raises to gear 5 keeps lock (gear %0d, state %0d, losses %0d)", gear, state, losses),
              lock && en && gear == 5'd5 && state == LOCKED && losses == 0);
        cycle(16);
        read(STATUS, data[0]);
        check($sformatf("the raise to gear 4 flags loss of lock like a slip (gear %0d, status %h, losses %0d)",
                        gear, data[0], losses),
              !lock && losses == 1 && data[0][1] && data[0][7:4] == ACQUIRE);

        // No lock with a constant sign
        start(1024, 16, 1'b0);
        early = 1'b1;
        ok = 1'b1;
        for (int i = 0; i < 600; i++) begin
            cycle(1);
            if (lock)
                ok = 1'b0;
        end
        check("no lock with a constant sign", ok && !en);

        start(1024, 15, 1'b0);
        ok = 1'b1;
        for (int i = 0; i < 200; i++) begin
            early = i % 3 == 0;
            cycle(1);
            if (lock && gear != 5'd16)
                ok = 1'b0;
        end
        check("lock only in the finest gear", ok);

        // Enable forced by override
        start(1024, 16, 1'b1);
        check("the override enable bit forces the enable before lock", en && !lock);

        // Lock detector code window
        unit_rst_n  = 1'b0;
        cycle(1);
        unit_rst_n  = 1'b1;
        unit_finest = 1'b1;
        lock_cycle  = -1;
        for (int i = 0; i < 200; i++) begin
            unit_early = !unit_early;
            unit_code  = i % 8 < 4 ? 11'd1000 : 11'd1004;
            cycle(1);
            if (unit_lock && lock_cycle < 0)
                lock_cycle = i;
        end
        check($sformatf("lock with the code moving 4 LSB (cycle %0d)", lock_cycle), lock_cycle >= 63 && lock_cycle < 70);
        unit_finest = 1'b0;
        cycle(1);
        check("lock drops when finest drops", !unit_lock);

        unit_rst_n  = 1'b0;
        cycle(1);
        unit_rst_n  = 1'b1;
        unit_finest = 1'b1;
        ok = 1'b1;
        for (int i = 0; i < 400; i++) begin
            unit_early = !unit_early;
            unit_code  = i % 8 < 4 ? 11'd1000 : 11'd1005;
            cycle(1);
            if (unit_lock)
                ok = 1'b0;
        end
        check("no lock with the code moving 5 LSB", ok);

        unit_rst_n  = 1'b0;
        cycle(1);
        unit_rst_n  = 1'b1;
        ok = 1'b1;
        for (int i = 0; i < 400; i++) begin
            unit_early = (i / 64) % 2 == 0;
            unit_code  = 11'd1000;
            cycle(1);
            if (unit_lock)
                ok = 1'b0;
        end
        check("no lock without both signs in one window", ok);

        // Acquisition against the model
        // The signs come from the accumulator's distance to a target with
        // noise, as a settled proportional path would give them.
        target = 1300 * 1024 + 377;
        start(900, 0, 1'b0);
        model_load(900, 0);
        ok         = 1'b1;
        ok_extra   = 1'b1;
        lock_cycle = -1;
        for (int i = 0; i < 3000; i++) begin
            pfd_early = int'(accumulator) > target;
            early     = int'(accumulator) + noise(256) > target;
            model_step(early, pfd_early);
            cycle(1);
            if (int'(accumulator) != model_acc || int'(gear) != model_gear)
                ok = 1'b0;
            if (lock && lock_cycle < 0)
                lock_cycle = i;
            if (!outputs_known())
                ok_extra = 1'b0;
        end
        check("accumulator and gear follow the reference model over 3000 cycles", ok);
        check("no unknown output during acquisition", ok_extra);
        check($sformatf("acquisition from 900 to 1300.37 locks (cycle %0d, code %0d)", lock_cycle, code),
              lock_cycle > 0 && lock_cycle < 400 && lock && en && gear == 5'd16 &&
              (code == 11'd1300 || code == 11'd1301));

        // Co-simulation wrapper
        check($sformatf("wrapper shows its presets during reset (code %0d band %0d icp %0d m %0d)",
                        cosim_code, cosim_band, cosim_icp, cosim_m),
              cosim_code == 11'd1500 && cosim_band == 4'd5 && cosim_icp == 5'd7 && cosim_m == 3'd5 &&
              !cosim_cp_en && !cosim_forces && cosim_en && !cosim_lock && !cosim_bias_pd && !cosim_fast_start);
        cosim_rst_n = 1'b1;
        cycle(3);
        total = 0;
        for (int i = 0; i < 1024; i++) begin
            early = !early;
            total += int'(cosim_code);
            cycle(1);
        end
        check($sformatf("wrapper loads code 1500 + 512/1024 and runs closed (mean %.4f)", real'(total) / 1024.0),
              cosim_cp_en && cosim_en && cosim_lock && total >= 1500 * 1024 + 500 && total <= 1500 * 1024 + 524 &&
              cosim.logic_core.state == LOCKED);
        cosim_rst_n = 1'b0;
        early       = 1'b0;

        // Feedback counter
        start(1024, 16, 1'b0);
        fb_mode = FB_FIXED;
        foreach (fb_ratios[k]) begin
            fb_period = 4.0 / fb_ratios[k];
            cycle(8);
            total = 0;
            ok    = 1'b1;
            for (int i = 0; i < 256; i++) begin
                cycle(1);
                total += int'(fb_delta);
                if (fb_delta > 4'd8)
                    ok = 1'b0;
            end
            // Delays round to 1 ps, so the count expected is that of the period run.
            expected_real = 256.0 * 4.0 / (2.0 * real'(int'(500.0 * fb_period)) / 1000.0);
            check($sformatf("fb counter at %.2f times ref_clk: %0d edges in 256 cycles (expected %.1f)",
                            fb_ratios[k], total, expected_real),
                  ok && real'(total) - expected_real <= 1.0 && expected_real - real'(total) <= 1.0);
        end
        fb_mode = FB_REFERENCE;

        // Registers
        start(1000, 4, 1'b0);
        early = 1'b1;
        write(BAND_STEP, 8'ha5);
        write(LOCK_WINDOWS, 8'd12);
        write(LOCK_RANGE, 8'h37);
        read(BAND_STEP, data[0]);
        read(LOCK_WINDOWS, data[1]);
        read(LOCK_RANGE, data[2]);
        read(CONTROL, data[3]);
        read(STATUS, data[4]);
        read(DIVIDE, data[5]);
        check($sformatf("register write and read-back (%h %h %h %h %h %h)",
                        data[0], data[1], data[2], data[3], data[4], data[5]),
              data[0] == 8'ha5 && data[1] == 8'd12 && data[2] == 8'h37 && data[3] == (ENABLE | OVERRIDE) &&
              data[4] == {ACQUIRE, 4'd0} && data[5] == 8'd7);
        write(BAND_STEP, 8'd190);
        write(LOCK_WINDOWS, 8'd8);
        write(LOCK_RANGE, 8'hb4);
        previous_acc = int'(accumulator);
        gear_before  = int'(gear);
        cycle(1);
        read(CODE_HIGH, data[0]);
        read(CODE_LOW, data[1]);
        read(FRACTION_HIGH, data[2]);
        read(FRACTION_LOW, data[3]);
        read(GEAR, data[4]);
        check($sformatf("level and gear read in a row give one snapshot (%0d, %0d /1024, gear %0d)",
                        {data[0][2:0], data[1]}, {data[2][1:0], data[3]}, data[4]),
              int'({data[0][2:0], data[1], data[2][1:0], data[3]}) == previous_acc &&
              int'(data[4]) == gear_before && int'(accumulator) != previous_acc);

        write(CODE_HIGH, 8'd3);
        write(CODE_LOW, 8'd232);
        write(FRACTION_HIGH, 8'd2);
        write(FRACTION_LOW, 8'd188);
        write(GEAR, 8'd16);
        write(CONTROL, ENABLE | OVERRIDE | RESTART);
        cycle(1);
        check($sformatf("override code and fraction load together (accumulator %0d/1024)", accumulator),
              accumulator == 21'(1000 * 1024 + 700) && code == 11'd1000 && gear == 5'd16);

        // Start-up at N = 16
        power_up(8, 1.0, 1.0);
        wait_state(BIAS, 4, cycles);
        check($sformatf("leaving power-down starts the bias (cycle %0d)", cycles),
              cycles > 0 && fast_start && !bias_pd && !cp_en && !en);
        lock_cycles = cycles;
        wait_state(SEARCH, 40, cycles);
        check($sformatf("fast_start held 32 cycles (%0d), then the search (after %0d)", fast_cycles, cycles),
              fast_cycles == 32 && cycles == 32 && !fast_start);
        lock_cycles += cycles;
        wait_state(TRIM_UP, 400, cycles);
        lock_cycles += cycles;
        found_band = int'(band);
        icp_trim   = int'(icp);
        check($sformatf("band search at 4.0 GHz keeps band 10 (band %0d after %0d cycles)", found_band, cycles),
              found_band == 10 && cycles == 200);
        check($sformatf("trim runs at half the predicted code (icp %0d)", icp_trim),
              icp_trim == 5 && force_up && cp_en);
        wait_lock(1000, cycles);
        lock_cycles = cycles < 0 ? -1 : lock_cycles + cycles;
        read(TRIM_COUNT, data[0]);
        read(SEARCH_COUNT, data[1]);
        difference = int'(data[0]);
        check($sformatf("trim count difference about 13 and code from it (difference %0d, icp %0d)",
                        difference, icp),
              difference >= 12 && difference <= 14 && int'(icp) == rounded_code(icp_trim, difference));
        check($sformatf("lock from the end of power-down within 750 cycles (%0d, search count %0d)",
                        lock_cycles, data[1]),
              lock_cycles > 0 && lock_cycles < 750 && (data[1] == 8'd31 || data[1] == 8'd32));
        cycle(2);
        check("enable set after the first lock", en && lock);
        check($sformatf("loop open and enable low in every search and trim cycle (%0d, %0d)",
                        open_loop, en_in_search),
              open_loop == 0 && en_in_search == 0);

        // Prediction, boosted pump and approximation at N = 16
        power_up(8, 1.0, 1.0);
        wait_state(SOLVE, 800, cycles);
        solve_icp = int'(icp);
        cycle(1);
        deficit  = 256 - int'(dut.sequencer.trim_sum);
        deficit  = deficit > 63 ? 63 : deficit < -63 ? -63 : deficit;
        expected = 1024 * 1024 + deficit * 93 * 8 * 64;
        check($sformatf("code predicted from the trim sum %0d: %0d, target %.1f", dut.sequencer.trim_sum,
                        code, target_level() / 1024.0),
              int'(accumulator) == expected && (int'(code) == expected / 1024 || int'(code) == expected / 1024 + 1) &&
              real'(expected) > target_level() - 100.0 * 1024.0 && real'(expected) < target_level() + 100.0 * 1024.0);
        check($sformatf("pump on at six times the trim code while the code is worked out (icp %0d)", solve_icp),
              solve_icp == 30 && cp_en && !force_up && !force_dn && gear == 5'd0);
        step        = 128 * 1024;
        steps       = 0;
        spacing     = 0;
        steps_ok    = 1'b1;
        last_change = 1;
        reversals   = 0;
        raised_last = 1'b0;
        previous_acc = int'(accumulator);
        for (int i = 2; i <= 200 && state != ACQUIRE; i++) begin
            cycle(1);
            if (int'(accumulator) != previous_acc) begin
                raising = int'(accumulator) > previous_acc;
                if (steps == 0) begin
                    spacing = i;
                end else if (raising == raised_last) begin
                    if (i - last_change != 7)
                        steps_ok = 1'b0;
                end else begin
                    reversals++;
                    if (i - last_change < 3 || i - last_change > 7)
                        steps_ok = 1'b0;
                end
                raised_last = raising;
                if (int'(accumulator) - previous_acc != step && previous_acc - int'(accumulator) != step)
                    steps_ok = 1'b0;
                if (state == APPROACH && int'(icp) != 3 * int'(dut.sequencer.icp_target))
                    steps_ok = 1'b0;
                step        = step - step / 4 - step / 16 - step / 64;
                last_change = i;
                steps++;
            end
            previous_acc = int'(accumulator);
        end
        check($sformatf("first step of 128 LSB 28 cycles into SOLVE, then %0d steps shrinking by 1.49, 7 cycles apart or 3 to 7 on a reversal (%0d)",
                        steps - 1, reversals),
              steps_ok && spacing == 28 && steps == 16 && reversals > 0 && gear == 5'd10 && state == ACQUIRE);
        check($sformatf("pump at its trimmed code %0d on entering ACQUIRE, before the lock window (icp %0d)",
                        rounded_code(5, int'(dut.sequencer.trim_difference)), icp),
              state == ACQUIRE && int'(icp) == rounded_code(5, int'(dut.sequencer.trim_difference)));
        check($sformatf("approximation ends within 1 LSB of the target in gear 10 (%.2f, target %.2f)",
                        real'(accumulator) / 1024.0, target_level() / 1024.0),
              real'(accumulator) > target_level() - 1024.0 && real'(accumulator) < target_level() + 1024.0);
        // LOCKED is loaded from a running mean of the held gear's level with
        // a time constant of 16 cycles, kept here in 1/16 of a level step. The
        // signs run five up and five down, so the level never rests on its mean.
        begin
            bit held;
            int mean;
            held       = 1'b1;
            cycles     = -1;
            mean       = int'(accumulator) * 16;
            sign_model = 1'b0;
            for (int i = 1; i <= 100 && cycles < 0; i++) begin
                previous_acc = int'(accumulator);
                early        = (i / 5) % 2 == 1;
                cycle(1);
                if (lock) begin
                    cycles = i;
                end else begin
                    mean = mean + ((previous_acc * 16 - mean) >>> 4);
                    if (gear != 5'd10)
                        held = 1'b0;
                end
            end
            check("gear 10 held from the hand-over until the lock flag", held);
            check($sformatf("LOCKED starts from the running mean of the held gear (%0d/1024, mean %0d/1024, last %0d/1024)",
                            int'(accumulator), mean / 16, previous_acc),
                  int'(accumulator) == mean / 16 && gear == 5'd16);
            sign_model = 1'b1;
        end
        cycle(1);
        check($sformatf("lock 65 cycles after the hand-over, in the finest gear with the trimmed pump code (%0d, gear %0d, icp %0d)",
                        cycles, gear, icp),
              cycles == 65 && gear == 5'd16 && state == LOCKED &&
              int'(icp) == rounded_code(5, int'(dut.sequencer.trim_difference)));

        // DAC LSB field of LOCK_RANGE
        power_up(8, 1.0, 1.0);
        write(LOCK_RANGE, 8'h04);
        wait_state(SOLVE, 800, cycles);
        cycle(1);
        deficit  = 256 - int'(dut.sequencer.trim_sum);
        deficit  = deficit > 63 ? 63 : deficit < -63 ? -63 : deficit;
        check($sformatf("DAC LSB of 160 kHz predicts with 195 half LSB a count (deficit %0d)", deficit),
              int'(accumulator) == 1024 * 1024 + deficit * 195 * 8 * 64 && deficit != 0);
        write(LOCK_RANGE, 8'hb4);

        // Gain trim over the spread of Kp and at N = 8
        foreach (gains[k]) begin
            calibrate(moduli[k], 1.0, gains[k], found_band, icp_trim, lock_cycles);
            ideal = 10.0 * real'(moduli[k]) / 8.0 / gains[k];
            check($sformatf("trim at N = %0d, Kp x %.2f from code %0d: icp %0d against %.1f within 25 %% (band %0d, lock %0d)",
                            2 * moduli[k], gains[k], icp_trim, icp, ideal, found_band, lock_cycles),
                  icp_trim == trims[k] && real'(icp) <= 1.25 * ideal && real'(icp) >= 0.75 * ideal &&
                  found_band == nearest_band(moduli[k], 1.0) && lock_cycles > 0 && lock_cycles < 750);
        end

        // Target in the top quarter of a band gap
        calibrate(8, 4000.0 / (3963.0 + 0.8 * 250.0), 1.0, found_band, icp_trim, lock_cycles);
        check($sformatf("target 0.8 band steps above band 10 takes band 11 and locks (band %0d, lock %0d)",
                        found_band, lock_cycles),
              found_band == 11 && lock_cycles > 0 && lock);

        // At N = 8 a band step is 4 counts, so the binary search keeps the band
        // below and the count of the band above decides.
        calibrate(4, 2000.0 / (1962.9 + 0.65 * 250.0), 1.0, found_band, icp_trim, lock_cycles);
        check($sformatf("target 0.65 band steps above band 2 at N = 8 takes band 3 and locks (band %0d, lock %0d)",
                        found_band, lock_cycles),
              found_band == 3 && lock_cycles > 0 && lock);

        // Ring at twice the target at N = 8
        calibrate(4, 4000.0 / 3463.0, 1.0, found_band, icp_trim, lock_cycles);
        read(SEARCH_COUNT, data[0]);
        check($sformatf("ring at twice the target at N = 8 searches down to band %0d (count %0d, lock %0d)",
                        found_band, data[0], lock_cycles),
              found_band == nearest_band(4, 4000.0 / 3463.0) && lock_cycles > 0 &&
              data[0] >= 8'd31 && data[0] <= 8'd33);

        // Error states
        calibrate(8, 0.6, 1.0, found_band, icp_trim, lock_cycles);
        read(STATUS, data[0]);
        check($sformatf("no band reaches the target: error state (status %h)", data[0]),
              data[0] == {FAILED, 4'b0100} && found_band < 0 && !lock && !en && !cp_en && !force_up);
        write(CONTROL, ENABLE | RELOCK | POWER_DOWN);
        cycle(1);
        stopped = state == OFF && !en && !bias_pd;
        cycle(1);
        stopped = stopped && !bias_pd;
        cycle(1);
        check("power-down from the error state: OFF at once, bias_pd two cycles later",
              stopped && bias_pd && state == OFF);
        gain_scale = 0.1;
        ring_scale = 1.0;
        write(CONTROL, ENABLE | RELOCK | RESTART);
        wait_state(FAILED, 800, cycles);
        read(STATUS, data[0]);
        read(TRIM_COUNT, data[1]);
        check($sformatf("trim code above 31: error state (status %h, difference %0d, cycle %0d)",
                        data[0], data[1], cycles),
              data[0] == {FAILED, 4'b0100} && data[1] <= 8'd2 && !lock && !en && !cp_en);
        gain_scale = 1.0;
        write(CONTROL, ENABLE | RELOCK | RESTART);
        wait_lock(1000, cycles);
        check($sformatf("a restart leaves the error state and locks (%0d cycles)", cycles), cycles > 0 && cycles < 750);

        // Search tolerance scaled to the DAC's reach. Band 15 reads 28 or 29
        // counts at N = 16, 3 or 4 from the target, while the DAC reaches
        // 2.75 counts there with the reset DAC LSB.
        calibrate(8, 3575.0 / 5213.0, 1.0, found_band, icp_trim, lock_cycles);
        wait_state(FAILED, 400, cycles);
        read(SEARCH_COUNT, data[0]);
        check($sformatf("N = 16, band 15 three or four counts slow: error state from the search (count %0d, band %0d)",
                        data[0], found_band),
              state == FAILED && found_band < 0 && (data[0] == 8'd28 || data[0] == 8'd29) && !lock && !en);
        power_up(8, 3687.5 / 5213.0, 1.0);
        write(LOCK_RANGE, 8'hf4);
        wait_state(TRIM_UP, 300, cycles);
        read(SEARCH_COUNT, data[0]);
        check($sformatf("with a DAC LSB of 400 kHz three counts are within reach (count %0d, state %0d)", data[0], state),
              cycles > 0 && (data[0] == 8'd29 || data[0] == 8'd30));
        write(LOCK_RANGE, 8'hb4);

        // An approximation that ends at a rail in band 15 or band 0. The ring
        // slows or speeds up between the search and the trim, so the trim
        // predicts a code at the rail and the balance lies beyond it.
        power_up(8, 3800.0 / 5213.0, 1.0);
        wait_state(TRIM_UP, 300, cycles);
        found_band = int'(band);
        ring_scale = 0.70;
        wait_state(FAILED, 800, lock_cycles);
        read(STATUS, data[0]);
        check($sformatf("approximation at the top rail in band 15: error state (band %0d, code %0d, status %h, %0d cycles after the trim)",
                        found_band, code, data[0], lock_cycles),
              found_band == 15 && lock_cycles > 272 && data[0] == {FAILED, 4'b0100} && code >= 11'd2046 &&
              !lock && !en && !cp_en);
        power_up(4, 2050.0 / 1463.0, 1.0);
        wait_state(TRIM_UP, 300, cycles);
        found_band = int'(band);
        ring_scale = 1.9;
        wait_state(FAILED, 800, lock_cycles);
        read(STATUS, data[0]);
        check($sformatf("approximation at the bottom rail in band 0: error state (band %0d, code %0d, status %h, %0d cycles after the trim)",
                        found_band, code, data[0], lock_cycles),
              found_band == 0 && lock_cycles > 272 && data[0] == {FAILED, 4'b0100} && code <= 11'd1 &&
              !lock && !en && !cp_en);

        // ACQUIRE without lock: the first time-out searches again, the second
        // ends in the error state. A constant sign keeps the detector off.
        power_up(8, 1.0, 1.0);
        wait_state(ACQUIRE, 800, cycles);
        sign_model = 1'b0;
        early      = 1'b1;
        wait_state(SEARCH, 4200, cycles);
        read(STATUS, data[0]);
        check($sformatf("first ACQUIRE time-out searches again (%0d cycles, status %h)", cycles, data[0]),
              cycles == 4096 && !data[0][2] && data[0][7:4] == SEARCH && !lock);
        wait_state(ACQUIRE, 800, cycles);
        wait_state(FAILED, 4200, lock_cycles);
        read(STATUS, data[0]);
        check($sformatf("second ACQUIRE time-out: error state (%0d cycles, status %h)", lock_cycles, data[0]),
              lock_cycles == 4096 && data[0] == {FAILED, 4'b0100} && !lock && !en && !cp_en);

        // fb against the reference in ACQUIRE: one extra edge is let pass, and
        // a second runs the approximation again from the present level.
        power_up(8, 1.0, 1.0);
        wait_state(ACQUIRE, 800, cycles);
        icp_trim = int'(icp);
        cycle(8);
        extra_edges = 1;
        cycle(20);
        ok           = state == ACQUIRE && dut.sequencer.reruns == 3'd0;
        extra_edges  = 1;
        previous_acc = int'(accumulator);
        wait_state(APPROACH, 20, cycles);
        check($sformatf("two extra fb edges in ACQUIRE run the approximation again, one does not (%0d cycles, icp %0d from %0d)",
                        cycles, icp, icp_trim),
              ok && cycles > 0 && icp == 5'(icp_trim * 3 > 31 ? 31 : icp_trim * 3) && !lock && !en &&
              int'(accumulator) >= previous_acc - 1024 && int'(accumulator) <= previous_acc + 1024);
        wait_lock(400, lock_cycles);
        cycle(2);
        check($sformatf("then locks with the trimmed pump code (%0d cycles, icp %0d)", lock_cycles, icp),
              lock_cycles > 0 && state == LOCKED && int'(icp) == icp_trim && en);
        calibrate(8, 1.0, 1.0, found_band, icp_trim, lock_cycles);

        // Power-down
        write(BAND_STEP, 8'd191);
        stopped = en && !bias_pd;
        pd = 1'b1;
        cycle(3);
        ok      = !cp_en && !en && !lock && !fast_start && state == OFF;
        stopped = stopped && ok && !bias_pd;
        cycle(1);
        stopped = stopped && !en && !bias_pd;
        cycle(1);
        check("pd pin from lock: enable low on entering OFF, bias_pd two cycles later", stopped && !en && bias_pd);
        cycle(18);
        read(BAND_STEP, data[0]);
        read(STATUS, data[1]);
        check($sformatf("pd pin: bias off, pump off, enable low, registers kept (status %h)", data[1]),
              ok && bias_pd && !cp_en && !en && data[0] == 8'd191 && data[1] == {OFF, 4'b0000});
        rst_n = 1'b0;
        cycle(2);
        rst_n = 1'b1;
        cycle(8);
        check("pd held through reset keeps the logic powered down from the first start",
              state == OFF && bias_pd && !cp_en && !en && !fast_start);
        write(CONTROL, ENABLE | RELOCK);
        write(BAND_STEP, 8'd191);
        pd = 1'b0;
        wait_state(BIAS, 5, cycles);
        check("leaving the pd pin runs the full start-up", cycles > 0 && fast_start && !bias_pd);
        wait_lock(1000, cycles);
        cycle(2);
        check($sformatf("lock after the pd pin (%0d cycles)", cycles), cycles > 0 && en);
        write(BAND_STEP, 8'd190);
        stopped = en && !bias_pd;
        write(CONTROL, ENABLE | RELOCK | POWER_DOWN);
        cycle(1);
        stopped = stopped && !en && !bias_pd && state == OFF;
        cycle(1);
        stopped = stopped && !en && !bias_pd;
        cycle(1);
        check("power-down bit from lock: enable low on entering OFF, bias_pd two cycles later",
              stopped && !en && bias_pd);
        read(STATUS, data[0]);
        check("power-down bit acts as the pin", bias_pd && !cp_en && !en && data[0] == {OFF, 4'b0000});
        write(CONTROL, ENABLE | RELOCK);
        wait_state(BIAS, 5, cycles);
        check("clearing the power-down bit runs the full start-up", cycles > 0 && fast_start);

        // Override start from power-down
        wait_lock(1000, cycles);
        write(CONTROL, ENABLE | OVERRIDE | POWER_DOWN);
        cycle(2);
        fast_cycles = 0;
        write(CONTROL, ENABLE | OVERRIDE);
        wait_state(BIAS, 5, cycles);
        ok = cycles > 0 && fast_start && !bias_pd && !cp_en;
        wait_state(ACQUIRE, 40, cycles);
        check($sformatf("override start from power-down: bias start with fast_start for %0d cycles, then the override",
                        fast_cycles),
              ok && cycles == 32 && fast_cycles == 32 && !fast_start && cp_en && band == RESET_BAND &&
              icp == RESET_ICP);
        write(CONTROL, ENABLE | RELOCK);
        wait_lock(1000, cycles);

        // Lock supervision
        calibrate(8, 1.0, 1.0, found_band, icp_trim, lock_cycles);
        ok = 1'b1;
        for (int i = 0; i < 25000; i++) begin
            cycle(1);
            if (state != LOCKED)
                ok = 1'b0;
        end
        read(STATUS, data[0]);
        check($sformatf("25000 locked cycles (100 us) with noisy signs: no loss of lock (status %h, losses %0d)",
                        data[0], losses),
              ok && losses == 0 && data[0][1] == 1'b0 && en);
        // Two extra fb edges take 200 cycles. The switch of source and the
        // synchroniser can each bring the flag one edge earlier.
        fb_mode   = FB_FIXED;
        fb_period = 4.0 / 1.01;
        wait_state(SEARCH, 400, cycles);
        ok = !en && !cp_en;
        read(STATUS, data[0]);
        check($sformatf("an fb 1 %% fast slips and restarts the search (cycle %0d, status %h, losses %0d)", cycles, data[0], losses),
              cycles > 90 && cycles < 300 && ok && data[0][1] && losses == 1);
        fb_mode = FB_LOOP;
        wait_lock(1000, cycles);
        cycle(2);
        write(STATUS, 8'h02);
        read(STATUS, data[0]);
        check($sformatf("relock after the slip, sticky flag cleared by writing 1 (status %h)", data[0]),
              cycles > 0 && data[0] == {LOCKED, 4'b1001});

        // Slips of exactly 1 and 2 edges
        losses      = 0;
        extra_edges = 1;
        cycle(50);
        read(SLIP, data[0]);
        check($sformatf("one extra fb edge in lock: no loss of lock (slip %0d)", $signed(data[0])),
              losses == 0 && state == LOCKED && data[0] == 8'd1);
        extra_edges = 1;
        cycle(10);
        check($sformatf("a second extra fb edge flags loss of lock (losses %0d)", losses), losses == 1 && !en);
        wait_lock(1000, cycles);
        cycle(2);
        losses     = 0;
        skip_edges = 1;
        cycle(50);
        check("one missing fb edge in lock: no loss of lock", losses == 0 && state == LOCKED);
        skip_edges = 1;
        cycle(10);
        check($sformatf("a second missing fb edge flags loss of lock (losses %0d)", losses), losses == 1);
        wait_lock(1000, cycles);
        cycle(2);

        // Band step near the top rail. The loop restarts above the step's
        // threshold, because a drive across the code range would raise the
        // gear to a loss of lock first.
        losses      = 0;
        band_before = int'(band);
        write(CONTROL, ENABLE | RELOCK | OVERRIDE);
        write(BAND, 8'(band_before));
        write(CODE_HIGH, 8'd7);
        write(CODE_LOW, 8'd198);
        write(GEAR, 8'd16);
        ring_scale  = 4000.0 / ((real'(band_before) + ORIGIN) * BAND_MHZ + 1992.5 * LSB_MHZ);
        write(CONTROL, ENABLE | RELOCK | OVERRIDE | RESTART);
        ok = 1'b0;
        for (int i = 0; i < 6000 && !ok; i++) begin
            previous_acc = int'(accumulator);
            cycle(1);
            if (int'(band) != band_before)
                ok = 1'b1;
        end
        code_before = previous_acc / 1024;
        check($sformatf("code near the top rail steps the band up with the code on the same edge (%0d to %0d, band %0d)",
                        code_before, code, band),
              ok && int'(band) == band_before + 1 && code_before >= 1984 &&
              int'(accumulator) == previous_acc - 760 * 1024 &&
              int'(code) - (code_before - 760) >= 0 && int'(code) - (code_before - 760) <= 1 && state == LOCKED);
        wait_lock(2000, cycles);
        check($sformatf("no loss of lock over the band step (losses %0d, code %0d)", losses, code),
              losses == 0 && cycles > 0 && state == LOCKED);

        // Rail with no band left
        write(CONTROL, ENABLE | OVERRIDE);
        write(BAND, 8'd15);
        write(CODE_HIGH, 8'd7);
        write(CODE_LOW, 8'd251);
        write(GEAR, 8'd16);
        ring_scale = 4000.0 / ((15.0 + ORIGIN) * BAND_MHZ + 2045.5 * LSB_MHZ);
        write(CONTROL, ENABLE | OVERRIDE | RESTART);
        wait_lock(1000, cycles);
        cycle(2);
        ring_scale = 0.9 * ring_scale;
        losses = 0;
        wait_state(ACQUIRE, 8000, cycles);
        read(STATUS, data[0]);
        check($sformatf("code at the rail in band 15 flags loss of lock (cycle %0d, status %h, code %0d)",
                        cycles, data[0], code),
              cycles > 0 && losses == 1 && data[0][1] && code >= 11'd2046 && band == 4'd15);

        // Divide write during the search
        power_up(8, 1.0, 1.0);
        wait_state(SEARCH, 40, cycles);
        cycle(60);
        write(DIVIDE, 8'd3);
        check($sformatf("divide write during the search starts it again at band 8 (band %0d, m %0d)", band, m),
              state == SEARCH && band == 4'd8 && m == 3'd3 && dut.sequencer.timer == 13'd0);
        wait_lock(1000, cycles);
        cycle(2);
        check($sformatf("then locks at N = 8 (band %0d, %0d cycles)", band, cycles),
              cycles > 0 && band == 4'(nearest_band(4, 1.0)) && en);

        // Divide change down and up
        // The prediction scales the position band x 760 + code + 3300 by
        // M'/M. The ring here has its origin 3409 LSB below band 0, so the
        // code lands about 55 LSB high. The DAC LSB field is set far off on
        // the write and must not move the prediction.
        calibrate(8, 1.0, 1.0, found_band, icp_trim, lock_cycles);
        losses      = 0;
        code_before = int'(accumulator) / 1024;
        band_before = int'(band);
        write(LOCK_RANGE, 8'h04);
        write(DIVIDE, 8'd3);
        wait_state(RELOCK_DIVIDE, 100, cycles);
        target = code_before + divide_shift(band_before, code_before, 8, 4) + (band_before - int'(band)) * 760;
        check($sformatf("divide 16 to 8 in %0d cycles: pump code halved, band %0d and code %0d predicted (%0d expected, balance %.0f)",
                        cycles, band, code, target, target_level() / 1024.0),
              m == 3'd3 && dut.sequencer.icp_target == dut.sequencer.icp_next && dut.sequencer.icp_target == 5'd5 &&
              icp == 5'd15 && en && cycles == 22 &&
              band == 4'(nearest_band(4, 1.0)) && int'(code) >= target - 1 && int'(code) <= target + 1 &&
              real'(code) > target_level() / 1024.0 && real'(code) < target_level() / 1024.0 + 100.0);
        wait_lock(384, cycles);
        cycle(2);
        write(LOCK_RANGE, 8'hb4);
        check($sformatf("relock at N = 8 within 384 cycles, enable held, pump back at code 5 (%0d)", cycles),
              cycles > 0 && en && losses == 0 && state == LOCKED && icp == 5'd5);
        // A write of the present ratio would reload the path in gear 0.
        gear_before = int'(gear);
        ok          = 1'b1;
        write(DIVIDE, 8'd3);
        for (int i = 0; i < 300; i++) begin
            cycle(1);
            if (!lock || !en || state != LOCKED || int'(gear) != gear_before || m != 3'd3 || icp != 5'd5)
                ok = 1'b0;
        end
        check($sformatf("a DIVIDE write of the present ratio in lock is ignored (gear %0d, state %0d)", gear, state),
              ok && losses == 0);

        // A raise loaded above its balance descends in steps of the climb
        // until the first sign calls for a step up. The ring is made 3 %
        // faster on the write, about 270 LSB at N = 12.
        code_before = int'(accumulator) / 1024;
        write(DIVIDE, 8'd5);
        ring_scale = 1.03;
        wait_state(RELOCK_DIVIDE, 100, cycles);
        steps        = 0;
        step         = 0;
        ok           = 1'b1;
        previous_acc = int'(accumulator);
        for (int i = 0; i < 300 && state == RELOCK_DIVIDE && dut.sequencer.approaching; i++) begin
            cycle(1);
            if (int'(accumulator) > previous_acc)
                break;
            if (int'(accumulator) < previous_acc) begin
                if (previous_acc - int'(accumulator) != 93 * 240)
                    ok = 1'b0;
                steps++;
            end
            previous_acc = int'(accumulator);
        end
        check($sformatf("divide 8 to 12 loaded above its balance: %0d steps down of exactly 93 x 240/1024 LSB before the first step up",
                        steps),
              ok && steps >= 8 && m == 3'd5);
        wait_lock(384, cycles);
        cycle(2);
        check($sformatf("then relocks at N = 12 inside the mask with enable held (%0d cycles)", cycles),
              cycles > 0 && en && losses == 0 && state == LOCKED);
        write(DIVIDE, 8'd3);
        ring_scale = 1.0;
        wait_state(RELOCK_DIVIDE, 100, cycles);
        wait_lock(384, cycles);
        cycle(2);
        check($sformatf("and back to N = 8 with the ring restored (%0d cycles)", cycles),
              cycles > 0 && en && losses == 0 && state == LOCKED && m == 3'd3);

        // Writes during a change. The ratio being moved to is ignored in
        // PREDICT and RELOCK_DIVIDE and read back from DIVIDE.
        divide_watch = 1'b1;
        divide_gaps  = 0;
        divide_searches = 0;
        write(DIVIDE, 8'd5);
        cycle(3);
        ok = state == PREDICT;
        read(DIVIDE, data[0]);
        write(DIVIDE, 8'd5);
        ok = ok && state == PREDICT && dut.sequencer.phase == 3'd1;
        wait_state(RELOCK_DIVIDE, 100, cycles);
        write(DIVIDE, 8'd5);
        read(DIVIDE, data[1]);
        check($sformatf("the ratio being moved to, written in PREDICT and RELOCK_DIVIDE, is ignored and read back (DIVIDE %h, %h, %0d cycles)",
                        data[0], data[1], cycles),
              ok && data[0] == 8'd5 && data[1] == 8'd5 && cycles > 0 && cycles < 22 && state == RELOCK_DIVIDE && m == 3'd5);
        wait_lock(512, cycles);
        cycle(2);
        check($sformatf("then relocks at N = 12 with enable held and no search (%0d cycles, en low %0d, searches %0d)",
                        cycles, divide_gaps, divide_searches),
              cycles > 0 && state == LOCKED && m == 3'd5 && divide_gaps == 0 && divide_searches == 0 && losses == 0);

        // Another ratio in PREDICT starts the prediction again for it.
        code_before = int'(accumulator) / 1024;
        band_before = int'(band);
        write(DIVIDE, 8'd3);
        cycle(3);
        write(DIVIDE, 8'd4);
        ok = state == PREDICT && dut.sequencer.phase == 3'd0 && dut.sequencer.divide_next == 3'd4;
        wait_state(RELOCK_DIVIDE, 100, cycles);
        target = code_before + divide_shift(band_before, code_before, 6, 5) + (band_before - int'(band)) * 760;
        check($sformatf("a third ratio written in PREDICT predicts again for it (%0d cycles, code %0d, %0d expected)",
                        cycles, int'(accumulator) / 1024, target),
              ok && cycles == 22 && m == 3'd4 && int'(accumulator) / 1024 >= target - 1 &&
              int'(accumulator) / 1024 <= target + 1);
        wait_lock(512, cycles);
        cycle(2);
        check($sformatf("then relocks at N = 10 with enable held (%0d cycles, en low %0d, searches %0d)",
                        cycles, divide_gaps, divide_searches),
              cycles > 0 && state == LOCKED && m == 3'd4 && divide_gaps == 0 && divide_searches == 0 && losses == 0);

        // Another ratio in RELOCK_DIVIDE waits for the lock and then moves on.
        write(DIVIDE, 8'd5);
        wait_state(RELOCK_DIVIDE, 100, cycles);
        write(DIVIDE, 8'd3);
        read(DIVIDE, data[0]);
        ok = 1'b1;
        lock_cycles = -1;
        for (int i = 0; i < 1200 && lock_cycles < 0; i++) begin
            cycle(1);
            if (lock && m != 3'd3)
                ok = 1'b0;
            if (lock && m == 3'd3)
                lock_cycles = i;
        end
        cycle(2);
        check($sformatf("a ratio written in RELOCK_DIVIDE follows the lock without a flag in between (DIVIDE %h, %0d cycles, en low %0d, searches %0d)",
                        data[0], lock_cycles, divide_gaps, divide_searches),
              ok && data[0] == 8'd3 && lock_cycles > 0 && state == LOCKED && m == 3'd3 && divide_gaps == 0 &&
              divide_searches == 0 && losses == 0);

        // The old ratio written back in PREDICT cancels the change.
        write(DIVIDE, 8'd5);
        cycle(2);
        write(DIVIDE, 8'd3);
        cycle(1);
        read(DIVIDE, data[0]);
        check($sformatf("the present ratio written in PREDICT cancels the change (state %0d, m %0d, DIVIDE %h)",
                        state, m, data[0]),
              state == LOCKED && lock && m == 3'd3 && data[0] == 8'd3 && divide_gaps == 0 && divide_searches == 0);
        divide_watch = 1'b0;

        // Power-down in PREDICT restarts at the written ratio.
        write(DIVIDE, 8'd5);
        cycle(3);
        write(CONTROL, ENABLE | RELOCK | POWER_DOWN);
        cycle(8);
        write(CONTROL, ENABLE | RELOCK);
        wait_state(BIAS, 10, cycles);
        ok = cycles > 0 && m == 3'd5;
        wait_lock(1200, cycles);
        cycle(2);
        read(DIVIDE, data[0]);
        check($sformatf("power-down in PREDICT restarts at the written ratio from the first BIAS cycle (m %0d, DIVIDE %h, %0d cycles, band %0d)",
                        m, data[0], cycles, band),
              ok && cycles > 0 && state == LOCKED && m == 3'd5 && data[0] == 8'd5 && band == 4'(nearest_band(6, 1.0)));
        write(DIVIDE, 8'd3);
        wait_state(RELOCK_DIVIDE, 100, cycles);
        wait_lock(512, cycles);
        cycle(2);
        check($sformatf("and back to N = 8 (%0d cycles)", cycles), cycles > 0 && state == LOCKED && m == 3'd3);
        losses = 0;

        // A raise is loaded 20 LSB below the prediction (5 LSB a step of M)
        // and climbs in capped steps to a ceiling 760 LSB above it. The ring
        // is made 6 % slower on the write, so the balance lies above the
        // ceiling, and is then set to balance where the approximation ended.
        code_before = int'(accumulator) / 1024;
        band_before = int'(band);
        write(DIVIDE, 8'd7);
        ring_scale = 0.94;
        wait_state(RELOCK_DIVIDE, 100, cycles);
        target = code_before + divide_shift(band_before, code_before, 4, 8) + 760 - (int'(band) - band_before) * 760;
        check($sformatf("divide 8 to 16: loaded 780 LSB below the ceiling, which is the prediction plus 760 LSB (code %0d, ceiling %0d, expected %0d, icp %0d)",
                        int'(accumulator) / 1024, int'(dut.sequencer.approach_top) / 1024, target, icp),
              m == 3'd7 && dut.sequencer.icp_target == 5'd10 && icp == 5'd30 && en &&
              int'(dut.sequencer.approach_top) / 1024 >= target - 1 && int'(dut.sequencer.approach_top) / 1024 <= target + 1 &&
              int'(dut.sequencer.approach_top) - int'(accumulator) == 780 * 1024 &&
              real'(accumulator) < target_level());
        target       = int'(dut.sequencer.approach_top);
        step         = 0;
        steps        = 0;
        previous_acc = int'(accumulator);
        ok           = 1'b1;
        for (int i = 0; i < 400 && state == RELOCK_DIVIDE && dut.sequencer.approaching; i++) begin
            cycle(1);
            if (int'(accumulator) - previous_acc > step)
                step = int'(accumulator) - previous_acc;
            if (int'(accumulator) > previous_acc)
                steps++;
            if (int'(accumulator) > target)
                ok = 1'b0;
            previous_acc = int'(accumulator);
        end
        check($sformatf("every upward step of a raise at most 93 x 240/1024 LSB (%0d steps up, largest %0d/1024)",
                        steps, step),
              step == 93 * 240 && steps >= 5);
        check($sformatf("the raise stops at its ceiling (accumulator %.2f, ceiling %.2f)",
                        real'(accumulator) / 1024.0, real'(target) / 1024.0),
              ok && int'(accumulator) >= target - 1024);
        // The climb of 780 LSB ends inside the mask of 512 cycles, and gear 10 locks there.
        ring_scale = 4000.0 / ((real'(band) + ORIGIN) * BAND_MHZ + real'(accumulator) / 1024.0 * LSB_MHZ);
        wait_lock(1200, cycles);
        cycle(2);
        check($sformatf("lock at N = 16 inside the mask after the climb (%0d cycles, losses %0d)", cycles, losses),
              cycles > 0 && losses == 0 && state == LOCKED && m == 3'd7);
        losses = 0;

        // Divide change with a prediction 20 % wrong
        write(DIVIDE, 8'd3);
        ring_scale = 0.8;
        wait_state(RELOCK_DIVIDE, 100, cycles);
        wait_state(SEARCH, 600, cycles);
        check($sformatf("prediction 20 %% wrong: mask ends after 512 cycles, full search with enable low (%0d)",
                        cycles),
              cycles == 512 && !en && losses == 1);
        wait_lock(1000, cycles);
        cycle(2);
        check($sformatf("lock after the search (%0d cycles, band %0d)", cycles, band),
              cycles > 0 && band == 4'(nearest_band(4, 0.8)) && en);
        check($sformatf("enable low in every search and trim cycle of all runs (%0d, %0d)", open_loop, en_in_search),
              open_loop == 0 && en_in_search == 0);
        check($sformatf("enable low for two cycles before every rise of bias_pd (%0d of %0d)", early_stops, bias_stops),
              early_stops == 0 && bias_stops >= 5);

        // Reset during a run
        #1.3;
        rst_n = 1'b0;
        #0.2;
        check("asynchronous reset restores the reset values at once",
              code == RESET_CODE && band == RESET_BAND && !cp_en && !lock && en && outputs_known());

        // Lock detector against fb count errors
        unit_code = 11'd1000;
        for (int pattern = 0; pattern < 2; pattern++) begin
            unit_rst_n = 1'b0;
            cycle(1);
            unit_rst_n  = 1'b1;
            unit_finest = 1'b1;
            ok = 1'b1;
            for (int i = 0; i < 400; i++) begin
                unit_early    = !unit_early;
                unit_fb_delta = pattern == 0 ? 4'd2 : i % 48 == 20 ? 4'd0 : i % 48 == 21 ? 4'd2 : 4'd1;
                cycle(1);
                if (unit_lock)
                    ok = 1'b0;
            end
            check(pattern == 0 ? "no lock with two fb edges in every cycle" :
                                 "no lock with a missed and an extra fb edge in every window", ok);
        end

        unit_rst_n = 1'b0;
        cycle(1);
        unit_rst_n = 1'b1;
        lock_cycle = -1;
        for (int i = 0; i < 200; i++) begin
            unit_early    = !unit_early;
            unit_fb_delta = i == 30 ? 4'd2 : 4'd1;
            cycle(1);
            if (unit_lock && lock_cycle < 0)
                lock_cycle = i;
        end
        check($sformatf("one fb count error restarts the window (lock at cycle %0d)", lock_cycle),
              lock_cycle >= 94 && lock_cycle < 100);
        unit_fb_delta = 4'd1;
        unit_finest   = 1'b0;

        // Loop at twice the target
        sign_model = 1'b0;
        fb_mode    = FB_REFERENCE;
        start(1024, 16, 1'b0);
        fb_mode   = FB_FIXED;
        fb_period = 2.0;
        ok = 1'b1;
        for (int i = 0; i < 600; i++) begin
            early = !early;
            cycle(1);
            if (lock || en || state == LOCKED)
                ok = 1'b0;
        end
        check("no lock with fb at twice the reference and alternating signs", ok);
        fb_mode = FB_REFERENCE;
        alternate(200);
        check("lock once fb follows the reference again", lock && en);

        // Slip count in every phase of lock
        fb_mode = FB_JITTER;
        foreach (fb_phases[k]) begin
            fb_phase = fb_phases[k];
            start(1024, 16, 1'b0);
            alternate(200);
            ok     = state == LOCKED;
            losses = 0;
            alternate(400);
            check($sformatf("fb %.2f ns +-0.1 ns from ref_clk: SLIP reads 0 in lock (%0d to %0d)",
                            fb_phases[k], slip_low, slip_high),
                  ok && slip_low == 0 && slip_high == 0 && losses == 0);
            extra_edges = 1;
            alternate(50);
            check($sformatf("fb %.2f ns: one extra edge reads 1 with no loss (%0d to %0d, losses %0d)",
                            fb_phases[k], slip_low, slip_high, losses),
                  slip_high == 1 && int'($signed(reg_rdata)) == 1 && losses == 0 && state == LOCKED);
            extra_edges = 1;
            alternate(10);
            check($sformatf("fb %.2f ns: a second extra edge flags loss of lock (losses %0d)", fb_phases[k], losses),
                  losses == 1);

            start(1024, 16, 1'b0);
            alternate(200);
            losses     = 0;
            skip_edges = 1;
            alternate(50);
            check($sformatf("fb %.2f ns: one missed edge reads -1 with no loss (%0d to %0d, losses %0d)",
                            fb_phases[k], slip_low, slip_high, losses),
                  slip_low == -1 && int'($signed(reg_rdata)) == -1 && losses == 0 && state == LOCKED);
            skip_edges = 1;
            alternate(10);
            check($sformatf("fb %.2f ns: a second missed edge flags loss of lock (losses %0d)", fb_phases[k], losses),
                  losses == 1);
        end
        fb_mode = FB_REFERENCE;

        // Fine segment on its own
        unit_rst_n = 1'b0;
        unit_hold  = 1'b0;
        cycle(1);
        unit_rst_n = 1'b1;
        foreach (segment_codes[k]) begin
            unit_next = 11'(segment_codes[k]);
            cycle(1);
            check($sformatf("outside lock code %0d splits as %0d + %0d", segment_codes[k], unit_coarse, unit_count),
                  unit_coarse == 11'(segment_split[k]) && int'(unit_count) == segment_codes[k] - segment_split[k]);
        end

        unit_next = 11'd1000;
        cycle(1);
        unit_hold = 1'b1;
        ok = 1'b1;
        for (int i = 1; i <= 4; i++) begin
            unit_next = 11'(1000 + i);
            cycle(1);
            if (unit_coarse != 11'd996 || int'(unit_count) != 4 + i)
                ok = 1'b0;
        end
        unit_next = 11'd1005;
        cycle(1);
        check($sformatf("in lock the count rises to 8 and code 1005 re-centres (%0d + %0d)", unit_coarse, unit_count),
              ok && unit_coarse == 11'd1001 && unit_count == 4'd4);
        for (int i = 1; i <= 4; i++) begin
            unit_next = 11'(1005 - i);
            cycle(1);
            if (unit_coarse != 11'd1001 || int'(unit_count) != 4 - i)
                ok = 1'b0;
        end
        unit_next = 11'd1000;
        cycle(1);
        check($sformatf("in lock the count falls to 0 and code 1000 re-centres (%0d + %0d)", unit_coarse, unit_count),
              ok && unit_coarse == 11'd996 && unit_count == 4'd4);
        unit_next = 11'd1190;
        cycle(1);
        check($sformatf("a band step of 190 re-centres in one cycle (%0d + %0d)", unit_coarse, unit_count),
              unit_coarse == 11'd1186 && unit_count == 4'd4);
        unit_next = 11'd5;
        cycle(1);
        unit_next = 11'd1;
        cycle(1);
        check($sformatf("in lock near code 0 the count takes the rest (%0d + %0d)", unit_coarse, unit_count),
              unit_coarse == 11'd1 && unit_count == 4'd0);
        unit_next = 11'd0;
        cycle(1);
        check($sformatf("in lock code 0 re-centres to coarse 0 (%0d + %0d)", unit_coarse, unit_count),
              unit_coarse == 11'd0 && unit_count == 4'd0);

        // A random walk of one code a cycle, with a drift of one code in 64 cycles
        unit_next = 11'd1500;
        cycle(1);
        ok           = 1'b1;
        recentres    = 0;
        coarse_moves = 0;
        for (int i = 0; i < 3000; i++) begin
            code_before = int'(unit_coarse);
            expected    = int'(unit_count) + (noise(1) + (i % 64 == 0 ? 1 : 0));
            unit_next   = 11'(int'(unit_coarse) + expected);
            cycle(1);
            if (int'(unit_coarse) + int'(unit_count) != int'(unit_next) || unit_count > 4'd8)
                ok = 1'b0;
            if (expected >= 0 && expected <= 8) begin
                if (int'(unit_coarse) != code_before)
                    ok = 1'b0;
            end else begin
                recentres++;
                if (unit_count != 4'd4)
                    ok = 1'b0;
            end
            if (int'(unit_coarse) != code_before)
                coarse_moves++;
        end
        check($sformatf("random walk in lock: nominal kept, count 0 to 8, %0d coarse moves for %0d re-centres",
                        coarse_moves, recentres),
              ok && recentres > 0 && coarse_moves == recentres);
        unit_hold = 1'b0;

        ok = 1'b1;
        for (int i = 0; i < 200; i++) begin
            unit_level = 21'(1200 * 1024 + 357 * i);
            #0.5;
            unit_next_code = unit_dsm_next;
            cycle(1);
            if (unit_dsm_code != unit_next_code)
                ok = 1'b0;
        end
        check("the modulator's code is its next code of the cycle before", ok);

        // Fine segment of the device in lock
        start(1000, 16, 1'b0);
        alternate(200);
        code_before = int'(coarse);
        ok = state == LOCKED;
        for (int i = 0; i < 600; i++) begin
            early = !early;
            cycle(1);
            if (int'(coarse) != code_before)
                ok = 1'b0;
        end
        check($sformatf("coarse code %0d held over 600 locked cycles, count %0d", coarse, count), ok);
        check($sformatf("nominal value is the modulator's code with a thermometer count in %0d cycles (%0d errors)",
                        segment_cycles, segment_errors),
              segment_cycles > 50000 && segment_errors == 0);
        read(CODE_HIGH, data[0]);
        check($sformatf("CODE_HIGH reads the count in bits 7 to 4 (%02h, count %0d)", data[0], count),
              data[0][7:4] == count && data[0][2:0] == 3'(accumulator >> 18));

        // Icarus sets a failing exit status only through $fatal, Verilator in the final block.
`ifndef VERILATOR
        if (failed != 0)
            $fatal(1);
`endif
        $finish;
    end

    // Summary and exit status
    final begin
        $display("%0d passed, %0d failed", passed, failed);
`ifdef VERILATOR
        if (failed != 0)
            $c("std::exit(1);");
`endif
    end

endmodule
