// ----------------------------------------------------------------------------
// nukcore_model_bbpd.sv   bang-bang detector and PFD sign sampler
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_model_bbpd (
    input  logic ref_clk,
    input  logic fb,
    input  logic dn,
    input  int   seed,
    output logic early,
    output logic pfd_early
);

    import nukcore_model_params::*;
    import nukcore_model_random::*;

    localparam real NEVER = -1.0;

    // Last two rising and falling edges of each input
    real fb_rise  [2] = '{NEVER, NEVER};
    real fb_fall  [2] = '{NEVER, NEVER};
    real dn_rise  [2] = '{NEVER, NEVER};
    real dn_fall  [2] = '{NEVER, NEVER};

    real             reference_time;
    real             sample_time;
    real             dn_sample_time;
    real             decision_time;
    real             draw;
    longint unsigned random_state;

    initial begin
        early     = 1'b0;
        pfd_early = 1'b0;
        wait (loaded);
        seed_state(seed, 2, random_state);
    end

    always @(posedge fb) begin fb_rise[1] = fb_rise[0]; fb_rise[0] = seconds($realtime); end
    always @(negedge fb) begin fb_fall[1] = fb_fall[0]; fb_fall[0] = seconds($realtime); end
    always @(posedge dn) begin dn_rise[1] = dn_rise[0]; dn_rise[0] = seconds($realtime); end
    always @(negedge dn) begin dn_fall[1] = dn_fall[0]; dn_fall[0] = seconds($realtime); end

    // Level at time_s from the last edges at or before it
    function automatic logic level_at(input real time_s, input real rise_last, input real rise_before,
                                      input real fall_last, input real fall_before);
        real rise;
        real fall;

        rise = rise_last <= time_s ? rise_last : rise_before;
        fall = fall_last <= time_s ? fall_last : fall_before;
        return rise > fall && rise <= time_s;
    endfunction

    function automatic real separation(input real first, input real second);
        return first > second ? first - second : second - first;
    endfunction

    function automatic real nearest_edge(input real time_s, input real first, input real second,
                                         input real third, input real fourth);
        real distance;

        distance = separation(first, time_s);
        if (separation(second, time_s) < distance) distance = separation(second, time_s);
        if (separation(third, time_s) < distance)  distance = separation(third, time_s);
        if (separation(fourth, time_s) < distance) distance = separation(fourth, time_s);
        return distance;
    endfunction

    // Decide once the later sample point and the metastable window have passed,
    // plus 1 ps, so that the logic takes the result at the next reference edge.
    always @(posedge ref_clk) begin
        reference_time = seconds($realtime);
        sample_time    = reference_time + bbpd_offset_s;
        dn_sample_time = reference_time + pfd_early_offset_s + pfd_delay_s;
        decision_time  = sample_time + 0.5 * bbpd_window_s;
        if (dn_sample_time > decision_time) decision_time = dn_sample_time;
        if (reference_time > decision_time) decision_time = reference_time;
        #((decision_time + 1.0e-12 - seconds($realtime)) * 1.0e9);

        if (nearest_edge(sample_time, fb_rise[0], fb_rise[1], fb_fall[0], fb_fall[1]) < 0.5 * bbpd_window_s) begin
            uniform(random_state, draw);
            early = draw < 0.5;
        end else begin
            early = level_at(sample_time, fb_rise[0], fb_rise[1], fb_fall[0], fb_fall[1]);
        end
        pfd_early = level_at(dn_sample_time, dn_rise[0], dn_rise[1], dn_fall[0], dn_fall[1]);
    end

endmodule
