// ----------------------------------------------------------------------------
// nukcore_model_bias.sv   bias start-up and power-down
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_model_bias (
    input  logic cold_start,
    input  logic bias_pd,
    input  logic fast_start,
    output logic settled
);

    import nukcore_model_params::*;

    // The filter of nring settles in milliseconds unless it is bypassed, so
    // only time spent with fast_start high counts towards the start.
    real bypassed_s;

    initial begin
        settled = 1'b0;
        wait (loaded);
        settled = !cold_start;

        forever begin
            if (settled) begin
                wait (bias_pd === 1'b1);
                settled = 1'b0;
            end
            wait (bias_pd === 1'b0);
            bypassed_s = 0.0;
            while (bias_pd === 1'b0 && bypassed_s < bias_start_s) begin
                #1;
                if (fast_start === 1'b1)
                    bypassed_s = bypassed_s + 1.0e-9;
            end
            if (bias_pd === 1'b0 && ring_start_delay_s > 0.0)
                #(ring_start_delay_s * 1.0e9);
            settled = bias_pd === 1'b0;
        end
    end

endmodule
