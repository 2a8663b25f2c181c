// ----------------------------------------------------------------------------
// nukcore_model_outbuf.sv   output buffer with retimed enable
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_model_outbuf (
    input  logic osc,
    input  logic en,
    output logic clk_out
);

    logic    enable_meta = 1'b0;
    logic    gate        = 1'b0;
    realtime rise_time   = -1.0;

    always @(posedge osc)
        rise_time = $realtime;

    // Enable retimed on the falling edge, so every pulse on clk_out is whole.
    // Neither flop is cleared by en or power-down, as in the circuit.
    //
    // A ring stopped while osc is low leaves a pulse of zero width on osc. The
    // transistor ring gives no edge there, so that pulse clocks nothing. Icarus
    // would otherwise clock on it and Verilator would not.
    always @(negedge osc)
        if ($realtime != rise_time) begin
            enable_meta <= en;
            gate        <= enable_meta;
        end

    assign clk_out = osc && gate;

endmodule
