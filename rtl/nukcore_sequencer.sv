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
    parameter int         SETTLE_CYCLES    = 8,
    parameter int         SEARCH_CYCLES    = 32,
    parameter int         TRIM_CYCLES      = 128,
    parameter int         SEARCH_TOLERANCE = 4,
    parameter int         TRIM_HALF_CODE   = 5,
    parameter int         TRIM_DIFFERENCE  = 1647,
    parameter int         BAND_ORIGIN      = 9,
    parameter int         RAIL_MARGIN      = 64,
    parameter int         STEP_HOLDOFF     = 256,
    parameter int         ACQUIRE_LIMIT    = 4096,
    parameter int         DIVIDE_MASK      = 256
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

    input  logic [3:0]  fb_delta,
    input  logic        detector_lock,
    input  logic [20:0] level,

    output logic        integral_load,
    output logic [20:0] integral_load_level,
    output logic [4:0]  integral_load_gear,
    output logic        integral_hold,
    output logic        integral_set,
    output logic [20:0] integral_set_level,

    output logic [3:0]  band,
    output logic [4:0]  icp,
    output logic [2:0]  m,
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

    logic [3:0] state_next;
    logic       entering;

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
    assign trim_numerator   = 20'(2 * TRIM_DIFFERENCE) * {15'd0, icp} + {2'd0, trim_difference[11:0], 6'd0};
    assign trim_denominator = {1'b0, trim_difference[11:0], 7'd0};
    assign trim_saturated   = quotient == '0 || quotient > 20'd31;

    // ------------------------------------------------------------------------
    // Divide-change prediction
    // ------------------------------------------------------------------------
    // The ring frequency is taken as proportional to its current, counted in DAC
    // LSB as band + BAND_ORIGIN/2 band steps plus the DAC code.
    logic [2:0]  divide_next;
    logic [3:0]  modulus_next;
    logic        raising;
    logic [16:0] origin;
    logic [16:0] band_base;
    logic [16:0] position;
    logic [16:0] aimed;
    logic [17:0] band_offset;
    logic [17:0] code_offset;
    logic        below_origin;
    logic [4:0]  icp_next;
    logic [3:0]  band_next;
    logic [10:0] code_next;

    assign modulus_next = {1'b0, divide_next} + 4'd1;
    assign raising      = divide_next > m;
    assign origin       = 17'((BAND_ORIGIN * 32'(band_step)) / 2);
    assign band_base    = 17'({13'd0, band} * {7'd0, band_step});
    assign band_offset  = {1'b0, aimed} - 18'd1024 - {1'b0, origin};
    assign below_origin = band_offset[17];
    assign code_offset  = {1'b0, aimed} - {1'b0, origin} - 18'({14'd0, band_next} * {8'd0, band_step});
    assign code_next    = code_offset[17] ? 11'd0 : code_offset > 18'd2047 ? 11'd2047 : code_offset[10:0];

    always_comb begin
        divider_start       = 1'b0;
        divider_numerator   = '0;
        divider_denominator = 20'd1;
        if (state == SOLVE) begin
            divider_start       = phase == 3'd0 && trim_positive;
            divider_numerator   = trim_numerator;
            divider_denominator = trim_denominator;
        end else if (state == PREDICT) begin
            divider_start = phase == 3'd0 || phase == 3'd2 || (phase == 3'd4 && !below_origin);
            if (phase < 3'd2) begin
                divider_numerator   = 20'({16'd0, modulus_next} * {15'd0, icp, 1'b0}) + {16'd0, modulus};
                divider_denominator = {15'd0, modulus, 1'b0};
            end else if (phase < 3'd4) begin
                divider_numerator   = 20'({16'd0, modulus_next} * {2'd0, position, 1'b0}) + {16'd0, modulus};
                divider_denominator = {15'd0, modulus, 1'b0};
            end else begin
                divider_numerator   = {1'b0, band_offset, 1'b0} + {10'd0, band_step};
                divider_denominator = {9'd0, band_step, 1'b0};
            end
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
    logic        lost;

    assign code_int     = level[20:10];
    assign near_top     = code_int > 11'(2047 - RAIL_MARGIN);
    assign near_bottom  = code_int < 11'(RAIL_MARGIN);
    assign at_rail      = code_int == 11'd0 || code_int == 11'd2047;
    assign slip_next    = slip + {1'b0, fb_delta} - 5'd1;
    assign slipped      = $signed(slip_next) >= 5'sd2 || $signed(slip_next) <= -5'sd2;
    assign step_level   = {1'b0, band_step, 10'd0};
    assign raised_level = {1'b0, level} + {1'b0, step_level};
    assign lost         = state == LOCKED && !power_down && !restart && !divide_write && (slipped || at_rail);

    // Band steps keep the code away from the rails.
    logic step_up;
    logic step_down;

    assign step_up   = state == LOCKED && state_next == LOCKED && !divide_write && timer == '0 &&
                       near_top && band != 4'd15;
    assign step_down = state == LOCKED && state_next == LOCKED && !divide_write && timer == '0 &&
                       near_bottom && band != 4'd0 && !step_up;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    always_comb begin
        state_next = state;
        if (power_down) begin
            state_next = OFF;
        end else if (restart || state == OFF) begin
            state_next = START;
        end else if (divide_write && state != LOCKED) begin
            // A new modulus outside lock spoils every count in hand.
            if (state != START && state != BIAS && state != FAILED)
                state_next = SEARCH;
        end else begin
            case (state)
                START:         state_next = override ? ACQUIRE : BIAS;
                BIAS:          if (timer == 13'(BIAS_CYCLES - 1)) state_next = SEARCH;
                SEARCH:        if (window_done && search_bit == 2'd0) begin
                                   if (!too_fast && band == 4'd15)
                                       state_next = TARGET - count_total > 12'(SEARCH_TOLERANCE) ? FAILED : TRIM_UP;
                                   else
                                       state_next = NEXT;
                               end
                NEXT:          if (window_done) state_next = distance_best > 12'(SEARCH_TOLERANCE) ? FAILED : TRIM_UP;
                TRIM_UP:       if (window_done) state_next = TRIM_DN;
                TRIM_DN:       if (window_done) state_next = SOLVE;
                SOLVE:         if (phase == 3'd0 && !trim_positive) state_next = FAILED;
                               else if (phase == 3'd1 && !divider_busy) state_next = trim_saturated ? FAILED : ACQUIRE;
                ACQUIRE:       if (detector_lock) state_next = LOCKED;
                               else if (timer == 13'(ACQUIRE_LIMIT - 1) && relock) state_next = SEARCH;
                LOCKED:        if (divide_write) state_next = PREDICT;
                               else if (lost) state_next = relock ? SEARCH : ACQUIRE;
                PREDICT:       if (phase == 3'd6) state_next = RELOCK_DIVIDE;
                RELOCK_DIVIDE: if (detector_lock) state_next = LOCKED;
                               else if (timer == 13'(DIVIDE_MASK - 1)) state_next = SEARCH;
                FAILED:        ;
                default:       state_next = FAILED;
            endcase
        end
    end

    // A divide write during a search starts it again.
    assign entering = state_next != state || (state_next == SEARCH && divide_write);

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
            position            <= '0;
            aimed               <= '0;
            divide_next         <= RESET_M;
            icp_next            <= RESET_ICP;
            band_next           <= RESET_BAND;
            band                <= RESET_BAND;
            icp                 <= RESET_ICP;
            m                   <= RESET_M;
            cp_en               <= 1'b0;
            force_up            <= 1'b0;
            force_dn            <= 1'b0;
            bias_pd             <= 1'b0;
            fast_start          <= 1'b0;
            output_allowed      <= 1'b0;
            override_active     <= RESET_OVERRIDE;
            error               <= 1'b0;
        end else begin
            state <= state_next;

            if (divide_write && (state != LOCKED || power_down || restart))
                m <= divide_m;

            // Work inside a state
            case (state)
                BIAS, ACQUIRE, RELOCK_DIVIDE: timer <= timer + 13'd1;

                SEARCH, NEXT, TRIM_UP, TRIM_DN: begin
                    timer <= window_done ? '0 : timer + 13'd1;
                    count <= counting && !window_done ? count_total : '0;
                end

                LOCKED: begin
                    if (timer != '0)
                        timer <= timer - 13'd1;
                    if (!slipped)
                        slip <= slip_next;
                    if (integral_set) begin
                        band  <= step_down ? band - 4'd1 : band + 4'd1;
                        timer <= 13'(STEP_HOLDOFF);
                    end
                end

                PREDICT: begin
                    if (!divider_busy && phase != 3'd6)
                        phase <= phase + 3'd1;
                    if (phase == 3'd1 && !divider_busy)
                        icp_next <= quotient == '0 ? 5'd1 : quotient > 20'd31 ? 5'd31 : quotient[4:0];
                    // Approach a higher frequency from below.
                    if (phase == 3'd3 && !divider_busy)
                        aimed <= raising ? quotient[16:0] - {9'd0, band_step[9:2]} : quotient[16:0];
                    if (phase == 3'd4 && below_origin) begin
                        band_next <= 4'd0;
                        phase     <= 3'd6;
                    end
                    if (phase == 3'd5 && !divider_busy)
                        band_next <= quotient > 20'd15 ? 4'd15 : quotient[3:0];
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

            // Work on entering a state
            if (entering) begin
                case (state_next)
                    OFF: begin
                        bias_pd         <= 1'b1;
                        fast_start      <= 1'b0;
                        cp_en           <= 1'b0;
                        force_up        <= 1'b0;
                        force_dn        <= 1'b0;
                        output_allowed  <= 1'b0;
                        override_active <= 1'b0;
                        error           <= 1'b0;
                    end

                    START: begin
                        cp_en          <= 1'b0;
                        force_up       <= 1'b0;
                        force_dn       <= 1'b0;
                        fast_start     <= 1'b0;
                        output_allowed <= 1'b0;
                        error          <= 1'b0;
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

                    SOLVE: begin
                        trim_difference <= trim_difference - {1'b0, count_total};
                        phase           <= '0;
                        force_dn        <= 1'b0;
                        cp_en           <= 1'b0;
                    end

                    ACQUIRE: begin
                        timer <= '0;
                        cp_en <= 1'b1;
                        if (state == START) begin
                            bias_pd         <= 1'b0;
                            band            <= override_band;
                            icp             <= override_icp;
                            override_active <= 1'b1;
                        end else if (state == SOLVE) begin
                            icp <= quotient[4:0];
                        end
                    end

                    LOCKED: begin
                        timer          <= '0;
                        slip           <= '0;
                        output_allowed <= 1'b1;
                    end

                    PREDICT: begin
                        phase       <= '0;
                        divide_next <= divide_m;
                        position    <= band_base + origin + {6'd0, code_int};
                    end

                    RELOCK_DIVIDE: begin
                        timer <= '0;
                        m     <= divide_next;
                        band  <= band_next;
                        icp   <= icp_next;
                    end

                    FAILED: begin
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
    // Loads and band steps act on the edge that changes the state and band, so
    // the DAC code and the band move together.
    always_comb begin
        integral_load       = 1'b0;
        integral_load_level = MID_LEVEL;
        integral_load_gear  = '0;
        if (entering) begin
            case (state_next)
                BIAS, SEARCH: integral_load = 1'b1;
                ACQUIRE: begin
                    integral_load = state == START || state == SOLVE;
                    if (state == START) begin
                        integral_load_level = override_level;
                        integral_load_gear  = override_gear;
                    end
                end
                RELOCK_DIVIDE: begin
                    integral_load       = 1'b1;
                    integral_load_level = {code_next, 10'd0};
                end
                default: ;
            endcase
        end
    end

    assign integral_set       = step_up || step_down;
    assign integral_set_level = step_down ? (raised_level > {1'b0, CEILING} ? CEILING : raised_level[20:0]) :
                                            level - step_level;
    assign lock_lost          = lost || (state == RELOCK_DIVIDE && state_next == SEARCH);
    assign closed             = state == ACQUIRE || state == LOCKED || state == PREDICT || state == RELOCK_DIVIDE;
    assign integral_hold      = !closed;

endmodule
