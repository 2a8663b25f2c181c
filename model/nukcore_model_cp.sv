// ----------------------------------------------------------------------------
// nukcore_model_cp.sv   charge pump, resistor to vbp and ripple capacitor
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module nukcore_model_cp (
    input  logic       up,
    input  logic       dn,
    input  logic       force_up,
    input  logic       force_dn,
    input  logic       cp_en,
    input  logic [4:0] icp,
    output real        vprop,
    output real        vprop_target,
    output real        segment_s,
    output int         segments
);

    import nukcore_model_params::*;

    logic overlap;

    assign overlap = up && dn;

    // Both switches on during the PFD reset give no net current here, because
    // their mismatch is part of the per-cycle charge cp_charge_c.
    function automatic real pump_current();
        real source;
        real sink;
        real current;

        if (cp_en !== 1'b1)
            return cp_leak_a;
        source  = real'(icp) * icp_unit_up_a;
        sink    = real'(icp) * icp_unit_dn_a;
        current = 0.0;
        if (force_up === 1'b1 || force_dn === 1'b1) begin
            if (force_up === 1'b1) current = current + source;
            if (force_dn === 1'b1) current = current - sink;
        end else if (up === 1'b1 && dn !== 1'b1) begin
            current = source;
        end else if (dn === 1'b1 && up !== 1'b1) begin
            current = -sink;
        end
        return current;
    endfunction

    // Closes the segment at the present time and opens the next one. The pump
    // cannot drive vprop past the rails, so the target is held within them.
    task automatic update(input real kick_v);
        real now;

        now          = seconds($realtime);
        vprop        = vprop_target + (vprop - vprop_target) * $exp(-(now - segment_s) / (r_prop_ohm * c_ripple_f))
                     + kick_v;
        vprop_target = vbp_v + pump_current() * r_prop_ohm;
        if (vprop_target > vdd_v) vprop_target = vdd_v;
        if (vprop_target < 0.0)   vprop_target = 0.0;
        segment_s    = now;
        segments     = segments + 1;
    endtask

    initial begin
        vprop        = 0.0;
        vprop_target = 0.0;
        segment_s    = 0.0;
        segments     = 0;
        wait (loaded);
        vprop        = vbp_v;
        vprop_target = vbp_v;
        update(0.0);
    end

    always @(up or dn or force_up or force_dn or cp_en or icp)
        if (loaded)
            update(0.0);

    // Net switch charge, once a reference cycle
    always @(posedge overlap)
        if (loaded && cp_en === 1'b1 && force_up !== 1'b1 && force_dn !== 1'b1)
            update(cp_charge_c / c_ripple_f);

endmodule
