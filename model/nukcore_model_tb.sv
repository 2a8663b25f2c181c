// ----------------------------------------------------------------------------
// nukcore_model_tb.sv   lock testbench of the model with the real logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_model_tb;

    import nukcore_model_params::*;

    localparam real REF_PERIOD_S  = 4.0e-9;
    localparam real REF_PERIOD_PS = 4000.0;
    localparam real LOCK_LIMIT_S  = 3.0e-6;
    localparam int  WINDOW        = 64;

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------
    string params_file;
    string edges_file;
    string trace_file;
    int    divide          = 8;
    int    seed            = 1;
    int    noise           = 0;
    int    preset          = 0;
    int    preset_band     = 10;
    int    preset_code     = 1024;
    int    preset_fraction = 0;
    int    preset_icp      = 10;
    int    preset_gear     = 16;
    int    divide_new      = 0;
    real   phase_ps        = 0.0;
    real   ring_phase_ps   = 0.0;
    real   stop_us         = 5.0;
    real   mod_hz          = 0.0;
    real   mod_ps          = 0.0;
    real   mod_start_us    = 0.0;
    real   step_ps         = 0.0;
    real   step_us         = 0.0;
    real   sweep_hz_per_us = 0.0;
    real   divide_us       = 0.0;
    real   vdd_step        = 0.0;
    real   vdd_ramp_us     = 0.0;
    real   vdd_at_us       = 0.0;
    real   temp_ramp_k     = 0.0;
    real   temp_ramp_us    = 0.0;
    real   temp_at_us      = -1.0;
    int    temp_back       = 0;
    real   ring_scale      = 1.0;
    int    plusarg_errors  = 0;
    bit    params_ready    = 1'b0;

    task automatic text_arg(input string name, output string value, output bit given);
        given = $value$plusargs({name, "=%s"}, value);
    endtask

    task automatic real_arg(input string name, inout real value);
        string text;
        bit    given;

        text_arg(name, text, given);
        if (!given)
            return;
        if (!is_number(text)) begin
            $display("plusarg: +%s=%s is not a number", name, text);
            plusarg_errors++;
            return;
        end
        value = text.atoreal();
    endtask

    task automatic int_arg(input string name, inout int value, input int lowest, input int highest);
        real number;
        bit  given;
        string text;

        number = real'(value);
        text_arg(name, text, given);
        if (!given)
            return;
        real_arg(name, number);
        if (number != $floor(number) || number < lowest || number > highest) begin
            $display("plusarg: +%s=%s must be a whole number from %0d to %0d", name, text, lowest, highest);
            plusarg_errors++;
            return;
        end
        value = int'(number);
    endtask

    task automatic read_plusargs();
        bit given;

        text_arg("params", params_file, given);
        if (!given) begin
            $display("plusarg: +params=FILE is required");
            plusarg_errors++;
        end
        text_arg("edges", edges_file, given);
        if (!given)
            edges_file = "";
        text_arg("trace", trace_file, given);
        if (!given)
            trace_file = "";

        int_arg("m",            divide,          4, 8);
        int_arg("seed",         seed,            0, 2147483647);
        int_arg("noise",        noise,           0, 1);
        int_arg("preset",       preset,          0, 1);
        int_arg("band",         preset_band,     0, 15);
        int_arg("code",         preset_code,     0, 2047);
        int_arg("fraction",     preset_fraction, 0, 1023);
        int_arg("icp",          preset_icp,      0, 31);
        int_arg("gear",         preset_gear,     0, 16);
        int_arg("divide_m",     divide_new,      4, 8);
        real_arg("phase_ps",        phase_ps);
        real_arg("ring_phase_ps",   ring_phase_ps);
        real_arg("stop_us",         stop_us);
        real_arg("mod_hz",          mod_hz);
        real_arg("mod_ps",          mod_ps);
        real_arg("mod_start_us",    mod_start_us);
        real_arg("step_ps",         step_ps);
        real_arg("step_us",         step_us);
        real_arg("sweep_hz_per_us", sweep_hz_per_us);
        real_arg("divide_us",       divide_us);
        real_arg("vdd_step",        vdd_step);
        real_arg("vdd_ramp_us",     vdd_ramp_us);
        real_arg("vdd_at_us",       vdd_at_us);
        real_arg("temp_ramp_k",     temp_ramp_k);
        real_arg("temp_ramp_us",    temp_ramp_us);
        real_arg("temp_at_us",      temp_at_us);
        int_arg("temp_back",    temp_back,       0, 1);
        real_arg("ring_scale",      ring_scale);

        if (stop_us <= 0.0) begin
            $display("plusarg: +stop_us must be positive");
            plusarg_errors++;
        end
        if (ring_phase_ps < 0.0 || ring_phase_ps >= REF_PERIOD_PS) begin
            $display("plusarg: +ring_phase_ps must lie within one reference period");
            plusarg_errors++;
        end
        if (ring_scale < 0.5 || ring_scale > 2.0) begin
            $display("plusarg: +ring_scale must lie from 0.5 to 2");
            plusarg_errors++;
        end
        if (vdd_ramp_us < 0.0 || temp_ramp_us < 0.0) begin
            $display("plusarg: ramp times must not be negative");
            plusarg_errors++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Device and stimulus
    // ------------------------------------------------------------------------
    logic       ref_run         = 1'b0;
    real        first_edge_s    = 0.0;
    real        step_s          = 0.0;
    real        step_at_s       = 0.0;
    real        sweep_hz_per_s  = 0.0;
    real        modulation_hz   = 0.0;
    real        modulation_s    = 0.0;
    real        modulation_at_s = 0.0;

    logic       ref_clk;
    logic       rst_n           = 1'b1;
    logic       pd              = 1'b0;
    logic [3:0] reg_addr        = nukcore_map::STATUS;
    logic [7:0] reg_wdata       = '0;
    logic       reg_we          = 1'b0;
    logic [7:0] reg_rdata;
    logic       clk_out;
    logic       lock;
    logic       cold_start      = 1'b1;
    logic       preset_hold     = 1'b0;
    real        temperature_k   = 0.0;
    real        supply_v        = 0.0;
    logic       noise_on        = 1'b0;

    nukcore_model_ref reference (
        .run             (ref_run),
        .first_edge_s    (first_edge_s),
        .step_s          (step_s),
        .step_at_s       (step_at_s),
        .sweep_hz_per_s  (sweep_hz_per_s),
        .sweep_at_s      (0.0),
        .modulation_hz   (modulation_hz),
        .modulation_s    (modulation_s),
        .modulation_at_s (modulation_at_s),
        .ref_clk         (ref_clk)
    );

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
        .cold_start    (cold_start),
        .preset_hold   (preset_hold),
        .preset_band   (4'(preset_band)),
        .preset_code   (11'(preset_code)),
        .preset_m      (3'(divide - 1)),
        .temperature_k (temperature_k),
        .supply_v      (supply_v),
        .noise         (noise_on),
        .seed          (seed)
    );

    // ------------------------------------------------------------------------
    // Assertions
    // ------------------------------------------------------------------------
    int assert_failures = 0;

    task automatic fail(input string name, input string detail);
        assert_failures++;
        $display("assert %s failed at %0.3f ns: %s", name, $realtime, detail);
    endtask

    real        release_time        = -1.0;
    real        first_lock_time     = -1.0;
    bit         locked_once         = 1'b0;
    real        divide_time         = -1.0;
    real        relock_time         = -1.0;
    int         lock_drops          = 0;
    real        last_loss_time      = -1.0e9;
    int         lock_losses         = 0;
    int         gear_raises         = 0;
    int         edges_after_release = 0;
    bit         relocking           = 1'b0;
    logic [4:0] last_gear           = '0;

    wire [38:0] outputs_all = {model.code, model.band, model.icp, model.m, model.cp_en, model.force_up,
                               model.force_dn, model.en, model.lock, model.bias_pd, model.fast_start,
                               reg_rdata, clk_out};

    always @(posedge ref_clk)
        if (release_time >= 0.0)
            edges_after_release++;

    // Sampled half a reference cycle after each edge, away from the logic's updates
    always @(negedge ref_clk) begin
        if (edges_after_release >= 1 && $isunknown(outputs_all))
            fail("unknown_output", $sformatf("outputs %b", outputs_all));
        if (edges_after_release >= 4 && model.en === 1'b1
                && (model.cp_en !== 1'b1 || model.force_up === 1'b1 || model.force_dn === 1'b1))
            fail("enable_in_search", "clk_out enabled while the pump is off or forced");

        // Loss events and gear raises of the logic, after the first lock
        if (model.logic_core.lock_lost === 1'b1)
            last_loss_time = $realtime;
        if (locked_once && model.logic_core.lock_lost === 1'b1) begin
            lock_losses++;
            fail("lock_lost", "loss of lock flagged");
        end
        if (locked_once && model.logic_core.gear == last_gear - 5'd1)
            gear_raises++;
        last_gear = model.logic_core.gear;
    end

    always @(posedge lock) begin
        if (!locked_once && release_time >= 0.0) begin
            first_lock_time = $realtime;
            locked_once     = 1'b1;
        end
        if (relocking) begin
            relocking   = 1'b0;
            relock_time = $realtime;
        end
    end

    // A fall within two reference cycles of a loss of lock, or during a divide
    // change, is explained. Any other fall after the first lock is a drop.
    always @(negedge lock)
        if (locked_once && !relocking && $realtime - last_loss_time > 2.0 * REF_PERIOD_S * 1.0e9)
            lock_drops++;

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------
    // Each write is set up at a falling edge and taken at the next rising edge.
    // The port then rests on STATUS, so reg_rdata shows the state.
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_addr  = nukcore_map::STATUS;
        reg_wdata = '0;
        reg_we    = 1'b0;
    endtask

    // Override registers, then a restart into the override start
    task automatic start_from_preset();
        logic [20:0] level;

        level = {11'(preset_code), 10'(preset_fraction)};
        write_register(nukcore_map::BAND,          8'(preset_band));
        write_register(nukcore_map::ICP,           8'(preset_icp));
        write_register(nukcore_map::CODE_HIGH,     {5'd0, level[20:18]});
        write_register(nukcore_map::CODE_LOW,      level[17:10]);
        write_register(nukcore_map::FRACTION_HIGH, {6'd0, level[9:8]});
        write_register(nukcore_map::FRACTION_LOW,  level[7:0]);
        write_register(nukcore_map::GEAR,          8'(preset_gear));
        write_register(nukcore_map::CONTROL,       nukcore_map::ENABLE | nukcore_map::OVERRIDE |
                                                   nukcore_map::OVERRIDE_EN | nukcore_map::RESTART);
    endtask

    // A divide change is written in lock only, as the logic requires
    initial begin : divide_change
        wait (params_ready);
        if (divide_new != 0) begin
            #(divide_us * 1.0e3);
            while (reg_rdata[7:4] !== nukcore_map::LOCKED || reg_we)
                @(negedge ref_clk);
            // Set ahead of the write, because the flag falls on the edge that takes it
            relocking = 1'b1;
            write_register(nukcore_map::DIVIDE, 8'(divide_new - 1));
            divide_time = $realtime - 0.5 * REF_PERIOD_S * 1.0e9;
        end
    end

    // ------------------------------------------------------------------------
    // Edge record and final figures
    // ------------------------------------------------------------------------
    int  edges_handle     = 0;
    int  ref_edges_handle = 0;
    real last_ref_edge    = -1.0;
    real skew             = 0.0;
    real first_fb_edge    = -1.0;
    bit  fb_started       = 1'b0;
    real skew_sum         = 0.0;
    int  skew_count       = 0;
    int  out_edges        = 0;
    real window_start     = 0.0;

    // Shortest clk_out period that ended in each reference cycle, for the trace
    real last_out_edge   = -1.0;
    real shortest_period = 0.0;

    always @(posedge clk_out) begin
        if (edges_handle != 0)
            $fwrite(edges_handle, "%.15e\n", seconds($realtime));
        if ($realtime >= window_start)
            out_edges++;
        if (last_out_edge >= 0.0 && (shortest_period == 0.0 || $realtime - last_out_edge < shortest_period))
            shortest_period = $realtime - last_out_edge;
        last_out_edge = $realtime;
    end

    always @(posedge ref_clk) begin
        last_ref_edge = $realtime;
        if (ref_edges_handle != 0)
            $fwrite(ref_edges_handle, "%.15e\n", seconds($realtime));
    end

    // One line a reference cycle, taken just before the edge. The ring reads 0
    // while it is stopped.
    int  trace_handle = 0;
    real ring_mhz;

    always @(posedge ref_clk)
        if (trace_handle != 0) begin
            ring_mhz = model.ring.oscillating ? 1.0e-6 * model.ring.frequency(seconds($realtime)) : 0.0;
            $fwrite(trace_handle, "%.3f %.4f %0d %0d %.4f %0d %0d %0d %b %b %b %b %b %.6f %.3f %0d %.4f\n",
                    $realtime, ring_mhz, model.band, model.code, real'(model.logic_core.level) / 1024.0,
                    model.logic_core.state, model.icp, model.logic_core.gear, model.cp_en, model.early,
                    model.pfd_early, model.lock, model.en, model.ring.pump_voltage(seconds($realtime)),
                    skew * 1.0e3, model.coarse, shortest_period * 1.0e3);
            shortest_period = 0.0;
        end

    // fb minus ref at the detector pins, from the nearer reference edge
    always @(posedge model.fb) begin
        if (!fb_started) begin
            first_fb_edge = $realtime;
            fb_started    = 1'b1;
        end
        if (last_ref_edge >= 0.0) begin
            skew = $realtime - last_ref_edge;
            if (skew > 0.5 * REF_PERIOD_S * 1.0e9)
                skew = skew - REF_PERIOD_S * 1.0e9;
        end
        if (last_ref_edge >= 0.0 && $realtime >= window_start) begin
            skew_sum = skew_sum + skew;
            skew_count++;
        end
    end

    task automatic print_figure(input string name, input real value);
        $display("%s = %0.6g", name, value);
    endtask

    task automatic report();
        real lock_time_us;
        real relock_ns;

        lock_time_us = first_lock_time >= 0.0 ? (first_lock_time - release_time) * 1.0e-3 : -1.0;
        relock_ns    = relock_time >= 0.0 ? relock_time - divide_time : -1.0;

        if (first_lock_time < 0.0)
            fail("lock_time", "no lock");
        else if (lock_time_us * 1.0e-6 > LOCK_LIMIT_S)
            fail("lock_time", $sformatf("lock after %0.3f us", lock_time_us));

        print_figure("lock_time_us",    lock_time_us);
        print_figure("relock_ns",       relock_ns);
        print_figure("divide_at_us",    divide_time >= 0.0 ? divide_time * 1.0e-3 : -1.0);
        print_figure("lock_losses",     lock_losses);
        print_figure("gear_raises",     gear_raises);
        print_figure("lock_drops",      lock_drops);
        print_figure("band",            model.band);
        print_figure("code",            model.code);
        print_figure("icp",             model.icp);
        print_figure("state",           model.logic_core.state);
        print_figure("fout_mhz",        out_edges / (seconds($realtime) * 1.0e6 - window_start * 1.0e-3));
        print_figure("phase_offset_ps", skew_count > 0 ? 1.0e3 * skew_sum / skew_count : 0.0);
        print_figure("assert_failures", assert_failures);
    endtask

    // ------------------------------------------------------------------------
    // Environment ramps
    // ------------------------------------------------------------------------
    // Supply and temperature move once a reference period. The temperature
    // ramp starts at the first lock unless +temp_at_us is given.
    real supply_start;
    real temperature_start;

    initial begin : supply_ramp
        wait (params_ready);
        if (vdd_step != 0.0) begin
            #(vdd_at_us * 1.0e3);
            supply_start = $realtime;
            while ($realtime - supply_start < vdd_ramp_us * 1.0e3) begin
                supply_v = vdd_step * vdd_v * ($realtime - supply_start) / (vdd_ramp_us * 1.0e3);
                #(REF_PERIOD_S * 1.0e9);
            end
            supply_v = vdd_step * vdd_v;
        end
    end

    initial begin : temperature_ramp
        wait (params_ready);
        if (temp_ramp_k != 0.0) begin
            if (temp_at_us >= 0.0)
                #(temp_at_us * 1.0e3);
            else
                wait (locked_once);
            temperature_start = $realtime;
            while ($realtime - temperature_start < temp_ramp_us * 1.0e3) begin
                temperature_k = temp_ramp_k * ($realtime - temperature_start) / (temp_ramp_us * 1.0e3);
                #(REF_PERIOD_S * 1.0e9);
            end
            temperature_k = temp_ramp_k;
            if (temp_back != 0) begin
                temperature_start = $realtime;
                while ($realtime - temperature_start < temp_ramp_us * 1.0e3) begin
                    temperature_k = temp_ramp_k * (1.0 - ($realtime - temperature_start) / (temp_ramp_us * 1.0e3));
                    #(REF_PERIOD_S * 1.0e9);
                end
                temperature_k = 0.0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        int errors;

        // Reset from 1 ps, so that the logic sees a falling edge on every
        // simulator, and the blocks start after it with the parameters
        #0.001;
        rst_n = 1'b0;

        read_plusargs();
        if (plusarg_errors != 0)
            $fatal(1, "bad plusargs");
        cold_start         = preset == 0;
        preset_hold        = preset != 0;
        noise_on           = noise != 0;
        ring_start_delay_s = ring_phase_ps * 1.0e-12;
        ring_table_scale   = ring_scale;
        read_file(params_file, errors);
        if (errors != 0)
            $fatal(1, "bad parameter file %s", params_file);
        params_ready = 1'b1;

        if (edges_file != "") begin
            edges_handle     = $fopen(edges_file, "w");
            ref_edges_handle = $fopen({edges_file, ".ref"}, "w");
            if (edges_handle == 0 || ref_edges_handle == 0)
                $fatal(1, "cannot write %s", edges_file);
        end
        if (trace_file != "") begin
            trace_handle = $fopen(trace_file, "w");
            if (trace_handle == 0)
                $fatal(1, "cannot write %s", trace_file);
            $fwrite(trace_handle, "%s%s\n", "# time_ns ring_mhz band code level state icp gear cp_en early",
                    " pfd_early lock en vprop_v skew_ps coarse period_ps");
        end

        step_s          = step_ps * 1.0e-12;
        step_at_s       = step_ps != 0.0 ? step_us * 1.0e-6 : 1.0;
        sweep_hz_per_s  = sweep_hz_per_us * 1.0e6;
        modulation_hz   = mod_hz;
        modulation_s    = mod_ps * 1.0e-12;
        modulation_at_s = mod_start_us * 1.0e-6;

        // A preset ring runs from reset at the preset band and code, as the
        // override values would show during reset, and the reference is placed
        // against its first fb edge. A cold start runs the ring only after the
        // bias start.
        if (preset != 0) begin
            wait (fb_started);
            first_edge_s = first_fb_edge * 1.0e-9 + REF_PERIOD_S + phase_ps * 1.0e-12;
        end else begin
            first_edge_s = REF_PERIOD_S + phase_ps * 1.0e-12;
        end
        ref_run = 1'b1;

        // Release half a cycle after the second reference edge
        #((first_edge_s + 1.5 * REF_PERIOD_S) * 1.0e9 - $realtime);
        rst_n        = 1'b1;
        release_time = $realtime;

        // The first writes are taken on the third edge after the release
        repeat (2) @(posedge ref_clk);
        write_register(nukcore_map::DIVIDE, 8'(divide - 1));
        if (preset != 0) begin
            start_from_preset();
            @(posedge model.cp_en);
            preset_hold = 1'b0;
        end

        window_start = stop_us * 1.0e3 - WINDOW * REF_PERIOD_S * 1.0e9;
        #(stop_us * 1.0e3 - $realtime);
        report();
        if (edges_handle != 0) begin
            $fclose(edges_handle);
            $fclose(ref_edges_handle);
        end
        if (assert_failures != 0)
            $fatal(1, "%0d assertion(s) failed", assert_failures);
        $finish;
    end

endmodule
