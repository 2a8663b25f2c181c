// ----------------------------------------------------------------------------
// nukcore_model_ring.sv   ring oscillator and integral DAC
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_model_ring (
    input  logic        running,
    input  logic [3:0]  band,
    input  logic [10:0] code,
    input  logic [7:0]  fine,
    input  real         vprop,
    input  real         vprop_target,
    input  real         segment_s,
    input  int          segments,
    input  real         temperature_k,
    input  real         supply_v,
    input  logic        noise,
    input  int          seed,
    output logic        osc
);

    import nukcore_model_params::*;
    import nukcore_model_random::*;

    localparam real LOWEST_HZ = 1.0e8;
    localparam real TWO_PI    = 6.283185307179586;

    // Proportional path state after its pole, in volts about vbp
    real pole_state  = 0.0;
    real pole_time   = 0.0;

    // Pump segment in use
    real held_vprop  = 0.0;
    real held_target = 0.0;
    real held_time   = 0.0;

    // Unknown controls stop the ring, so that the testbench sees them
    logic            oscillating;
    real             edge_time;
    real             half_period;
    real             jitter;
    longint unsigned random_state;

    // ------------------------------------------------------------------------
    // Tuning
    // ------------------------------------------------------------------------
    function automatic real pump_voltage(input real time_s);
        return held_target + (held_vprop - held_target) * $exp(-(time_s - held_time) / (r_prop_ohm * c_ripple_f));
    endfunction

    // Exact response of the pole to the exponential segment of vprop
    function automatic real pole_output(input real time_s);
        real rate;
        real pump_rate;
        real elapsed;
        real transient;
        real settled;
        real coupled;
        real decay;

        rate      = TWO_PI * kp_pole_hz;
        pump_rate = 1.0 / (r_prop_ohm * c_ripple_f);
        elapsed   = time_s - pole_time;
        transient = pump_voltage(pole_time) - held_target;
        settled   = held_target - vbp_v;
        decay     = $exp(-rate * elapsed);

        if (rate - pump_rate < 1.0e-6 * rate && pump_rate - rate < 1.0e-6 * rate)
            return settled + (pole_state - settled) * decay + transient * rate * elapsed * decay;
        coupled = transient * rate / (rate - pump_rate);
        return settled + coupled * $exp(-pump_rate * elapsed) + (pole_state - settled - coupled) * decay;
    endfunction

    // DAC current in LSB of the nominal DAC, taken again on every change of the
    // coarse code or the units. The default weights are whole numbers, so an
    // ideal DAC gives exactly the coarse code plus the units.
    real level = 0.0;

    always @(code, fine, loaded) begin
        level = dac_offset_lsb;
        for (int bit_index = 0; bit_index < DAC_BITS; bit_index++)
            if (code[bit_index] === 1'b1)
                level = level + dac_bit_lsb[bit_index];
        for (int unit = 0; unit < DAC_UNITS; unit++)
            if (fine[unit] === 1'b1)
                level = level + dac_unit_lsb[unit];
    end

    // Linear in the DAC level between the measured codes 0, 1024 and 2047
    function automatic real dac_frequency(input int band_index, input real code_value);
        if (code_value <= 1024)
            return ring_hz[band_index][0]
                 + (ring_hz[band_index][1] - ring_hz[band_index][0]) * code_value / 1024.0;
        return ring_hz[band_index][1]
             + (ring_hz[band_index][2] - ring_hz[band_index][1]) * (code_value - 1024) / 1023.0;
    endfunction

    function automatic real frequency(input real time_s);
        real drift;
        real total;

        drift = 1.0 + drift_temp_per_k * temperature_k + drift_vdd_per_v * supply_v;
        total = (ring_table_scale * dac_frequency(int'(band), level) + kp_hz_per_v * pole_output(time_s)) * drift;
        return total > LOWEST_HZ ? total : LOWEST_HZ;
    endfunction

    // ------------------------------------------------------------------------
    // Pump updates
    // ------------------------------------------------------------------------
    task automatic take_segment();
        pole_state  = pole_output(segment_s);
        pole_time   = segment_s;
        held_vprop  = vprop;
        held_target = vprop_target;
        held_time   = segment_s;
    endtask

    // Also triggered at time 0 under Verilator, before the parameters are read
    always @(segments)
        if (loaded)
            take_segment();

    assign oscillating = running === 1'b1 && !$isunknown({band, code, fine});

    // ------------------------------------------------------------------------
    // Edges
    // ------------------------------------------------------------------------
    // Edge times are accumulated in real seconds and each wait goes to the
    // absolute time, so the rounding of delays to 1 fs cannot build up.
    initial begin
        osc = 1'b0;
        wait (loaded && segments > 0);
        take_segment();
        seed_state(seed, 1, random_state);

        forever begin
            if (!oscillating) begin
                osc = 1'b0;
                wait (oscillating);
            end
            edge_time = seconds($realtime);

            while (oscillating) begin
                half_period = 0.5 / frequency(edge_time);
                half_period = 0.5 / frequency(edge_time + 0.5 * half_period);
                if (noise) begin
                    gaussian(random_state, jitter);
                    half_period = half_period + jitter * ring_jitter_s * 0.7071067811865476;
                end
                edge_time = edge_time + half_period;
                #((edge_time - seconds($realtime)) * 1.0e9);
                osc = !osc;
            end
        end
    end

endmodule
