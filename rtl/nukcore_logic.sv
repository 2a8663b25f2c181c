// ----------------------------------------------------------------------------
// nukcore_logic.sv   nukcoreclock control logic at ref_clk
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module nukcore_logic #(
    parameter logic [7:0]  RESET_CONTROL    = 8'h05,
    parameter logic [2:0]  RESET_M          = 3'd7,
    parameter logic [3:0]  RESET_BAND       = 4'd8,
    parameter logic [4:0]  RESET_ICP        = 5'd10,
    parameter logic [10:0] RESET_CODE       = 11'd1024,
    parameter logic [9:0]  RESET_FRACTION   = '0,
    parameter logic [4:0]  RESET_GEAR       = 5'd16,
    parameter logic [7:0]  RESET_BAND_STEP  = 8'd190,
    parameter logic [3:0]  RESET_DAC_LSB    = 4'd11,
    parameter int          RUN_COARSER      = 16,
    parameter int          RUN_FINEST       = 256,
    parameter int          LOCK_WINDOW      = 64,
    parameter int          LOCK_TOLERANCE   = 4,
    parameter int          SEARCH_REACH     = 2048,
    parameter int          ACQUIRE_LIMIT    = 4096,
    parameter int          DIVIDE_MASK      = 512,
    parameter int          LOSS_GEAR        = 4
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        fb,
    input  logic        early,
    input  logic        pfd_early,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [10:0] code,
    output logic [7:0]  fine,
    output logic [3:0]  band,
    output logic [4:0]  icp,
    output logic [2:0]  m,
    output logic        cp_en,
    output logic        force_up,
    output logic        force_dn,
    output logic        en,
    output logic        lock,
    output logic        bias_pd,
    output logic        fast_start
);

    import nukcore_map::*;

    localparam int CONTROL_ENABLE      = 0;
    localparam int CONTROL_POWER_DOWN  = 1;
    localparam int CONTROL_RELOCK      = 2;
    localparam int CONTROL_OVERRIDE    = 3;
    localparam int CONTROL_OVERRIDE_EN = 4;
    localparam int CONTROL_RESTART     = 7;

    // ------------------------------------------------------------------------
    // Reset and pd synchronisers
    // ------------------------------------------------------------------------
    logic reset_meta;
    logic reset_n;
    logic pd_meta;
    logic pd_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // The pd synchroniser leaves reset with rst_n itself, two edges ahead of the
    // sequencer, so a pin held high through reset is seen at the first start.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b0;
            pd_sync <= 1'b0;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic [7:0]  control;
    logic        lost_sticky;
    logic [3:0]  override_band;
    logic [4:0]  override_icp;
    logic [10:0] override_code;
    logic [9:0]  override_fraction;
    logic [4:0]  override_gear;
    logic [7:0]  lock_windows;
    logic [3:0]  lock_range;
    logic [3:0]  dac_lsb;
    logic [7:0]  band_step;

    logic        write_control;
    logic        write_divide;
    logic        restart;
    logic [2:0]  written_m;

    assign write_control = reg_we && reg_addr == CONTROL;
    assign write_divide  = reg_we && reg_addr == DIVIDE;
    assign restart       = write_control && reg_wdata[CONTROL_RESTART];
    assign written_m     = reg_wdata[2:0] < 3'd3 ? 3'd3 : reg_wdata[2:0];

    logic        lock_lost;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            control           <= RESET_CONTROL & 8'h7f;
            lost_sticky       <= 1'b0;
            override_band     <= RESET_BAND;
            override_icp      <= RESET_ICP;
            override_code     <= RESET_CODE;
            override_fraction <= RESET_FRACTION;
            override_gear     <= RESET_GEAR;
            lock_windows      <= 8'(LOCK_WINDOW / 8);
            lock_range        <= 4'(LOCK_TOLERANCE);
            dac_lsb           <= RESET_DAC_LSB;
            band_step         <= RESET_BAND_STEP;
        end else begin
            if (lock_lost)
                lost_sticky <= 1'b1;
            if (reg_we) begin
                case (reg_addr)
                    CONTROL:       control <= reg_wdata & 8'h7f;
                    STATUS:        if (reg_wdata[1]) lost_sticky <= lock_lost;
                    BAND:          override_band <= reg_wdata[3:0];
                    ICP:           override_icp <= reg_wdata[4:0];
                    CODE_HIGH:     override_code[10:8] <= reg_wdata[2:0];
                    CODE_LOW:      override_code[7:0] <= reg_wdata;
                    FRACTION_HIGH: override_fraction[9:8] <= reg_wdata[1:0];
                    FRACTION_LOW:  override_fraction[7:0] <= reg_wdata;
                    GEAR:          override_gear <= reg_wdata[4:0];
                    LOCK_WINDOWS:  lock_windows <= reg_wdata;
                    LOCK_RANGE:    {dac_lsb, lock_range} <= reg_wdata;
                    BAND_STEP:     band_step <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic [3:0]  fb_delta;
    logic        detector_lock;
    logic [20:0] level;
    logic [4:0]  gear;
    logic        integral_load;
    logic [20:0] integral_load_level;
    logic [4:0]  integral_load_gear;
    logic        integral_hold;
    logic        integral_set;
    logic [20:0] integral_set_level;
    logic        integral_fix;
    logic        integral_finest;
    logic        output_allowed;
    logic        override_active;
    logic [3:0]  state;
    logic        closed;
    logic        finest;
    logic        error;
    logic [11:0] searched;
    logic [12:0] trim_difference;
    logic [4:0]  slip;
    logic [2:0]  m_target;
    logic        divide_pending;

    nukcore_sequencer #(
        .RESET_BAND       (RESET_BAND),
        .RESET_ICP        (RESET_ICP),
        .RESET_M          (RESET_M),
        .RESET_OVERRIDE   (RESET_CONTROL[CONTROL_OVERRIDE]),
        .SEARCH_REACH     (SEARCH_REACH),
        .ACQUIRE_LIMIT    (ACQUIRE_LIMIT),
        .DIVIDE_MASK      (DIVIDE_MASK),
        .LOSS_GEAR        (LOSS_GEAR)
    ) sequencer (
        .clk                 (ref_clk),
        .rst_n               (reset_n),
        .power_down          (pd_sync || control[CONTROL_POWER_DOWN]),
        .override            (control[CONTROL_OVERRIDE]),
        .relock              (control[CONTROL_RELOCK]),
        .restart             (restart),
        .divide_write        (write_divide),
        .divide_m            (written_m),
        .override_band       (override_band),
        .override_icp        (override_icp),
        .override_level      ({override_code, override_fraction}),
        .override_gear       (override_gear),
        .band_step           ({band_step, 2'b00}),
        .dac_lsb             (dac_lsb),
        .fb_delta            (fb_delta),
        .detector_lock       (detector_lock),
        .level               (level),
        .gear                (gear),
        .early               (early),
        .integral_load       (integral_load),
        .integral_load_level (integral_load_level),
        .integral_load_gear  (integral_load_gear),
        .integral_hold       (integral_hold),
        .integral_set        (integral_set),
        .integral_set_level  (integral_set_level),
        .integral_fix        (integral_fix),
        .integral_finest     (integral_finest),
        .band                (band),
        .icp                 (icp),
        .m                   (m),
        .m_target            (m_target),
        .divide_pending      (divide_pending),
        .cp_en               (cp_en),
        .force_up            (force_up),
        .force_dn            (force_dn),
        .bias_pd             (bias_pd),
        .fast_start          (fast_start),
        .output_allowed      (output_allowed),
        .override_active     (override_active),
        .state               (state),
        .closed              (closed),
        .error               (error),
        .lock_lost           (lock_lost),
        .search_count        (searched),
        .trim_difference     (trim_difference),
        .slip                (slip)
    );

    // ------------------------------------------------------------------------
    // Feedback counter
    // ------------------------------------------------------------------------
    nukcore_fbcount fbcount (
        .fb     (fb),
        .clk    (ref_clk),
        .rst_n  (reset_n),
        .closed (closed),
        .delta  (fb_delta)
    );

    // ------------------------------------------------------------------------
    // Integral path and lock detector
    // ------------------------------------------------------------------------
    logic [10:0] integral_code;
    logic [10:0] integral_code_next;

    nukcore_integral #(
        .RUN_COARSER (RUN_COARSER),
        .RUN_FINEST  (RUN_FINEST)
    ) integral (
        .clk        (ref_clk),
        .rst_n      (reset_n),
        .load       (integral_load),
        .load_level (integral_load_level),
        .load_gear  (integral_load_gear),
        .hold       (integral_hold),
        .set        (integral_set),
        .set_level  (integral_set_level),
        .fix        (integral_fix),
        .to_finest  (integral_finest),
        .early      (early),
        .pfd_early  (pfd_early),
        .code       (integral_code),
        .code_next  (integral_code_next),
        .level      (level),
        .gear       (gear),
        .finest     (finest)
    );

    // A load clears the detector on the same edge, so a relock never sees the old lock.
    // The detector also runs in the gear that the acquisition holds after the
    // approximation.
    nukcore_lockdet lockdet (
        .clk       (ref_clk),
        .rst_n     (reset_n),
        .window    ({lock_windows == '0 ? 8'd1 : lock_windows, 3'd0}),
        .tolerance (lock_range),
        .finest    ((finest || integral_fix) && closed && !integral_load),
        .early     (early),
        .code      (integral_code),
        .fb_delta  (fb_delta),
        .lock      (detector_lock)
    );

    // ------------------------------------------------------------------------
    // Fine segment
    // ------------------------------------------------------------------------
    // The coarse code is held in LOCKED and in the finest gear of ACQUIRE,
    // where the modulator moves by one code around a level that changes by
    // 1/1024 LSB a cycle. Every other gear and state keeps the count at 4.
    logic [10:0] coarse;
    logic [3:0]  count;
    logic        segment_hold;

    assign segment_hold = state == LOCKED || (state == ACQUIRE && finest);

    nukcore_segment segment (
        .clk       (ref_clk),
        .rst_n     (reset_n),
        .hold      (segment_hold),
        .code_next (integral_code_next),
        .coarse    (coarse),
        .count     (count)
    );

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // The code mux switches one cycle after the first load, when both inputs
    // carry the same value, so the hand-over from the reset code cannot glitch.
    localparam logic [10:0] RESET_COARSE = RESET_CODE >= 11'd4 ? RESET_CODE - 11'd4 : '0;
    localparam logic [3:0]  RESET_COUNT  = 4'(RESET_CODE - RESET_COARSE);

    function automatic logic [7:0] thermometer(input logic [3:0] units);
        for (int k = 0; k < 8; k++)
            thermometer[k] = 4'(k) < units;
    endfunction

    logic started;
    logic driving;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            started <= 1'b0;
            driving <= 1'b0;
        end else begin
            started <= 1'b1;
            driving <= started;
        end
    end

    assign code = driving ? coarse : RESET_COARSE;
    assign fine = thermometer(driving ? count : RESET_COUNT);

    // The flag is held through LOCKED, whatever the gear does short of a loss.
    // After an override start it rises with the detector in the finest gear,
    // one edge ahead of LOCKED. A ratio written during a divide change keeps
    // it low through the one LOCKED cycle before its own change.
    assign lock = (state == LOCKED && !divide_pending) || (state == ACQUIRE && detector_lock && finest);

    // Gear raises in lock
    logic [2:0] raises;
    logic       finest_before;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            raises        <= '0;
            finest_before <= 1'b0;
        end else begin
            finest_before <= finest;
            if (state != LOCKED)
                raises <= '0;
            else if (finest_before && !finest && raises != 3'd7)
                raises <= raises + 3'd1;
        end
    end
    assign en   = control[CONTROL_ENABLE] &&
                  (output_allowed || (override_active && control[CONTROL_OVERRIDE_EN]));

    // ------------------------------------------------------------------------
    // Read-back
    // ------------------------------------------------------------------------
    // The level, count and gear are held while the address points at any of
    // their registers, so reading CODE_HIGH to GEAR in a row gives one
    // consistent set.
    logic [20:0] level_held;
    logic [4:0]  gear_held;
    logic [3:0]  count_held;
    logic        holding;

    assign holding = reg_addr >= CODE_HIGH && reg_addr <= GEAR;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            level_held <= '0;
            gear_held  <= '0;
            count_held <= '0;
            reg_rdata  <= '0;
        end else begin
            if (!holding) begin
                level_held <= level;
                gear_held  <= gear;
                count_held <= count;
            end
            case (reg_addr)
                CONTROL:       reg_rdata <= control;
                DIVIDE:        reg_rdata <= {5'd0, m_target};
                STATUS:        reg_rdata <= {state, en, error, lost_sticky, lock};
                BAND:          reg_rdata <= {4'd0, band};
                ICP:           reg_rdata <= {3'd0, icp};
                CODE_HIGH:     reg_rdata <= {count_held, 1'b0, level_held[20:18]};
                CODE_LOW:      reg_rdata <= level_held[17:10];
                FRACTION_HIGH: reg_rdata <= {6'd0, level_held[9:8]};
                FRACTION_LOW:  reg_rdata <= level_held[7:0];
                GEAR:          reg_rdata <= {raises, gear_held};
                LOCK_WINDOWS:  reg_rdata <= lock_windows;
                LOCK_RANGE:    reg_rdata <= {dac_lsb, lock_range};
                BAND_STEP:     reg_rdata <= band_step;
                TRIM_COUNT:    reg_rdata <= trim_difference[12] ? 8'd0 :
                                            trim_difference > 13'd255 ? 8'd255 : trim_difference[7:0];
                SEARCH_COUNT:  reg_rdata <= searched > 12'd255 ? 8'd255 : searched[7:0];
                SLIP:          reg_rdata <= {{3{slip[4]}}, slip};
                default:       reg_rdata <= '0;
            endcase
        end
    end

endmodule
