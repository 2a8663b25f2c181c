// ----------------------------------------------------------------------------
// nukcore_sequencer.sv   start-up, calibration and lock supervision
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module nukcore_sequencer #(
    parameter logic [3:0] RESET_BAND       = 4'd8,
    parameter logic [4:0] RESET_ICP        = 5'd10,
    parameter logic [2:0] RESET_M          = 3'd7,
    parameter bit         RESET_OVERRIDE   = 1'b0,
    parameter int         BIAS_CYCLES      = 32,
    parameter int         STOP_CYCLES      = 2,
    parameter int         SETTLE_CYCLES    = 8,
    parameter int         SEARCH_CYCLES    = 32,
    parameter int         TRIM_CYCLES      = 128,
    parameter int         SEARCH_REACH     = 2048,
    parameter int         TRIM_HALF_CODE   = 5,
    parameter int         TRIM_DIFFERENCE  = 1647,
    parameter int         RAIL_MARGIN      = 64,
    parameter int         STEP_HOLDOFF     = 256,
    parameter int         ACQUIRE_LIMIT    = 4096,
    parameter int         DIVIDE_MASK      = 512,
    parameter int         APPROACH_SETTLE  = 28,
    parameter int         APPROACH_WAIT    = 7,
    parameter int         DIVIDE_WAIT      = 7,
    parameter int         APPROACH_MIN     = 2,
    parameter int         APPROACH_START   = 128,
    parameter int         DIVIDE_START     = 128,
    parameter int         APPROACH_END     = 256,
    parameter int         HANDOVER_GEAR    = 10,
    parameter int         RAISE_STEP       = 240,
    parameter int         DIVIDE_ORIGIN    = 3300,
    parameter int         RAIL_END         = 2,
    parameter int         LOSS_GEAR        = 4,
    parameter int         ACQUIRE_RERUNS   = 4
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        power_down,
    input  logic        override,
    input  logic        relock,
    input  logic        restart,
    input  logic        divide_write,
    input  logic [2:0]  divide_m,
    input  logic [3:0]  override_band,
    input  logic [4:0]  override_icp,
    input  logic [20:0] override_level,
    input  logic [4:0]  override_gear,
    input  logic [9:0]  band_step,
    input  logic [3:0]  dac_lsb,

    input  logic [3:0]  fb_delta,
    input  logic        detector_lock,
    input  logic [20:0] level,
    input  logic [4:0]  gear,
    input  logic        early,

    output logic        integral_load,
    output logic [20:0] integral_load_level,
    output logic [4:0]  integral_load_gear,
    output logic        integral_hold,
    output logic        integral_set,
    output logic [20:0] integral_set_level,
    output logic        integral_fix,
    output logic        integral_finest,

    output logic [3:0]  band,
    output logic [4:0]  icp,
    output logic [2:0]  m,
    output logic [2:0]  m_target,
    output logic        divide_pending,
    output logic        cp_en,
    output logic        force_up,
    output logic        force_dn,
    output logic        bias_pd,
    output logic        fast_start,
    output logic        output_allowed,
    output logic        override_active,

    output logic [3:0]  state,
    output logic        closed,
    output logic        error,
    output logic        lock_lost,
    output logic [11:0] search_count,
    output logic [12:0] trim_difference,
    output logic [4:0]  slip
);

    import nukcore_map::*;

    localparam logic [20:0] MID_LEVEL = {11'd1024, 10'd0};
    localparam logic [20:0] CEILING   = {11'd2047, 10'd0};
    localparam logic [11:0] TARGET    = 12'(SEARCH_CYCLES);
    localparam int          FINEST    = 16;

    logic [3:0] state_next;
    logic       entering;
    logic       acquire_retry;
    logic       fixed_gear;

    // ------------------------------------------------------------------------
    // Divide writes
    // ------------------------------------------------------------------------
    // m_target is the ratio being moved to, and DIVIDE reads it. In lock and
    // during a change a write never stops the loop: the ratio being moved to
    // is ignored, another one starts or restarts PREDICT, and one written in
    // RELOCK_DIVIDE waits for the lock and then starts its own change. Every
    // start and search runs at m_target, so a write survives power-down.
    logic       changing;
    logic       divide_outside;
    logic       divide_move;
    logic       divide_again;
    logic       divide_cancel;
    logic       divide_request;
    logic [2:0] m_goal;

    assign changing       = state == PREDICT || state == RELOCK_DIVIDE;
    assign m_goal         = divide_write ? divide_m : m_target;
    assign divide_outside = divide_write && state != LOCKED && !changing;
    assign divide_move    = state == LOCKED && m_goal != m;
    assign divide_again   = state == PREDICT && divide_write && divide_m != m_target && divide_m != m;
    assign divide_cancel  = state == PREDICT && divide_write && divide_m == m;
    assign divide_request = divide_outside || divide_move;
    assign divide_pending = m_target != m;

    // ------------------------------------------------------------------------
    // Window timer and fb count
    // ------------------------------------------------------------------------
    logic [12:0] timer;
    logic [11:0] count;
    logic [11:0] count_total;
    logic [12:0] window;
    logic        counting;
    logic        window_done;

    assign window      = 13'(SETTLE_CYCLES) + (state == SEARCH || state == NEXT ?
                                               13'(SEARCH_CYCLES) : 13'(TRIM_CYCLES));
    assign counting    = timer >= 13'(SETTLE_CYCLES);
    assign count_total = count + {8'd0, fb_delta};
    assign window_done = timer == window - 13'd1;

    // ------------------------------------------------------------------------
    // Band search
    // ------------------------------------------------------------------------
    // After the last binary step the last kept trial is the result and the last
    // rejected one is the band above it. NEXT counts that band above again, or
    // band 0 when no trial was kept, and the nearer of the two is taken.
    logic [1:0]  search_bit;
    logic        kept_any;
    logic [11:0] count_low;
    logic [11:0] count_high;
    logic        too_fast;
    logic [3:0]  next_trial;
    logic [11:0] candidate_low;
    logic [11:0] candidate_high;
    logic [3:0]  base_band;
    logic [11:0] distance_low;
    logic [11:0] distance_high;
    logic        pick_high;
    logic [11:0] distance_best;

    assign too_fast       = count_total > TARGET;
    assign next_trial     = (too_fast ? band & ~(4'd1 << search_bit) : band) | (4'd1 << (search_bit - 2'd1));
    assign candidate_low  = kept_any ? count_low : count_total;
    assign candidate_high = kept_any ? count_total : count_high;
    assign base_band      = kept_any ? band - 4'd1 : 4'd0;
    assign distance_low   = candidate_low > TARGET ? candidate_low - TARGET : TARGET - candidate_low;
    assign distance_high  = candidate_high > TARGET ? candidate_high - TARGET : TARGET - candidate_high;
    assign pick_high      = distance_high < distance_low;
    assign distance_best  = pick_high ? distance_high : distance_low;

    // ------------------------------------------------------------------------
    // Shared divider
    // ------------------------------------------------------------------------
    logic        divider_start;
    logic [19:0] divider_numerator;
    logic [19:0] divider_denominator;
    logic [19:0] quotient;
    logic        divider_busy;
    logic [2:0]  phase;

    nukcore_divider #(
        .WIDTH (20)
    ) divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divider_start),
        .numerator   (divider_numerator),
        .denominator (divider_denominator),
        .quotient    (quotient),
        .busy        (divider_busy)
    );

    // ------------------------------------------------------------------------
    // Gain trim arithmetic
    // ------------------------------------------------------------------------
    // New code = trim code * TRIM_DIFFERENCE / (64 * count difference), rounded.
    logic [3:0]  modulus;
    logic [4:0]  trim_scaled;
    logic [4:0]  trim_code;
    logic        trim_positive;
    logic [19:0] trim_numerator;
    logic [19:0] trim_denominator;
    logic        trim_saturated;

    assign modulus          = {1'b0, m} + 4'd1;
    assign trim_scaled      = 5'((8'(TRIM_HALF_CODE) * {4'd0, modulus} + 8'd4) >> 3);
    assign trim_code        = trim_scaled == 5'd0 ? 5'd1 : trim_scaled;
    assign trim_positive    = !trim_difference[12] && trim_difference != '0;
    assign trim_numerator   = 20'(2 * TRIM_DIFFERENCE) * {15'd0, trim_code} + {2'd0, trim_difference[11:0], 6'd0};
    assign trim_denominator = {1'b0, trim_difference[11:0], 7'd0};
    assign trim_saturated   = quotient == '0 || quotient > 20'd31;

    // ------------------------------------------------------------------------
    // Code prediction from the trim counts
    // ------------------------------------------------------------------------
    // The up and down windows of the trim sum to 256 counts when the ring runs
    // on target at mid code, and each count missing is M x 1.953 MHz. The table
    // gives half LSB a count at M = 8 for a DAC LSB of 160 kHz + 16 kHz x dac_lsb.
    logic [12:0]        trim_sum;
    logic [7:0]         count_lsb;
    logic signed [13:0] deficit;
    logic signed [6:0]  deficit_held;
    logic signed [19:0] offset;
    logic signed [25:0] predicted;
    logic [20:0]        predicted_level;

    always_comb begin
        case (dac_lsb)
            4'd0:    count_lsb = 8'd195;
            4'd1:    count_lsb = 8'd178;
            4'd2:    count_lsb = 8'd163;
            4'd3:    count_lsb = 8'd150;
            4'd4:    count_lsb = 8'd140;
            4'd5:    count_lsb = 8'd130;
            4'd6:    count_lsb = 8'd122;
            4'd7:    count_lsb = 8'd115;
            4'd8:    count_lsb = 8'd109;
            4'd9:    count_lsb = 8'd103;
            4'd10:   count_lsb = 8'd98;
            4'd11:   count_lsb = 8'd93;
            4'd12:   count_lsb = 8'd89;
            4'd13:   count_lsb = 8'd85;
            4'd14:   count_lsb = 8'd81;
            default: count_lsb = 8'd78;
        endcase
    end

    assign deficit         = 14'sd256 - $signed({1'b0, trim_sum});
    assign deficit_held    = deficit > 14'sd63 ? 7'sd63 : deficit < -14'sd63 ? -7'sd63 : deficit[6:0];
    assign offset          = 20'(deficit_held * $signed({1'b0, count_lsb})) * $signed({16'd0, modulus});
    assign predicted       = $signed({5'd0, MID_LEVEL}) + (26'(offset) <<< 6);
    assign predicted_level = predicted < 26'sd0 ? '0 : predicted > $signed({5'd0, CEILING}) ? CEILING :
                                                       predicted[20:0];

    // ------------------------------------------------------------------------
    // Search tolerance
    // ------------------------------------------------------------------------
    // The kept band must hold the target within the DAC's half span. One search
    // count is k M half LSB, so the count error allowed shrinks as N grows
    // (5 counts at N = 8 and 2 at N = 16 with the reset DAC LSB).
    logic [11:0] distance_kept;
    logic [23:0] distance_reach;
    logic        out_of_reach;

    assign distance_kept  = search_bit == 2'd0 && state == SEARCH ? TARGET - count_total : distance_best;
    assign distance_reach = 24'(distance_kept * count_lsb) * {20'd0, modulus};
    assign out_of_reach   = distance_reach > 24'(SEARCH_REACH);

    // ------------------------------------------------------------------------
    // Successive approximation of the DAC code
    // ------------------------------------------------------------------------
    // The integral path is held and the pump boosted to three times its code,
    // so the proportional path settles within a few cycles. The BBPD's sign at
    // the end of each wait moves the code by one step, and the steps shrink by
    // 1.49 rather than 2, so a decision taken on a phase that has not fully
    // settled is made up by the steps that follow. The phase lags a step, so a
    // sign against the step's direction is already final and ends the wait.
    // The last decision is the one whose next step would fall below 1/4 LSB
    // (APPROACH_END) and loads the integral path in HANDOVER_GEAR, 1/16 LSB a
    // cycle. A single sign on a phase that carries lag, ripple and noise can
    // leave the code 1 to 2 LSB off, which the finest gear would need more
    // than one lock window to cross (logic note, sections 7 and 8.2).
    logic        approaching;
    logic [17:0] approach_step;
    logic [4:0]  approach_timer;
    logic        boosted;
    logic [4:0]  icp_target;
    logic [17:0] step_next;
    logic        approach_last;
    logic        approach_decide;
    logic        approach_up;
    logic        approach_stepped;
    logic        approach_crossed;
    logic [4:0]  approach_wait;
    logic        approach_handover;
    logic [21:0] approach_raised;
    logic [20:0] approach_level;
    logic        raise;
    logic        climbing;
    logic        approach_onward;
    logic [17:0] raise_step;
    logic [20:0] approach_top;
    logic [20:0] approach_ceiling;
    logic        rail_end;

    function automatic logic [4:0] boost(input logic [5:0] base);
        logic [7:0] tripled;
        tripled = {2'd0, base} + {1'b0, base, 1'b0};
        return tripled > 8'd31 ? 5'd31 : tripled[4:0];
    endfunction

    assign step_next         = approach_step - (approach_step >> 2) - (approach_step >> 4) - (approach_step >> 6);
    assign approach_last     = step_next < 18'(APPROACH_END);
    assign approach_wait     = state == RELOCK_DIVIDE ? 5'(DIVIDE_WAIT - 1) : 5'(APPROACH_WAIT - 1);
    assign approach_crossed  = approach_stepped && early == approach_up &&
                               approach_timer <= approach_wait - 5'(APPROACH_MIN);
    assign approach_decide   = approaching && (approach_timer == '0 || approach_crossed) &&
                               !(state == SOLVE && approach_last);
    assign approach_handover = approach_decide && approach_last;
    assign approach_raised   = {1'b0, level} + {4'd0, approach_step};
    assign approach_ceiling  = state == RELOCK_DIVIDE && raise ? approach_top : CEILING;
    assign approach_level    = early ? (level > {3'd0, approach_step} ? level - {3'd0, approach_step} : '0) :
                               approach_raised > {1'b0, approach_ceiling} ? approach_ceiling : approach_raised[20:0];
    assign rail_end          = (band == 4'd0 && approach_level[20:10] < 11'(RAIL_END)) ||
                               (band == 4'd15 && approach_level[20:10] > 11'(2047 - RAIL_END));

    // A raise moves in steps of about 7 MHz, k x 240/1024 LSB, without
    // shrinking them until the first reversal, because the DAC passes a step
    // to the output at once. A load above the balance descends at the same
    // step, so the steps that follow stay small. At the ceiling it stops
    // climbing.
    assign raise_step      = 18'(count_lsb * 10'(RAISE_STEP));
    assign approach_onward = !approach_stepped || early != approach_up;

    // ------------------------------------------------------------------------
    // Divide-change prediction
    // ------------------------------------------------------------------------
    // The ring's frequency is close to proportional to its position P = band x
    // S + code plus an origin of DIVIDE_ORIGIN LSB, so the present lock point
    // gives the part's own LSB, and the new ratio lies (P + origin)(M' - M)/M
    // LSB from the present code. The DAC LSB field is not used here, because
    // firmware cannot know the corner of a part. The code is carried across
    // one band step a cycle to the band that puts it nearest mid code, while
    // the divider scales the pump code.
    logic [2:0]         divide_next;
    logic [3:0]         modulus_next;
    logic signed [4:0]  modulus_change;
    logic [2:0]         modulus_distance;
    logic [15:0]        position;
    logic [12:0]        reciprocal;
    logic signed [35:0] shift_wide;
    logic signed [17:0] shift;
    logic signed [17:0] margin_below;
    logic signed [17:0] margin_above;
    logic signed [17:0] band_span;
    logic signed [17:0] predict_code;
    logic signed [17:0] predict_ceiling;
    logic               move_up;
    logic               move_down;
    logic               predict_done;
    logic [4:0]         icp_next;
    logic [3:0]         band_next;
    logic [10:0]        code_next;
    logic [10:0]        ceiling_next;

    function automatic logic [10:0] code_limit(input logic signed [17:0] value);
        return value < 18'sd0 ? 11'd0 : value > 18'sd2047 ? 11'd2047 : value[10:0];
    endfunction

    assign modulus_next     = {1'b0, divide_next} + 4'd1;
    assign modulus_change   = $signed({1'b0, modulus_next}) - $signed({1'b0, modulus});
    assign modulus_distance = modulus_change < 0 ? 3'(-modulus_change) : 3'(modulus_change);
    assign shift_wide       = $signed({20'd0, position}) * $signed({23'd0, reciprocal}) *
                              36'(modulus_change) + 36'sd2048;
    assign shift            = shift_wide >= 36'sd268435456 ? 18'sd65535 :
                              shift_wide < -36'sd268435456 ? -18'sd65535 : 18'(shift_wide >>> 12);
    assign margin_below     = $signed({8'd0, band_step >> 7}) * $signed({15'd0, modulus_distance});
    assign margin_above     = $signed({8'd0, band_step >> 2}) * $signed({15'd0, modulus_distance});
    assign band_span        = $signed({8'd0, band_step});
    assign move_up          = predict_code > 18'sd1024 + (band_span >>> 1) && band_next != 4'd15;
    assign move_down        = predict_code < 18'sd1024 - (band_span >>> 1) && band_next != 4'd0;
    assign predict_done     = phase == 3'd1 && !divider_busy && !move_up && !move_down;
    assign icp_next         = quotient == '0 ? 5'd1 : quotient > 20'd31 ? 5'd31 : quotient[4:0];
    assign code_next        = code_limit(predict_code);
    assign ceiling_next     = code_limit(predict_ceiling);

    // The position is registered a cycle ahead to shorten the path into the
    // prediction. In LOCKED the level moves by a small fraction of an LSB a
    // cycle, and no band step falls on the edge into PREDICT.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            position <= '0;
        else
            position <= 16'(band) * {6'd0, band_step} + {5'd0, level[20:10]} + 16'(DIVIDE_ORIGIN);
    end

    // 4096/M, rounded
    always_comb begin
        case (modulus)
            4'd1:    reciprocal = 13'd4096;
            4'd2:    reciprocal = 13'd2048;
            4'd3:    reciprocal = 13'd1365;
            4'd4:    reciprocal = 13'd1024;
            4'd5:    reciprocal = 13'd819;
            4'd6:    reciprocal = 13'd683;
            4'd7:    reciprocal = 13'd585;
            default: reciprocal = 13'd512;
        endcase
    end

    always_comb begin
        divider_start       = 1'b0;
        divider_numerator   = '0;
        divider_denominator = 20'd1;
        if (state == SOLVE) begin
            divider_start       = phase == 3'd0 && trim_positive;
            divider_numerator   = trim_numerator;
            divider_denominator = trim_denominator;
        end else if (state == PREDICT) begin
            divider_start       = phase == 3'd0;
            divider_numerator   = 20'({16'd0, modulus_next} * {15'd0, icp, 1'b0}) + {16'd0, modulus};
            divider_denominator = {15'd0, modulus, 1'b0};
        end
    end

    // ------------------------------------------------------------------------
    // Lock supervision
    // ------------------------------------------------------------------------
    logic [10:0] code_int;
    logic        near_top;
    logic        near_bottom;
    logic        at_rail;
    logic [4:0]  slip_next;
    logic        slipped;
    logic [20:0] step_level;
    logic [21:0] raised_level;
    logic        gear_lost;
    logic        lost;

    assign code_int     = level[20:10];
    assign near_top     = code_int > 11'(2047 - RAIL_MARGIN);
    assign near_bottom  = code_int < 11'(RAIL_MARGIN);
    assign at_rail      = code_int == 11'd0 || code_int == 11'd2047;
    assign slip_next    = slip + {1'b0, fb_delta} - 5'd1;
    assign slipped      = $signed(slip_next) >= 5'sd2 || $signed(slip_next) <= -5'sd2;
    assign step_level   = {1'b0, band_step, 10'd0};
    assign raised_level = {1'b0, level} + {1'b0, step_level};
    assign gear_lost    = gear <= 5'(LOSS_GEAR);
    assign lost         = state == LOCKED && !power_down && !restart && !divide_request &&
                          (slipped || at_rail || gear_lost);

    // ACQUIRE after the approximation counts fb against the reference like
    // lock does. A difference of 2 means the approximation ended off the
    // target, so it runs again from the present level instead of waiting for
    // the time-out. The first cycles are skipped, because the count switches
    // to the falling-edge read on entering ACQUIRE.
    logic [4:0] acquire_slip;
    logic [4:0] acquire_slip_next;
    logic [2:0] reruns;
    logic       rerun;

    assign acquire_slip_next = acquire_slip + {1'b0, fb_delta} - 5'd1;
    assign rerun             = state == ACQUIRE && fixed_gear && timer >= 13'd4 && !detector_lock &&
                               reruns != 3'(ACQUIRE_RERUNS) &&
                               ($signed(acquire_slip_next) >= 5'sd2 || $signed(acquire_slip_next) <= -5'sd2);

    // Band steps keep the code away from the rails.
    logic step_up;
    logic step_down;
    logic band_set;

    assign step_up   = state == LOCKED && state_next == LOCKED && !divide_request && timer == '0 &&
                       near_top && band != 4'd15;
    assign step_down = state == LOCKED && state_next == LOCKED && !divide_request && timer == '0 &&
                       near_bottom && band != 4'd0 && !step_up;
    assign band_set  = step_up || step_down;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    always_comb begin
        state_next = state;
        if (power_down) begin
            state_next = OFF;
        end else if (restart || state == OFF) begin
            state_next = START;
        end else if (divide_outside) begin
            // A new modulus outside lock spoils every count in hand.
            if (state != START && state != BIAS && state != FAILED)
                state_next = SEARCH;
        end else begin
            case (state)
                // An override start after power-down restarts the bias first.
                START:         state_next = override && !bias_pd ? ACQUIRE : BIAS;
                BIAS:          if (timer == 13'(BIAS_CYCLES - 1)) state_next = override ? ACQUIRE : SEARCH;
                SEARCH:        if (window_done && search_bit == 2'd0) begin
                                   if (!too_fast && band == 4'd15)
                                       state_next = out_of_reach ? FAILED : TRIM_UP;
                                   else
                                       state_next = NEXT;
                               end
                NEXT:          if (window_done) state_next = out_of_reach ? FAILED : TRIM_UP;
                TRIM_UP:       if (window_done) state_next = TRIM_DN;
                TRIM_DN:       if (window_done) state_next = SOLVE;
                SOLVE:         if (phase == 3'd0 && !trim_positive) state_next = FAILED;
                               else if (phase == 3'd1 && !divider_busy) state_next = trim_saturated ? FAILED : APPROACH;
                APPROACH:      if (approach_handover) state_next = rail_end ? FAILED : ACQUIRE;
                ACQUIRE:       if (detector_lock) state_next = LOCKED;
                               else if (rerun) state_next = APPROACH;
                               else if (timer == 13'(ACQUIRE_LIMIT - 1) && relock)
                                   state_next = acquire_retry ? FAILED : SEARCH;
                LOCKED:        if (divide_move) state_next = PREDICT;
                               else if (lost) state_next = relock ? SEARCH : ACQUIRE;
                PREDICT:       if (divide_cancel) state_next = LOCKED;
                               else if (predict_done && !divide_again) state_next = RELOCK_DIVIDE;
                RELOCK_DIVIDE: if (detector_lock) state_next = LOCKED;
                               else if (timer == 13'(DIVIDE_MASK - 1)) state_next = SEARCH;
                FAILED:        ;
                default:       state_next = FAILED;
            endcase
        end
    end

    // A divide write during a search starts it again, and one during PREDICT
    // starts the prediction again.
    assign entering = state_next != state || (state_next == SEARCH && divide_outside) ||
                      (state_next == PREDICT && divide_again);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= START;
            timer               <= '0;
            count               <= '0;
            phase               <= '0;
            search_bit          <= '0;
            kept_any            <= 1'b0;
            count_low           <= '0;
            count_high          <= '0;
            search_count        <= '0;
            trim_difference     <= '0;
            slip                <= '0;
            divide_next         <= RESET_M;
            raise               <= 1'b0;
            predict_code        <= '0;
            predict_ceiling     <= '0;
            band_next           <= RESET_BAND;
            band                <= RESET_BAND;
            icp                 <= RESET_ICP;
            m                   <= RESET_M;
            m_target            <= RESET_M;
            acquire_slip        <= '0;
            reruns              <= '0;
            cp_en               <= 1'b0;
            force_up            <= 1'b0;
            force_dn            <= 1'b0;
            bias_pd             <= 1'b0;
            fast_start          <= 1'b0;
            output_allowed      <= 1'b0;
            override_active     <= RESET_OVERRIDE;
            error               <= 1'b0;
            trim_sum            <= '0;
            approaching         <= 1'b0;
            approach_step       <= '0;
            approach_timer      <= '0;
            approach_up         <= 1'b0;
            approach_stepped    <= 1'b0;
            boosted             <= 1'b0;
            icp_target          <= RESET_ICP;
            climbing            <= 1'b0;
            approach_top        <= CEILING;
            acquire_retry       <= 1'b0;
        end else begin
            state <= state_next;

            if (divide_write)
                m_target <= divide_m;
            if (entering && (state_next == START || state_next == SEARCH))
                m <= m_goal;
            else if (divide_outside)
                m <= divide_m;

            // fb against the reference in ACQUIRE, and the reruns of a start
            if (state == ACQUIRE && timer >= 13'd4)
                acquire_slip <= acquire_slip_next;
            else
                acquire_slip <= '0;
            if (entering && state_next == APPROACH && state == ACQUIRE)
                reruns <= reruns + 3'd1;
            else if (entering && (state_next == SOLVE || state_next == LOCKED || state_next == START))
                reruns <= '0;

            // A second time-out in ACQUIRE ends the start in FAILED.
            if (state == ACQUIRE && state_next == SEARCH && timer == 13'(ACQUIRE_LIMIT - 1) && !divide_outside)
                acquire_retry <= 1'b1;
            else if (state_next == LOCKED || state_next == START || state_next == OFF)
                acquire_retry <= 1'b0;

            // Work inside a state
            case (state)
                BIAS, ACQUIRE, RELOCK_DIVIDE: timer <= timer + 13'd1;

                // outbuf closes its gate on falling ring edges and clears its
                // synchroniser only some nanoseconds after en falls, so the ring
                // must run on for a few edges after en falls.
                OFF: if (timer != 13'(STOP_CYCLES)) begin
                         timer <= timer + 13'd1;
                         if (timer == 13'(STOP_CYCLES - 1))
                             bias_pd <= 1'b1;
                     end

                SEARCH, NEXT, TRIM_UP, TRIM_DN: begin
                    timer <= window_done ? '0 : timer + 13'd1;
                    count <= counting && !window_done ? count_total : '0;
                end

                LOCKED: begin
                    if (timer != '0)
                        timer <= timer - 13'd1;
                    if (!slipped)
                        slip <= slip_next;
                    if (band_set) begin
                        band  <= step_down ? band - 4'd1 : band + 4'd1;
                        timer <= 13'(STEP_HOLDOFF);
                    end
                end

                // A raise is loaded S/128 a step of M below the predicted code
                // and may not rise above it by more than S/4 a step.
                PREDICT: begin
                    if (phase == 3'd0) begin
                        phase           <= 3'd1;
                        raise           <= modulus_change > 0;
                        band_next       <= band;
                        predict_code    <= $signed({7'd0, level[20:10]}) + shift -
                                           (modulus_change > 0 ? margin_below : 18'sd0);
                        predict_ceiling <= $signed({7'd0, level[20:10]}) + shift + margin_above;
                    end else if (move_up) begin
                        band_next       <= band_next + 4'd1;
                        predict_code    <= predict_code - band_span;
                        predict_ceiling <= predict_ceiling - band_span;
                    end else if (move_down) begin
                        band_next       <= band_next - 4'd1;
                        predict_code    <= predict_code + band_span;
                        predict_ceiling <= predict_ceiling + band_span;
                    end
                end

                SOLVE: if (phase == 3'd0) phase <= 3'd1;

                default: ;
            endcase

            // Band search steps
            if (state == SEARCH && window_done) begin
                if (too_fast) begin
                    count_high <= count_total;
                end else begin
                    count_low <= count_total;
                    kept_any  <= 1'b1;
                end
                if (search_bit != 2'd0) begin
                    band       <= next_trial;
                    search_bit <= search_bit - 2'd1;
                end else if (!too_fast && band == 4'd15) begin
                    search_count <= count_total;
                end else if (!too_fast) begin
                    band <= band + 4'd1;
                end else if (!kept_any) begin
                    band <= 4'd0;
                end
            end

            if (state == NEXT && window_done) begin
                count_low    <= candidate_low;
                count_high   <= candidate_high;
                band         <= base_band + {3'd0, pick_high};
                search_count <= pick_high ? candidate_high : candidate_low;
            end

            // Approximation steps, and the trimmed pump code from the first lock
            if (approaching) begin
                if (approach_decide) begin
                    approach_timer   <= approach_wait;
                    approach_step    <= climbing && approach_onward ? approach_step : step_next;
                    climbing         <= climbing && approach_onward &&
                                        (early || approach_raised < {1'b0, approach_ceiling});
                    approach_up      <= !early;
                    approach_stepped <= 1'b1;
                    approaching      <= !approach_last;
                end else if (approach_timer != '0) begin
                    approach_timer <= approach_timer - 5'd1;
                end
            end
            if (boosted && (approach_handover || state_next == LOCKED)) begin
                icp     <= icp_target;
                boosted <= 1'b0;
            end
            if (entering && (state_next == SOLVE || state_next == RELOCK_DIVIDE ||
                             (state_next == APPROACH && state == ACQUIRE))) begin
                boosted        <= 1'b1;
                approaching    <= 1'b1;
                approach_timer   <= 5'(APPROACH_SETTLE - 1);
                approach_stepped <= 1'b0;
                approach_step  <= state_next != RELOCK_DIVIDE ? 18'(APPROACH_START * 128) * {14'd0, modulus} :
                                  raise ? raise_step : 18'(DIVIDE_START * 1024);
                climbing       <= state_next == RELOCK_DIVIDE && raise;
            end

            // Work on entering a state
            if (entering) begin
                case (state_next)
                    OFF: begin
                        timer           <= '0;
                        fast_start      <= 1'b0;
                        cp_en           <= 1'b0;
                        force_up        <= 1'b0;
                        force_dn        <= 1'b0;
                        output_allowed  <= 1'b0;
                        override_active <= 1'b0;
                        error           <= 1'b0;
                        approaching     <= 1'b0;
                        boosted         <= 1'b0;
                    end

                    START: begin
                        cp_en          <= 1'b0;
                        force_up       <= 1'b0;
                        force_dn       <= 1'b0;
                        fast_start     <= 1'b0;
                        output_allowed <= 1'b0;
                        error          <= 1'b0;
                        approaching    <= 1'b0;
                        boosted        <= 1'b0;
                    end

                    BIAS: begin
                        bias_pd         <= 1'b0;
                        fast_start      <= 1'b1;
                        timer           <= '0;
                        override_active <= 1'b0;
                    end

                    SEARCH: begin
                        fast_start      <= 1'b0;
                        timer           <= '0;
                        count           <= '0;
                        search_bit      <= 2'd3;
                        kept_any        <= 1'b0;
                        band            <= 4'd8;
                        cp_en           <= 1'b0;
                        force_up        <= 1'b0;
                        force_dn        <= 1'b0;
                        output_allowed  <= 1'b0;
                        override_active <= 1'b0;
                        approaching     <= 1'b0;
                        boosted         <= 1'b0;
                    end

                    TRIM_UP: begin
                        timer    <= '0;
                        count    <= '0;
                        icp      <= trim_code;
                        cp_en    <= 1'b1;
                        force_up <= 1'b1;
                    end

                    TRIM_DN: begin
                        trim_difference <= {1'b0, count_total};
                        force_up        <= 1'b0;
                        force_dn        <= 1'b1;
                    end

                    // The loop closes on the proportional path at the predicted
                    // code while the pump code is worked out.
                    SOLVE: begin
                        trim_difference <= trim_difference - {1'b0, count_total};
                        trim_sum        <= trim_difference + {1'b0, count_total};
                        phase           <= '0;
                        force_dn        <= 1'b0;
                        icp             <= boost({trim_code, 1'b0});
                    end

                    // A rerun from ACQUIRE boosts the trimmed code in hand.
                    APPROACH: begin
                        if (state == ACQUIRE) begin
                            icp_target <= icp;
                            icp        <= boost({1'b0, icp});
                        end else begin
                            icp_target <= quotient[4:0];
                            icp        <= boost({1'b0, quotient[4:0]});
                        end
                    end

                    ACQUIRE: begin
                        timer <= '0;
                        cp_en <= 1'b1;
                        if (state == START || state == BIAS) begin
                            bias_pd         <= 1'b0;
                            fast_start      <= 1'b0;
                            band            <= override_band;
                            icp             <= override_icp;
                            override_active <= 1'b1;
                            approaching     <= 1'b0;
                            boosted         <= 1'b0;
                        end
                    end

                    LOCKED: begin
                        timer          <= '0;
                        slip           <= '0;
                        output_allowed <= 1'b1;
                    end

                    PREDICT: begin
                        phase       <= '0;
                        divide_next <= m_goal;
                    end

                    RELOCK_DIVIDE: begin
                        timer          <= '0;
                        m              <= divide_next;
                        approach_top   <= {ceiling_next, 10'd0};
                        band           <= band_next;
                        icp            <= boost({1'b0, icp_next});
                        icp_target     <= icp_next;
                    end

                    FAILED: begin
                        approaching    <= 1'b0;
                        boosted        <= 1'b0;
                        error          <= 1'b1;
                        cp_en          <= 1'b0;
                        force_up       <= 1'b0;
                        force_dn       <= 1'b0;
                        output_allowed <= 1'b0;
                    end

                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Integral path control
    // ------------------------------------------------------------------------
    // The approximation hands over in HANDOVER_GEAR, and the gear is held there
    // until LOCKED, so that the first lock window can still move the code by
    // about 4 LSB. Entering LOCKED moves it to the finest gear.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fixed_gear <= 1'b0;
        else if (approach_handover && state_next != FAILED)
            fixed_gear <= 1'b1;
        else if (state_next != ACQUIRE && state_next != RELOCK_DIVIDE)
            fixed_gear <= 1'b0;
    end

    // Mean level in the held gear
    // The held gear's bang-bang cycle can leave the level a few tenths of an
    // LSB from the balance on the edge into LOCKED, more than the finest step
    // crosses in 256 cycles. LOCKED therefore starts from a running mean with
    // a time constant of 16 cycles.
    logic [24:0]        level_mean;
    logic signed [25:0] mean_error;

    assign mean_error = $signed({1'b0, level, 4'd0}) - $signed({1'b0, level_mean});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            level_mean <= '0;
        else if (approach_handover)
            level_mean <= {approach_level, 4'd0};
        else if (fixed_gear)
            level_mean <= 25'($signed({1'b0, level_mean}) + (mean_error >>> 4));
    end

    // Loads and band steps act on the edge that changes the state and band, so
    // the DAC code and the band move together.
    logic predict_set;
    logic approach_set;

    always_comb begin
        integral_load       = 1'b0;
        integral_load_level = MID_LEVEL;
        integral_load_gear  = '0;
        if (entering) begin
            case (state_next)
                BIAS, SEARCH: integral_load = 1'b1;
                ACQUIRE: begin
                    integral_load = state == APPROACH || state == START || state == BIAS;
                    if (state == APPROACH) begin
                        integral_load_level = approach_level;
                        integral_load_gear  = 5'(HANDOVER_GEAR);
                    end else begin
                        integral_load_level = override_level;
                        integral_load_gear  = override_gear;
                    end
                end
                RELOCK_DIVIDE: begin
                    integral_load       = 1'b1;
                    integral_load_level = {code_next, 10'd0};
                end
                LOCKED: begin
                    integral_load       = fixed_gear;
                    integral_load_level = level_mean[24:4];
                    integral_load_gear  = 5'(FINEST);
                end
                default: ;
            endcase
        end else if (state == RELOCK_DIVIDE && approach_handover) begin
            integral_load       = 1'b1;
            integral_load_level = approach_level;
            integral_load_gear  = 5'(HANDOVER_GEAR);
        end
    end

    assign predict_set        = state == SOLVE && state_next == SOLVE && phase == 3'd0;
    assign approach_set       = approach_decide && !approach_handover;
    assign integral_set       = band_set || predict_set || approach_set;
    assign integral_set_level = predict_set ? predicted_level : approach_set ? approach_level :
                                step_down ? (raised_level > {1'b0, CEILING} ? CEILING : raised_level[20:0]) :
                                            level - step_level;
    assign integral_fix       = fixed_gear;
    assign integral_finest    = fixed_gear && state_next == LOCKED;
    assign lock_lost          = lost || (state == RELOCK_DIVIDE && state_next == SEARCH);
    assign closed             = state == ACQUIRE || state == LOCKED || state == PREDICT || state == RELOCK_DIVIDE;
    assign integral_hold      = !closed || approaching;

endmodule
