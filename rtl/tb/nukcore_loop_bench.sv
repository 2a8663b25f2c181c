// ----------------------------------------------------------------------------
// nukcore_loop_bench.sv   logic bench closed around the real-number model
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_loop_bench;

    import nukcore_map::*;
    import nukcore_model_params::*;

    localparam real REF_PERIOD_NS  = 4.0;
    localparam real LOCK_LIMIT_NS  = 3000.0;
    localparam real SETUP_LIMIT_NS = 10000.0;
    localparam real HOLD_NS        = 10000.0;
    localparam real ERROR_LIMIT_NS = 40000.0;
    localparam real DRIFT_NS       = 96000.0;
    localparam real DRIFT_LSB      = 16.0;
    localparam real CROSSOVER_HZ   = 4.0e6;
    localparam real TWO_PI         = 6.283185307179586;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    logic       ref_run       = 1'b0;
    real        first_edge_s  = 4.0e-9;
    real        step_s        = 0.0;
    real        step_at_s     = 1.0;

    logic       ref_clk;
    logic       rst_n         = 1'b1;
    logic       pd            = 1'b0;
    logic [3:0] reg_addr      = STATUS;
    logic [7:0] reg_wdata     = '0;
    logic       reg_we        = 1'b0;
    logic [7:0] reg_rdata;

    real        temperature_k = 0.0;
    real        supply_v      = 0.0;
    logic       noise         = 1'b1;
    int         seed          = 1;

    // ------------------------------------------------------------------------
    // Model with the real logic
    // ------------------------------------------------------------------------
    logic       clk_out;
    logic       lock;

    nukcore_model_ref reference (
        .run             (ref_run),
        .first_edge_s    (first_edge_s),
        .step_s          (step_s),
        .step_at_s       (step_at_s),
        .sweep_hz_per_s  (0.0),
        .sweep_at_s      (0.0),
        .modulation_hz   (0.0),
        .modulation_s    (0.0),
        .modulation_at_s (0.0),
        .ref_clk         (ref_clk)
    );

    // The logic inside keeps the product defaults: autostart at M = 8 without override.
    nukcore_model model (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .pd            (pd),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .clk_out       (clk_out),
        .lock          (lock),
        .cold_start    (1'b1),
        .preset_hold   (1'b0),
        .preset_band   (4'd0),
        .preset_code   (11'd0),
        .preset_m      (3'd0),
        .temperature_k (temperature_k),
        .supply_v      (supply_v),
        .noise         (noise),
        .seed          (seed)
    );

    wire [10:0] code       = model.code;
    wire [10:0] coarse     = model.coarse;
    wire [7:0]  fine       = model.fine;
    wire [3:0]  band       = model.band;
    wire [4:0]  icp        = model.icp;
    wire [2:0]  m          = model.m;
    wire        cp_en      = model.cp_en;
    wire        force_up   = model.force_up;
    wire        force_dn   = model.force_dn;
    wire        en         = model.en;
    wire        bias_pd    = model.bias_pd;
    wire        fast_start = model.fast_start;
    wire        osc        = model.osc;
    wire        early      = model.early;
    wire        pfd_early  = model.pfd_early;

    wire [3:0]  state        = model.logic_core.state;
    wire [4:0]  gear         = model.logic_core.integral.gear;
    wire [20:0] accumulator  = model.logic_core.integral.accumulator;
    wire        lost_sticky  = model.logic_core.lost_sticky;
    wire [12:0] trim_count   = model.logic_core.trim_difference;
    wire [11:0] search_count = model.logic_core.searched;

    // Icarus misreads $isunknown of a concatenation, so a net is used.
    wire [38:0] outputs_all = {coarse, fine, band, icp, m, cp_en, force_up, force_dn, en, lock, bias_pd, fast_start,
                               clk_out};

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (ok) begin
            $display("pass  %-32s %s", name, detail);
        end else begin
            failures++;
            $display("FAIL  %-32s %s", name, detail);
        end
    endtask

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    // Every check samples half a reference cycle after the edge, away from
    // the logic's updates.
    bit         monitoring         = 1'b0;
    int         unknown_cycles     = 0;
    int         enable_violations  = 0;
    int         calibration_cycles = 0;
    int         runt_edges         = 0;
    real        first_runt         = -1.0;
    int         clk_out_edges      = 0;
    int         search_entries     = 0;
    int         locked_exits       = 0;
    int         divide_mask_cycles = 0;
    int         first_window_count = -1;
    int         searched_band      = -1;
    real        en_low_since       = 0.0;
    logic [3:0] last_state         = START;
    bit         watching           = 1'b0;
    int         watched_low        = 0;
    int         acquire_reruns     = 0;

    function automatic bit calibrating(input logic [3:0] value);
        return value == BIAS || value == SEARCH || value == NEXT || value == TRIM_UP || value == TRIM_DN ||
               value == SOLVE || value == FAILED || value == OFF;
    endfunction

    always @(negedge ref_clk) begin
        if (monitoring) begin
            if ($isunknown(outputs_all))
                unknown_cycles++;
            if (calibrating(state)) begin
                calibration_cycles++;
                if (en !== 1'b0)
                    enable_violations++;
            end
        end

        if (watching && (lock !== 1'b1 || en !== 1'b1 || state != LOCKED))
            watched_low++;
        if (state == SEARCH && last_state != SEARCH)
            search_entries++;
        if (last_state == LOCKED && state != LOCKED && state != PREDICT)
            locked_exits++;
        if (state == TRIM_UP && last_state != TRIM_UP)
            searched_band = int'(band);
        if (state == RELOCK_DIVIDE) begin
            if (last_state != RELOCK_DIVIDE)
                divide_mask_cycles = 0;
            divide_mask_cycles++;
        end
        if (state == APPROACH && last_state == ACQUIRE)
            acquire_reruns++;
        last_state = state;
    end

    // First window of a search, at band 8
    always @(posedge ref_clk)
        if (model.logic_core.sequencer.state == SEARCH && model.logic_core.sequencer.window_done
                && model.logic_core.sequencer.search_bit == 2'd3)
            first_window_count = int'(model.logic_core.sequencer.count_total);

    always @(negedge en)
        en_low_since = $realtime;

    // Fine segment. The nominal value must be the modulator's code in every
    // cycle, with a thermometer count of 0 to 8. In the states that hold the
    // coarse code it may move only on a re-centre, a cycle in which the count
    // would have left 0 to 8, and the count is then 4 (or the code itself
    // below code 4). The hold of the edge just passed was sampled half a
    // cycle before it.
    int          segment_cycles      = 0;
    int          segment_errors      = 0;
    int          first_segment_error = -1;
    int          recentre_errors     = 0;
    int          coarse_moves        = 0;
    int          recentres           = 0;
    int          largest_step        = 0;
    bit          segment_valid       = 1'b0;
    logic        last_hold           = 1'b0;
    logic [10:0] last_code           = '0;
    logic [10:0] last_coarse         = '0;
    int          last_count          = 0;
    logic [3:0]  last_band_segment   = '0;
    logic [3:0]  last_state_segment  = START;

    wire [3:0]  count = 4'($countones(fine));

    always @(negedge ref_clk) begin
        int  reached;
        bit  needed;
        bit  moved;
        bit  steady;

        steady             = state == LOCKED && last_state_segment == LOCKED && band == last_band_segment;
        last_band_segment  = band;
        last_state_segment = state;
        if (rst_n === 1'b1 && model.logic_core.driving === 1'b1) begin
            segment_cycles++;
            if (code !== model.logic_core.integral_code || count > 4'd8 ||
                    fine !== 8'((16'd1 << count) - 16'd1)) begin
                if (segment_errors == 0)
                    first_segment_error = segment_cycles;
                segment_errors++;
            end
            if (segment_valid && last_hold === 1'b1) begin
                reached = last_count + int'(code) - int'(last_code);
                needed  = reached < 0 || reached > 8;
                moved   = coarse != last_coarse;
                if (moved)
                    coarse_moves++;
                if (needed)
                    recentres++;
                if (moved != needed || (moved && count != 4'd4 && coarse != '0))
                    recentre_errors++;
                if (steady) begin
                    if (int'(code) - int'(last_code) > largest_step)
                        largest_step = int'(code) - int'(last_code);
                    if (int'(last_code) - int'(code) > largest_step)
                        largest_step = int'(last_code) - int'(code);
                end
            end
            segment_valid = 1'b1;
            last_hold     = model.logic_core.segment_hold;
            last_code     = code;
            last_coarse   = coarse;
            last_count    = int'(count);
        end else begin
            segment_valid = 1'b0;
        end
    end

    // Longest time between clk_out edges while gap_watch is set
    bit  gap_watch      = 1'b0;
    real last_clk_edge  = -1.0;
    real longest_gap_ns = 0.0;

    task automatic gap_start();
        longest_gap_ns = 0.0;
        last_clk_edge  = $realtime;
        gap_watch      = 1'b1;
    endtask

    task automatic gap_stop();
        if ($realtime - last_clk_edge > longest_gap_ns)
            longest_gap_ns = $realtime - last_clk_edge;
        gap_watch = 1'b0;
    endtask

    // clk_out may finish the pulses already inside the outbuf retiming flops.
    always @(posedge clk_out) begin
        if (gap_watch && $realtime - last_clk_edge > longest_gap_ns)
            longest_gap_ns = $realtime - last_clk_edge;
        last_clk_edge = $realtime;
        clk_out_edges++;
        if (monitoring && en !== 1'b1 && $realtime - en_low_since > REF_PERIOD_NS) begin
            if (runt_edges == 0)
                first_runt = $realtime;
            runt_edges++;
        end
    end

    // One line a reference cycle when +trace=FILE is given
    int trace_handle = 0;

    always @(negedge ref_clk)
        if (trace_handle != 0)
            $fwrite(trace_handle, "%0.1f %0d %0d %0d %0d %0d %b %b %b %b %0.4f %0d %0d\n", $realtime, state, band,
                    code, gear, icp, early, pfd_early, lock, en, model.vprop, model.logic_core.fb_delta,
                    $signed(model.logic_core.slip));

    // ------------------------------------------------------------------------
    // Parameters of the model
    // ------------------------------------------------------------------------
    real base_ring [BANDS][3];
    real base_kp;
    real base_r;
    real base_c;

    task automatic save_parameters();
        for (int b = 0; b < BANDS; b++)
            for (int c = 0; c < 3; c++)
                base_ring[b][c] = ring_hz[b][c];
        base_kp = kp_hz_per_v;
        base_r  = r_prop_ohm;
        base_c  = c_ripple_f;
    endtask

    task automatic restore_parameters();
        for (int b = 0; b < BANDS; b++)
            for (int c = 0; c < 3; c++)
                ring_hz[b][c] = base_ring[b][c];
        kp_hz_per_v = base_kp;
        r_prop_ohm  = base_r;
        c_ripple_f  = base_c;
    endtask

    task automatic scale_ring(input real factor, input int first_band, input int last_band);
        for (int b = first_band; b <= last_band; b++)
            for (int c = 0; c < 3; c++)
                ring_hz[b][c] = factor * base_ring[b][c];
    endtask

    // Pump gain scaled with the passives of a corner
    task automatic scale_gain(input real kp_factor, input real passive_factor);
        kp_hz_per_v = kp_factor * base_kp;
        r_prop_ohm  = passive_factor * base_r;
        c_ripple_f  = passive_factor * base_c;
    endtask

    function automatic real crossover_hz(input int pump_code, input int modulus);
        return real'(pump_code) * 0.5 * (icp_unit_up_a + icp_unit_dn_a) * r_prop_ohm * kp_hz_per_v
               / (TWO_PI * 2.0 * modulus);
    endfunction

    // ------------------------------------------------------------------------
    // Register port and timing
    // ------------------------------------------------------------------------
    real start_time = 0.0;

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        cycles(1);
        reg_we    = 1'b0;
        reg_addr  = STATUS;
    endtask

    task automatic write_override(input logic [3:0] band_value, input logic [4:0] icp_value,
                                  input logic [10:0] code_value, input logic [9:0] fraction_value,
                                  input logic [4:0] gear_value);
        write_register(BAND, 8'(band_value));
        write_register(ICP, 8'(icp_value));
        write_register(CODE_HIGH, 8'(code_value >> 8));
        write_register(CODE_LOW, 8'(code_value));
        write_register(FRACTION_HIGH, 8'(fraction_value >> 8));
        write_register(FRACTION_LOW, 8'(fraction_value));
        write_register(GEAR, 8'(gear_value));
    endtask

    // Read data is registered, so it is valid one edge after the address.
    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        reg_addr = address;
        cycles(1);
        data     = reg_rdata;
        reg_addr = STATUS;
    endtask

    // pd is held through reset, so the divide register is written before the
    // first start and every start is a cold start of the bias.
    task automatic power_up(input int modulus);
        restore_step();
        pd    = 1'b1;
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(4);
        write_register(DIVIDE, 8'(modulus - 1));
        pd         = 1'b0;
        start_time = $realtime;
    endtask

    task automatic wait_lock(input real limit_ns, output real lock_ns);
        @(negedge ref_clk);
        while (lock !== 1'b1 && $realtime - start_time < limit_ns)
            @(negedge ref_clk);
        lock_ns = lock === 1'b1 ? $realtime - start_time : -1.0;
    endtask

    // DAC code that puts the ring of a band on the target, from the parameters
    function automatic int table_code(input int band_index, input int modulus);
        real target;
        real low;
        real middle;
        real high;
        real value;

        target = 500.0e6 * modulus;
        low    = ring_hz[band_index][0];
        middle = ring_hz[band_index][1];
        high   = ring_hz[band_index][2];
        value  = target <= middle ? 1024.0 * (target - low) / (middle - low)
                                  : 1024.0 + 1023.0 * (target - middle) / (high - middle);
        return value < 0.0 ? 0 : value > 2047.0 ? 2047 : int'(value);
    endfunction

    // Lock that a later case starts from. The logic's own search and trim run,
    // and the loop is then restarted from the override registers at the band
    // and pump code they chose, the code that the parameters give and gear 8,
    // so the case does not hang on the integral acquisition.
    task automatic setup_lock(input string name, input int modulus, output bit locked);
        bit   reached;
        real  lock_ns;
        int   start_code;

        wait_state(ACQUIRE, LOCK_LIMIT_NS, reached);
        locked = 1'b0;
        if (reached) begin
            start_code = table_code(int'(band), modulus);
            write_override(band, icp, 11'(start_code), 10'd0, 5'd8);
            write_register(CONTROL, ENABLE | RELOCK | OVERRIDE | RESTART);
            start_time = $realtime;
            wait_lock(SETUP_LIMIT_NS, lock_ns);
            locked = lock_ns >= 0.0;
        end
        if (!locked)
            check({name, "_setup"}, 1'b0, $sformatf("no lock from the override start (calibration %s), the case did not run",
                                                      reached ? "done" : "not done"));
    endtask

    task automatic wait_state(input logic [3:0] target, input real limit_ns, output bit reached);
        real began;

        began = $realtime;
        @(negedge ref_clk);
        while (state != target && $realtime - began < limit_ns)
            @(negedge ref_clk);
        reached = state == target;
    endtask

    // clk_out edges over whole reference cycles
    task automatic count_output(input int ref_cycles, output int edges);
        int first;

        @(posedge ref_clk);
        first = clk_out_edges;
        repeat (ref_cycles) @(posedge ref_clk);
        edges = clk_out_edges - first;
    endtask

    // Reference phase step from the next edge on
    task automatic step_reference(input real periods);
        step_at_s = 1.0e-9 * $realtime + 1.0e-9;
        step_s    = step_s + periods * REF_PERIOD_NS * 1.0e-9;
    endtask

    task automatic restore_step();
        step_at_s = 1.0;
        step_s    = 0.0;
    endtask

    // ------------------------------------------------------------------------
    // Case steps
    // ------------------------------------------------------------------------
    // Trimmed crossover, lock and output frequency after a start at N = 2 modulus
    task automatic expect_lock(input string suffix, input int modulus, input bit trim_check, output bit locked);
        bit    reached;
        real   lock_ns;
        int    edges;
        real   ratio;
        int    trimmed_icp;
        string detail;

        wait_lock(LOCK_LIMIT_NS, lock_ns);
        locked = lock_ns >= 0.0;

        // The pump runs boosted from SOLVE to the hand-over into ACQUIRE and
        // keeps its trimmed code from there. It is read once LOCKED is entered.
        if (trim_check) begin
            trimmed_icp = -1;
            if (locked) begin
                wait_state(LOCKED, 2.0 * REF_PERIOD_NS, reached);
                if (reached)
                    trimmed_icp = int'(icp);
            end
            ratio = crossover_hz(trimmed_icp, modulus) / CROSSOVER_HZ;
            if (trimmed_icp > 0)
                detail = $sformatf("icp %0d in lock from a count difference of %0d, crossover %0.2f MHz",
                                   trimmed_icp, $signed(trim_count), 1.0e-6 * crossover_hz(trimmed_icp, modulus));
            else
                detail = $sformatf("no trimmed pump code, LOCKED not reached (count difference %0d)",
                                   $signed(trim_count));
            check({"trim_", suffix}, trimmed_icp > 0 && ratio >= 0.75 && ratio <= 1.25, detail);
        end

        check({"lock_", suffix}, locked,
              $sformatf("lock %0.0f ns after the start, band %0d code %0d icp %0d", lock_ns, band, code, icp));
        if (!locked)
            return;

        // en rises on the edge after the lock flag and outbuf retimes it.
        cycles(4);
        count_output(64, edges);
        check({"frequency_", suffix}, edges >= 128 * modulus - 1 && edges <= 128 * modulus + 1,
              $sformatf("%0d clk_out edges in 64 reference cycles, %0d expected", edges, 128 * modulus));
    endtask

    function automatic real distance(input real factor);
        return factor > 1.0 ? factor - 1.0 : 1.0 - factor;
    endfunction

    // Target in a band gap, as a fraction of the gap above band low_band at mid code
    task automatic band_edge_case(input int low_band, input real fraction);
        real gap_hz;
        real best;
        real factor;
        int  modulus;
        real lock_ns;
        int  edges;
        string name;

        restore_parameters();
        gap_hz = base_ring[low_band][1] + fraction * (base_ring[low_band + 1][1] - base_ring[low_band][1]);
        best   = 0.0;
        for (int candidate = 4; candidate <= 8; candidate++)
            if (best == 0.0 || distance(500.0e6 * candidate / gap_hz) < distance(best)) begin
                best    = 500.0e6 * candidate / gap_hz;
                modulus = candidate;
            end
        factor = best;
        scale_ring(factor, 0, BANDS - 1);

        power_up(modulus);
        searched_band = -1;
        wait_lock(LOCK_LIMIT_NS, lock_ns);
        name = $sformatf("b%02d_%0d", low_band, int'(100.0 * fraction));
        check({"search_", name}, searched_band == low_band || searched_band == low_band + 1,
              $sformatf("N = %0d, ring x %0.3f, band %0d kept (count %0d)", 2 * modulus, factor, searched_band,
                        search_count));
        edges = 0;
        if (lock_ns >= 0.0) begin
            cycles(4);
            count_output(64, edges);
        end
        check({"lock_search_", name}, lock_ns >= 0.0 && edges >= 128 * modulus - 1 && edges <= 128 * modulus + 1,
              $sformatf("lock %0.0f ns after the start, band %0d code %0d, %0d clk_out edges in 64 cycles",
                        lock_ns, band, code, edges));
    endtask

    // A calibration that must end in the error state and stay there
    task automatic failing_case(input string name, input int modulus, input real limit_ns);
        bit   reached;
        int   edges;
        int   searches;
        logic [7:0] status;

        searches = search_entries;
        power_up(modulus);
        wait_state(FAILED, limit_ns, reached);
        read_register(STATUS, status);
        check({name, "_state"}, reached && status[2] === 1'b1 && status[7:4] == FAILED,
              $sformatf("state %0d after %0.0f ns, STATUS %02h, band %0d, code %0d, icp %0d, %0d searches", state,
                        $realtime - start_time, status, band, code, icp, search_entries - searches));
        count_output(500, edges);
        check({name, "_outputs"}, state == FAILED && lock === 1'b0 && en === 1'b0 && cp_en === 1'b0 && edges == 0,
              $sformatf("after 2 us: lock %b en %b cp_en %b, %0d clk_out edges", lock, en, cp_en, edges));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    task automatic lock_cases(input bit every_divide);
        bit   locked;
        logic [7:0] data;

        // Reset release with the product defaults, a cold start at N = 16
        restore_parameters();
        rst_n = 1'b0;
        cycles(3);
        #(REF_PERIOD_NS / 2.0);
        rst_n      = 1'b1;
        start_time = $realtime;
        monitoring = 1'b1;
        expect_lock("n16", 8, 1'b1, locked);
        read_register(DIVIDE, data);
        check("register_divide_n16", data == 8'd7, $sformatf("DIVIDE %02h", data));

        for (int modulus = 4; modulus <= 7 && every_divide; modulus++) begin
            restore_parameters();
            power_up(modulus);
            expect_lock($sformatf("n%0d", 2 * modulus), modulus, 1'b1, locked);
            read_register(DIVIDE, data);
            check($sformatf("register_divide_n%0d", 2 * modulus), data == 8'(modulus - 1),
                  $sformatf("DIVIDE %02h", data));
        end
    endtask

    // R1: target in the top quarter of the gap above every band
    task automatic band_edge_cases();
        for (int low_band = 0; low_band < BANDS - 1; low_band++) begin
            band_edge_case(low_band, 0.80);
            band_edge_case(low_band, 0.95);
        end
    endtask

    // R2: band 8 runs at 4.0 GHz, twice the target at N = 8
    task automatic counter_cases();
        bit locked;

        restore_parameters();
        scale_ring(4.0e9 / base_ring[8][1], 0, BANDS - 1);
        first_window_count = -1;
        power_up(4);
        expect_lock("twice_target_n8", 4, 1'b0, locked);
        check("gray_counter_4g0_n8", first_window_count >= 63 && first_window_count <= 65,
              $sformatf("first window at band 8 counted %0d fb edges, 64 expected", first_window_count));
    endtask

    // R5: trims at the gains of ss and ff
    task automatic trim_cases();
        bit locked;

        for (int modulus = 4; modulus <= 8; modulus += 4) begin
            restore_parameters();
            scale_gain(0.7, 1.2);
            power_up(modulus);
            expect_lock($sformatf("ss_n%0d", 2 * modulus), modulus, 1'b1, locked);

            restore_parameters();
            scale_gain(1.35, 0.8);
            power_up(modulus);
            expect_lock($sformatf("ff_n%0d", 2 * modulus), modulus, 1'b1, locked);
        end
    endtask

    task automatic error_cases();
        restore_parameters();
        scale_ring(0.6, 0, BANDS - 1);
        failing_case("calibration_error", 8, LOCK_LIMIT_NS);

        restore_parameters();
        scale_gain(0.1, 1.0);
        failing_case("trim_error", 8, LOCK_LIMIT_NS);
    endtask

    // Targets just beyond the DAC's reach end in the error state instead
    // of searching again for ever.
    task automatic reach_cases();
        // Every band scaled so that the top of band 15 falls 2 % short of the target,
        // whatever ring table the parameters carry.
        restore_parameters();
        scale_ring(0.98 * 4.0e9 / base_ring[BANDS - 1][2], 0, BANDS - 1);
        failing_case("reach_098_n16", 8, ERROR_LIMIT_NS);

        restore_parameters();
        scale_ring(0.99 * 4.0e9 / base_ring[BANDS - 1][2], 0, BANDS - 1);
        failing_case("reach_top_n16", 8, ERROR_LIMIT_NS);

        restore_parameters();
        scale_ring(1.01 * 2.0e9 / base_ring[0][0], 0, BANDS - 1);
        failing_case("reach_bottom_n8", 4, ERROR_LIMIT_NS);
    endtask

    // Without noise the flag, once risen after a full start, stays up
    task automatic hold_cases();
        bit  locked;
        int  drops;
        int  raises;
        int  moves;
        int  needed;
        int  errors;
        real began;
        logic [4:0] last_gear;

        for (int modulus = 8; modulus >= 4; modulus -= 4) begin
            restore_parameters();
            noise = 1'b0;
            power_up(modulus);
            expect_lock($sformatf("quiet_n%0d", 2 * modulus), modulus, 1'b0, locked);
            drops     = 0;
            raises    = 0;
            last_gear = gear;
            moves     = coarse_moves;
            needed    = recentres;
            errors    = recentre_errors;
            began     = $realtime;
            while (locked && $realtime - began < HOLD_NS) begin
                @(negedge ref_clk);
                if (lock !== 1'b1)
                    drops++;
                if (gear < last_gear && state == LOCKED)
                    raises++;
                last_gear = gear;
            end
            check($sformatf("flag_held_n%0d", 2 * modulus), locked && drops == 0 && state == LOCKED,
                  $sformatf("lock flag low in %0d cycles of %0.0f us after the first lock, %0d gear raises, state %0d",
                            drops, 1.0e-3 * HOLD_NS, raises, state));
            check($sformatf("fine_hold_n%0d", 2 * modulus), locked && recentre_errors == errors
                  && coarse_moves - moves == recentres - needed,
                  $sformatf("%0d coarse code moves for %0d re-centres in %0.0f locked cycles, coarse %0d count %0d",
                            coarse_moves - moves, recentres - needed, HOLD_NS / REF_PERIOD_NS, coarse, count));
            noise = 1'b1;
        end
    endtask

    // S6: a divide change to N = 8 whose prediction is 20 % wrong, after a
    // good one to N = 12
    task automatic divide_cases();
        bit   locked;
        bit   reached;
        int   searches;
        int   violations;
        real  began;
        logic [7:0] status;

        restore_parameters();
        power_up(8);
        setup_lock("divide", 8, locked);
        if (!locked)
            return;
        cycles(64);

        // A write of the present ratio leaves the loop alone.
        begin
            int   edges;
            int   low_edges;
            int   high_edges;

            low_edges   = 1 << 30;
            high_edges  = 0;
            searches    = search_entries;
            watched_low = 0;
            watching    = 1'b1;
            write_register(DIVIDE, 8'd7);
            for (int window = 0; window < 16; window++) begin
                count_output(16, edges);
                if (edges < low_edges)
                    low_edges = edges;
                if (edges > high_edges)
                    high_edges = edges;
            end
            watching = 1'b0;
            check("divide_same_ratio", watched_low == 0 && search_entries == searches &&
                  low_edges >= 16 * 16 - 1 && high_edges <= 16 * 16 + 1,
                  $sformatf("lock, en or LOCKED missing in %0d cycles, %0d to %0d clk_out edges in 16 reference cycles",
                            watched_low, low_edges, high_edges));
        end

        searches   = search_entries;
        violations = 0;
        began      = $realtime;
        write_register(DIVIDE, 8'd5);
        while (lock !== 1'b1 || state != LOCKED) begin
            @(negedge ref_clk);
            if (en !== 1'b1)
                violations++;
            if ($realtime - began > LOCK_LIMIT_NS)
                break;
        end
        check("divide_relock_n12", state == LOCKED && search_entries == searches && violations == 0,
              $sformatf("relock %0.0f ns after the write, %0d searches, en low in %0d cycles",
                        $realtime - began, search_entries - searches, violations));
        start_time = $realtime;
        expect_lock("divide_n12", 6, 1'b0, locked);

        // Bands 0 to 7 run 20 % slower than the prediction takes them to be.
        restore_parameters();
        scale_ring(0.8, 0, 7);
        power_up(8);
        setup_lock("divide_miss", 8, locked);
        if (!locked)
            return;
        cycles(64);
        searches = search_entries;
        write_register(DIVIDE, 8'd3);
        // The mask lasts 512 cycles (2048 ns) from the write.
        wait_state(SEARCH, 3000.0, reached);
        read_register(STATUS, status);
        check("divide_miss_mask", reached && divide_mask_cycles == 512,
              $sformatf("full search after %0d cycles of masked relock", divide_mask_cycles));
        check("divide_miss_lost", status[1] === 1'b1 && en === 1'b0, $sformatf("STATUS %02h", status));
        start_time = $realtime;
        expect_lock("divide_miss_n8", 4, 1'b0, locked);
    endtask

    // R6 and S4: slips with automatic relock on. Each slip starts from its own
    // lock, because the slip count since lock carries the loop's own response
    // to the first step.
    task automatic slip_cases();
        bit   locked;
        int   searches;
        int   cycles_before;
        int   violations_before;
        int   slip_before;
        logic [7:0] status;

        // One reference edge missed
        restore_parameters();
        power_up(8);
        setup_lock("single_slip", 8, locked);
        if (locked) begin
            cycles(256);
            searches = search_entries;
            step_reference(1.0);
            cycles(1000);
            check("single_slip_no_loss", lost_sticky === 1'b0 && search_entries == searches && state == LOCKED,
                  $sformatf("lost %b, state %0d, slip %0d", lost_sticky, state, $signed(model.logic_core.slip)));
        end

        // Four reference edges missed. Over two the proportional path slows
        // the ring within the gap, so the counts part by only one or two.
        restore_parameters();
        power_up(8);
        setup_lock("slip", 8, locked);
        if (!locked)
            return;
        cycles(256);
        searches          = search_entries;
        cycles_before     = calibration_cycles;
        violations_before = enable_violations;
        slip_before       = int'($signed(model.logic_core.slip));
        step_reference(4.0);
        cycles(16);
        check("slip_flags_loss", lost_sticky === 1'b1 && search_entries == searches + 1,
              $sformatf("lost %b, %0d searches, state %0d, slip count %0d before the step", lost_sticky,
                        search_entries - searches, state, slip_before));

        start_time = $realtime;
        expect_lock("relock_after_slip", 8, 1'b0, locked);
        check("relock_enable_low", calibration_cycles - cycles_before >= 400 && enable_violations == violations_before,
              $sformatf("en high in %0d of %0d search and trim cycles", enable_violations - violations_before,
                        calibration_cycles - cycles_before));

        read_register(STATUS, status);
        write_register(STATUS, 8'h02);
        read_register(STATUS, status);
        check("register_status_clear", status[1] === 1'b0 && status[0] === lock,
              $sformatf("STATUS %02h after writing 1 to lost", status));
    endtask

    // R6: 100 us locked with the budgeted ring jitter
    task automatic jitter_case();
        bit   locked;
        int   searches;
        int   exits;
        int   drops;
        int   moves;
        int   needed;
        int   errors;
        real  began;
        logic last_lock;

        restore_parameters();
        power_up(8);
        setup_lock("locked_100us", 8, locked);
        if (!locked)
            return;

        moves     = coarse_moves;
        needed    = recentres;
        errors    = recentre_errors;
        searches  = search_entries;
        exits     = locked_exits;
        drops     = 0;
        last_lock = lock;
        began     = $realtime;
        while ($realtime - began < 100000.0) begin
            @(negedge ref_clk);
            if (last_lock === 1'b1 && lock !== 1'b1)
                drops++;
            last_lock = lock;
        end
        check("locked_100us_no_loss", lost_sticky === 1'b0 && search_entries == searches && locked_exits == exits
              && en === 1'b1,
              $sformatf("lost %b, %0d searches, %0d exits from LOCKED, %0d lock flag drops", lost_sticky,
                        search_entries - searches, locked_exits - exits, drops));
        check("fine_locked_100us", recentre_errors == errors && coarse_moves - moves == recentres - needed,
              $sformatf("%0d coarse code moves for %0d re-centres with the budgeted ring jitter",
                        coarse_moves - moves, recentres - needed));
    endtask

    // A slow drift of the ring in lock, DRIFT_LSB over DRIFT_NS through the
    // model's temperature term, must be followed by re-centres alone.
    task automatic drift_case();
        bit   locked;
        int   moves;
        int   needed;
        int   errors;
        int   drops;
        int   first_code;
        real  began;
        real  rate;

        restore_parameters();
        power_up(4);
        setup_lock("drift", 4, locked);
        if (!locked)
            return;
        cycles(64);

        rate = DRIFT_LSB * (ring_hz[band][1] - ring_hz[band][0]) / 1024.0 / ring_hz[band][1]
               / drift_temp_per_k / DRIFT_NS;
        moves        = coarse_moves;
        needed       = recentres;
        errors       = recentre_errors;
        largest_step = 0;
        drops        = 0;
        first_code   = int'(code);
        began        = $realtime;
        while ($realtime - began < DRIFT_NS) begin
            @(negedge ref_clk);
            temperature_k = rate * ($realtime - began);
            if (lock !== 1'b1 || state != LOCKED)
                drops++;
        end
        check("fine_drift", drops == 0 && recentres - needed >= 2 && recentre_errors == errors
              && coarse_moves - moves == recentres - needed && largest_step <= 2,
              $sformatf("code %0d to %0d over %0.0f us, %0d coarse moves for %0d re-centres, largest step %0d LSB, lock or LOCKED missing in %0d cycles",
                        first_code, code, 1.0e-3 * DRIFT_NS, coarse_moves - moves, recentres - needed, largest_step,
                        drops));
        temperature_k = 0.0;
    endtask

    task automatic power_down_cases();
        bit   locked;
        int   edges;
        logic [7:0] data;
        logic [7:0] status;

        restore_parameters();
        power_up(8);
        setup_lock("power_down", 8, locked);
        if (!locked)
            return;
        // The DAC LSB field is kept at its reset value, because the starts
        // after power-down predict the code from it.
        write_register(LOCK_RANGE, 8'hb5);

        // Override off, so that leaving power-down runs the full start
        write_register(CONTROL, ENABLE | RELOCK);

        // Pin. bias_pd rises five edges after pd, two after en falls in OFF.
        pd = 1'b1;
        cycles(5);
        check("power_down_pin_outputs", bias_pd === 1'b1 && cp_en === 1'b0 && en === 1'b0 && lock === 1'b0
              && force_up === 1'b0 && force_dn === 1'b0 && fast_start === 1'b0,
              $sformatf("bias_pd %b cp_en %b en %b lock %b", bias_pd, cp_en, en, lock));
        count_output(16, edges);
        read_register(LOCK_RANGE, data);
        read_register(STATUS, status);
        check("power_down_pin_state", edges == 0 && osc === 1'b0 && data == 8'hb5 && status[7:4] == OFF,
              $sformatf("%0d clk_out edges, LOCK_RANGE %02h, STATUS %02h", edges, data, status));
        pd         = 1'b0;
        start_time = $realtime;
        expect_lock("power_down_pin_back", 8, 1'b0, locked);

        // CONTROL bit
        write_register(CONTROL, ENABLE | RELOCK | POWER_DOWN);
        cycles(2);
        count_output(16, edges);
        read_register(STATUS, status);
        check("power_down_bit", bias_pd === 1'b1 && cp_en === 1'b0 && en === 1'b0 && lock === 1'b0
              && edges == 0 && status[7:4] == OFF,
              $sformatf("bias_pd %b cp_en %b en %b, %0d clk_out edges, STATUS %02h", bias_pd, cp_en, en, edges,
                        status));
        write_register(CONTROL, ENABLE | RELOCK);
        start_time = $realtime;
        expect_lock("power_down_bit_back", 8, 1'b0, locked);
        write_register(LOCK_RANGE, 8'hb4);
    endtask

    // Kept static, because Icarus 13 crashed on this array inside the automatic task.
    logic [7:0] readings [16];

    task automatic register_cases();
        bit   locked;
        bit   reached;
        logic [7:0]  value;
        logic [20:0] level;
        logic [3:0]  locked_band;
        logic [4:0]  locked_icp;
        logic [10:0] locked_code;

        restore_parameters();
        power_up(8);
        setup_lock("register", 8, locked);
        if (!locked)
            return;
        cycles(16);

        // Read-back of the running loop
        for (int address = 0; address < 16; address++) begin
            read_register(4'(address), value);
            readings[address] = value;
        end
        level = {readings[CODE_HIGH][2:0], readings[CODE_LOW], readings[FRACTION_HIGH][1:0], readings[FRACTION_LOW]};
        check("register_control", readings[CONTROL] == (ENABLE | RELOCK | OVERRIDE), $sformatf("%02h", readings[CONTROL]));
        check("register_divide", readings[DIVIDE] == 8'd7, $sformatf("%02h", readings[DIVIDE]));
        check("register_status", readings[STATUS][7:4] == LOCKED && readings[STATUS][3:1] == 3'b100,
              $sformatf("%02h", readings[STATUS]));
        check("register_band", readings[BAND] == {4'd0, band}, $sformatf("%02h against band %0d", readings[BAND], band));
        check("register_icp", readings[ICP] == {3'd0, icp}, $sformatf("%02h against icp %0d", readings[ICP], icp));
        check("register_code", level[20:10] + 11'd2 >= code && level[20:10] <= code + 11'd2,
              $sformatf("%0d + %0d/1024 against code %0d", level[20:10], level[9:0], code));
        check("register_gear", readings[GEAR] == {3'd0, gear} || readings[GEAR] == 8'd16,
              $sformatf("%02h against gear %0d", readings[GEAR], gear));
        check("register_lock_windows", readings[LOCK_WINDOWS] == 8'd8, $sformatf("%02h", readings[LOCK_WINDOWS]));
        check("register_lock_range", readings[LOCK_RANGE] == 8'hb4, $sformatf("%02h", readings[LOCK_RANGE]));
        check("register_band_step", readings[BAND_STEP] == 8'd190, $sformatf("%02h", readings[BAND_STEP]));
        check("register_trim_count", readings[TRIM_COUNT] == trim_count[7:0] && readings[TRIM_COUNT] > 8'd0,
              $sformatf("%0d against %0d", readings[TRIM_COUNT], trim_count));
        check("register_search_count", readings[SEARCH_COUNT] == search_count[7:0]
              && readings[SEARCH_COUNT] >= 8'd28 && readings[SEARCH_COUNT] <= 8'd36,
              $sformatf("%0d against %0d", readings[SEARCH_COUNT], search_count));
        check("register_slip", $signed(readings[SLIP]) >= -1 && $signed(readings[SLIP]) <= 1,
              $sformatf("%0d", $signed(readings[SLIP])));

        // Plain read-write registers
        write_register(LOCK_WINDOWS, 8'h0c);
        write_register(LOCK_RANGE, 8'h06);
        write_register(BAND_STEP, 8'hc3);
        read_register(LOCK_WINDOWS, value);
        readings[0] = value;
        read_register(LOCK_RANGE, value);
        readings[1] = value;
        read_register(BAND_STEP, value);
        readings[2] = value;
        check("register_write_lock_detector", readings[0] == 8'h0c && readings[1] == 8'h06 && readings[2] == 8'hc3,
              $sformatf("%02h %02h %02h", readings[0], readings[1], readings[2]));
        write_register(LOCK_WINDOWS, 8'd8);
        write_register(LOCK_RANGE, 8'hb4);
        write_register(BAND_STEP, 8'd190);

        // Read-only registers ignore writes.
        write_register(TRIM_COUNT, 8'ha5);
        write_register(SEARCH_COUNT, 8'ha5);
        write_register(SLIP, 8'ha5);
        read_register(TRIM_COUNT, value);
        readings[0] = value;
        read_register(SEARCH_COUNT, value);
        readings[1] = value;
        read_register(SLIP, value);
        readings[2] = value;
        check("register_read_only", readings[0] == readings[TRIM_COUNT] && readings[1] == readings[SEARCH_COUNT]
              && $signed(readings[2]) >= -1 && $signed(readings[2]) <= 1 && state == LOCKED,
              $sformatf("%02h %02h %02h after writing a5 to each", readings[0], readings[1], readings[2]));

        // Override registers take effect only at the next start.
        locked_band = band;
        locked_icp  = icp;
        locked_code = code;
        write_override(locked_band, locked_icp, locked_code, 10'h2ab, 5'd12);
        cycles(8);
        check("register_override_no_disturb", state == LOCKED && band == locked_band && icp == locked_icp,
              $sformatf("state %0d band %0d icp %0d", state, band, icp));

        write_register(CONTROL, ENABLE | RELOCK | OVERRIDE | RESTART);
        start_time = $realtime;
        wait_state(ACQUIRE, 100.0, reached);
        check("register_override_load", reached && band == locked_band && icp == locked_icp
              && accumulator == {locked_code, 10'h2ab} && gear == 5'd12,
              $sformatf("band %0d icp %0d level %0d + %0d/1024 gear %0d", band, icp, accumulator[20:10],
                        accumulator[9:0], gear));
        read_register(CONTROL, value);
        readings[0] = value;
        check("register_control_restart", readings[0] == (ENABLE | RELOCK | OVERRIDE), $sformatf("%02h", readings[0]));
        expect_lock("override_restart", 8, 1'b0, locked);
        write_register(CONTROL, ENABLE | RELOCK);
    endtask

    // K4: DIVIDE writes during a divide change. Each change is timed from its
    // last write to LOCKED at the new ratio, against a plain change of the
    // same pair, and clk_out must keep running throughout.
    task automatic rewrite(input int first, input int delay, input int second, input bit in_relock,
                           output real relock_ns, output int searches, output logic [7:0] readback);
        int  wanted;
        real began;
        bit  reached;

        wanted   = second >= 0 ? second : first;
        searches = search_entries;
        readback = 8'hff;
        gap_start();
        write_register(DIVIDE, 8'(first - 1));
        began = $realtime;
        if (delay > 0) begin
            cycles(delay - 1);
            read_register(DIVIDE, readback);
            write_register(DIVIDE, 8'(wanted - 1));
            if (second >= 0)
                began = $realtime;
        end
        if (in_relock) begin
            wait_state(RELOCK_DIVIDE, 200.0, reached);
            write_register(DIVIDE, 8'(wanted - 1));
        end
        @(negedge ref_clk);
        while (!(lock === 1'b1 && state == LOCKED && int'(m) == wanted - 1) && $realtime - began < LOCK_LIMIT_NS)
            @(negedge ref_clk);
        relock_ns = lock === 1'b1 && int'(m) == wanted - 1 ? $realtime - began : -1.0;
        gap_stop();
        searches = search_entries - searches;
        cycles(64);
    endtask

    function automatic bit about(input real relock_ns, input real plain_ns);
        return relock_ns > 0.0 && plain_ns > 0.0 && relock_ns <= 1.5 * plain_ns;
    endfunction

    task automatic divide_write_cases();
        bit   locked;
        real  plain_ns;
        real  plain_back_ns;
        real  relock_ns;
        int   searches;
        int   edges;
        real  lock_ns;
        logic [7:0] data;
        logic [7:0] readback;

        restore_parameters();
        power_up(8);
        setup_lock("rewrite", 8, locked);
        if (!locked)
            return;
        cycles(64);

        rewrite(6, 0, -1, 1'b0, plain_ns, searches, readback);
        rewrite(8, 0, -1, 1'b0, plain_back_ns, searches, readback);

        // The ratio being moved to, again four cycles into PREDICT and once more in RELOCK_DIVIDE
        rewrite(6, 4, 6, 1'b1, relock_ns, searches, readback);
        count_output(64, edges);
        check("rewrite_same_ratio", about(relock_ns, plain_ns) && searches == 0 && longest_gap_ns < 1.0 &&
              readback == 8'd5 && edges >= 128 * 6 - 1 && edges <= 128 * 6 + 1,
              $sformatf("relock %0.0f ns against %0.0f ns plain, DIVIDE read %02h in PREDICT, %0d searches, longest clk_out gap %0.3f ns, %0d edges in 64 cycles",
                        relock_ns, plain_ns, readback, searches, longest_gap_ns, edges));

        // A third ratio four cycles into PREDICT
        rewrite(8, 0, -1, 1'b0, relock_ns, searches, readback);
        rewrite(4, 4, 6, 1'b0, relock_ns, searches, readback);
        count_output(64, edges);
        check("rewrite_third_ratio", about(relock_ns, plain_ns) && searches == 0 && longest_gap_ns < 1.0 &&
              readback == 8'd3 && edges >= 128 * 6 - 1 && edges <= 128 * 6 + 1,
              $sformatf("N = 16 to 8, then 12 four cycles into PREDICT: relock %0d ns after the second write against %0.0f ns plain, %0d searches, longest clk_out gap %0.3f ns, %0d edges in 64 cycles",
                        int'(relock_ns), plain_ns, searches, longest_gap_ns, edges));

        // Another ratio in RELOCK_DIVIDE, taken up after the lock
        rewrite(8, 0, -1, 1'b0, relock_ns, searches, readback);
        begin
            bit  reached;
            real began;

            searches = search_entries;
            gap_start();
            write_register(DIVIDE, 8'd5);
            began = $realtime;
            wait_state(RELOCK_DIVIDE, 200.0, reached);
            write_register(DIVIDE, 8'd3);
            read_register(DIVIDE, readback);
            @(negedge ref_clk);
            while (!(lock === 1'b1 && state == LOCKED && m == 3'd3) && $realtime - began < 2.0 * LOCK_LIMIT_NS)
                @(negedge ref_clk);
            relock_ns = lock === 1'b1 && m == 3'd3 ? $realtime - began : -1.0;
            gap_stop();
            searches = search_entries - searches;
            cycles(64);
            count_output(64, edges);
            check("rewrite_in_relock", relock_ns > 0.0 && relock_ns <= 3.0 * plain_ns && searches == 0 &&
                  longest_gap_ns < 1.0 && readback == 8'd3 && edges >= 128 * 4 - 1 && edges <= 128 * 4 + 1,
                  $sformatf("N = 16 to 12, then 8 in RELOCK_DIVIDE: lock at N = 8 %0.0f ns after the first write, DIVIDE read %02h, %0d searches, longest clk_out gap %0.3f ns, %0d edges in 64 cycles",
                            relock_ns, readback, searches, longest_gap_ns, edges));
        end

        // Power-down three cycles into PREDICT restarts at the written ratio,
        // with a full start because the override bit is cleared first.
        rewrite(8, 0, -1, 1'b0, relock_ns, searches, readback);
        write_register(CONTROL, ENABLE | RELOCK);
        write_register(DIVIDE, 8'd5);
        cycles(3);
        pd = 1'b1;
        cycles(10);
        pd         = 1'b0;
        start_time = $realtime;
        wait_lock(LOCK_LIMIT_NS, lock_ns);
        read_register(DIVIDE, data);
        edges = 0;
        if (lock_ns >= 0.0) begin
            cycles(4);
            count_output(64, edges);
        end
        check("rewrite_power_down", lock_ns >= 0.0 && m == 3'd5 && data == 8'd5 &&
              edges >= 128 * 6 - 1 && edges <= 128 * 6 + 1,
              $sformatf("lock %0.0f ns after the power-down, m %0d, DIVIDE %02h, %0d edges in 64 cycles",
                        lock_ns, m, data, edges));
    endtask

    // K6: with every band 1.45 times as fast, the prediction at N = 8 lies
    // beyond the approximation's reach; ACQUIRE sees the count part and
    // runs it again. The search keeps band 0 at 37 counts and refuses it at
    // 38 with the reset DAC LSB field, so the case also runs with the field
    // at 400 kHz, which keeps band 0 at either count.
    task automatic acquire_rerun_case(input string name, input logic [7:0] lock_range);
        real lock_ns;
        int  edges;
        int  searches;
        int  reruns;

        restore_parameters();
        scale_ring(1.45, 0, BANDS - 1);
        searches = search_entries;
        reruns   = acquire_reruns;
        power_up(4);
        write_register(LOCK_RANGE, lock_range);
        @(negedge ref_clk);
        while (lock !== 1'b1 && state != FAILED && $realtime - start_time < ERROR_LIMIT_NS)
            @(negedge ref_clk);
        lock_ns = lock === 1'b1 ? $realtime - start_time : -1.0;
        reruns  = acquire_reruns - reruns;
        edges   = 0;
        if (lock_ns >= 0.0) begin
            cycles(4);
            count_output(64, edges);
        end
        check(name, lock_ns >= 0.0 && edges >= 128 * 4 - 1 && edges <= 128 * 4 + 1,
              $sformatf("ring x 1.45, LOCK_RANGE %02h: lock %0.0f ns after the start, state %0d, band %0d code %0d, search count %0d, %0d reruns, %0d searches, %0d edges in 64 cycles",
                        lock_range, lock_ns, state, band, code, search_count, reruns, search_entries - searches, edges));
    endtask

    // A ring step in lock that the integral path can follow only in gear 4
    // or coarser is a loss of lock. A step it follows in finer gears is not.
    task automatic gear_loss_cases();
        bit   locked;
        int   searches;
        int   lowest;
        int   drops;
        real  began;
        real  per_lsb;
        real  lock_ns;
        logic [7:0] status;

        for (int size = 8; size <= 128; size += 120) begin
            restore_parameters();
            power_up(8);
            setup_lock($sformatf("gear_step_%0d", size), 8, locked);
            if (!locked)
                return;
            cycles(256);
            write_register(STATUS, 8'h02);
            per_lsb  = (ring_hz[band][1] - ring_hz[band][0]) / 1024.0 / ring_hz[band][1];
            searches = search_entries;
            lowest   = 16;
            drops    = 0;
            temperature_k = -real'(size) * per_lsb / drift_temp_per_k;
            began = $realtime;
            while ($realtime - began < 10000.0 && lost_sticky !== 1'b1) begin
                @(negedge ref_clk);
                if (state == LOCKED && int'(gear) < lowest)
                    lowest = int'(gear);
                if (lock !== 1'b1)
                    drops++;
            end
            read_register(STATUS, status);
            if (size == 8)
                check("gear_step_8_held", lost_sticky === 1'b0 && drops == 0 && state == LOCKED && lowest > 4 &&
                      search_entries == searches,
                      $sformatf("ring 8 LSB slow in lock: lowest gear %0d, lost %b, flag low in %0d cycles, state %0d",
                                lowest, lost_sticky, drops, state));
            else begin
                check("gear_step_128_lost", lost_sticky === 1'b1 && lowest == 4 && status[1] === 1'b1 &&
                      status[0] === 1'b0 && $signed(model.logic_core.slip) <= 1 && $signed(model.logic_core.slip) >= -1,
                      $sformatf("ring 128 LSB slow in lock: loss after %0.0f ns, lowest gear %0d, slip %0d, STATUS %02h",
                                $realtime - began, lowest, $signed(model.logic_core.slip), status));
                start_time = $realtime;
                expect_lock("after_gear_loss", 8, 1'b0, locked);
            end
            temperature_k = 0.0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        string params_file;
        string trace_file;
        string only;
        string detail;
        int    noise_setting;
        int    errors;

        // Reset from 1 ps, so that the logic sees a falling edge on every simulator
        #0.001;
        rst_n = 1'b0;

        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "loop bench: +params=FILE is required");
        if ($value$plusargs("seed=%d", seed) && seed < 0)
            $fatal(1, "loop bench: +seed must not be negative");
        if ($value$plusargs("noise=%d", noise_setting))
            noise = noise_setting != 0;
        read_file(params_file, errors);
        if (errors != 0)
            $fatal(1, "loop bench: bad parameter file %s", params_file);
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace_handle = $fopen(trace_file, "w");
            if (trace_handle == 0)
                $fatal(1, "loop bench: cannot write %s", trace_file);
            $fwrite(trace_handle, "# time_ns state band code gear icp early pfd_early lock en vprop_v fb_delta slip\n");
        end
        if (!$value$plusargs("only=%s", only))
            only = "";
        save_parameters();
        ref_run = 1'b1;

        // +only=GROUP runs the first lock case and one group, for debugging
        lock_cases(only == "");
        if (only == "" || only == "search")   band_edge_cases();
        if (only == "" || only == "counter")  counter_cases();
        if (only == "" || only == "trim")     trim_cases();
        if (only == "" || only == "error")    error_cases();
        if (only == "" || only == "reach")    reach_cases();
        if (only == "" || only == "hold")     hold_cases();
        if (only == "" || only == "divide")   divide_cases();
        if (only == "" || only == "rewrite")  divide_write_cases();
        if (only == "" || only == "acquire") begin
            acquire_rerun_case("acquire_rerun_145_n8", 8'hb4);
            acquire_rerun_case("acquire_rerun_145_n8_lsb400", 8'hf4);
        end
        if (only == "" || only == "gear")     gear_loss_cases();
        if (only == "" || only == "slip")     slip_cases();
        if (only == "" || only == "jitter")   jitter_case();
        if (only == "" || only == "drift")    drift_case();
        if (only == "" || only == "power")    power_down_cases();
        if (only == "" || only == "register") register_cases();

        check("fine_nominal", segment_errors == 0,
              $sformatf("nominal value other than the modulator's code, or no thermometer of 0 to 8, in %0d of %0d cycles (first %0d)",
                        segment_errors, segment_cycles, first_segment_error));
        check("fine_recentre_only", recentre_errors == 0,
              $sformatf("%0d coarse code moves for %0d re-centres where the coarse code is held, %0d wrong",
                        coarse_moves, recentres, recentre_errors));
        check("no_unknown_outputs", unknown_cycles == 0,
              $sformatf("outputs unknown in %0d cycles after the first release", unknown_cycles));
        check("enable_low_in_calibration", enable_violations == 0,
              $sformatf("en high in %0d of %0d cycles of calibration, error or power-down", enable_violations,
                        calibration_cycles));
        // Icarus passes an empty string when ?: chooses the argument.
        if (runt_edges == 0)
            detail = "no clk_out edge more than a reference cycle after en fell";
        else
            detail = $sformatf("%0d clk_out edges more than a reference cycle after en fell, the first at %0.3f ns",
                               runt_edges, first_runt);
        check("clock_held_without_enable", runt_edges == 0, detail);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
