// ----------------------------------------------------------------------------
// nukcore_model_ref.sv   250 MHz reference with phase and frequency stimulus
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_model_ref (
    input  logic run,
    input  real  first_edge_s,
    input  real  step_s,
    input  real  step_at_s,
    input  real  sweep_hz_per_s,
    input  real  sweep_at_s,
    input  real  modulation_hz,
    input  real  modulation_s,
    input  real  modulation_at_s,
    output logic ref_clk
);

    import nukcore_model_params::seconds;

    localparam real NOMINAL_HZ = 250.0e6;
    localparam real TWO_PI     = 6.283185307179586;

    real base_time;
    real edge_time;
    real period;

    function automatic real frequency(input real time_s);
        return time_s > sweep_at_s ? NOMINAL_HZ + sweep_hz_per_s * (time_s - sweep_at_s) : NOMINAL_HZ;
    endfunction

    // Phase stimulus in seconds of delay at the undisturbed edge time_s
    function automatic real displacement(input real time_s);
        real delay;

        delay = time_s >= step_at_s ? step_s : 0.0;
        if (modulation_s != 0.0 && time_s >= modulation_at_s)
            delay = delay + modulation_s * $sin(TWO_PI * modulation_hz * (time_s - modulation_at_s));
        return delay;
    endfunction

    initial begin
        ref_clk = 1'b0;
        wait (run === 1'b1);
        base_time = first_edge_s;

        forever begin
            period    = 1.0 / frequency(base_time);
            period    = 1.0 / frequency(base_time + 0.5 * period);
            edge_time = base_time + displacement(base_time);
            if (edge_time > seconds($realtime))
                #((edge_time - seconds($realtime)) * 1.0e9);
            ref_clk = 1'b1;
            #(0.5 * period * 1.0e9);
            ref_clk = 1'b0;
            base_time = base_time + period;
        end
    end

endmodule
