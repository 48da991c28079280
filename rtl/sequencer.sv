// ==============================================================================
// sequencer.sv                Band search, pump setting and lock detector
// ==============================================================================

module sequencer #(
    parameter int GAIN = 28
) (
    input  logic        clk,
    input  logic        rstn,

    input  logic        restart,
    input  logic        force_band,
    input  logic        auto_recalibrate,
    input  logic [3:0]  p_shadow,
    input  logic [2:0]  s_shadow,
    input  logic [2:0]  band_written,
    input  logic [5:0]  code_forced,
    input  logic        lockwin,

    output logic        count_clear,
    output logic        count_start,
    output logic        count_long,
    input  logic        count_done,
    input  logic        count_timeout,
    input  logic [15:0] count_value,

    output logic [2:0]  band,
    output logic [5:0]  code,
    output logic [3:0]  p,
    output logic [2:0]  s,
    output logic        preset,
    output logic [1:0]  sel,
    output logic        pfd_en,
    output logic        lock,
    output logic        lock_lost,
    output logic        calibrated,
    output logic        busy,
    output logic        error,
    output logic [2:0]  error_code
);

    // --------------------------------------------------------------------------
    // Constants
    // --------------------------------------------------------------------------

    localparam logic [1:0] VCAL_LO  = 2'b00;
    localparam logic [1:0] VCAL_MID = 2'b01;
    localparam logic [1:0] VCAL_HI  = 2'b10;

    localparam logic [6:0] BIAS_WAIT_CYCLES   = 7'd64;
    localparam logic [6:0] PRESET_WAIT_CYCLES = 7'd32;
    localparam logic [5:0] CLEAN_CYCLES       = 6'd32;
    localparam logic [2:0] BAD_CYCLES         = 3'd4;
    localparam logic [2:0] SEARCH_BAND        = 3'd4;

    localparam logic [2:0] ERROR_DIVIDE    = 3'd1;
    localparam logic [2:0] ERROR_BANDS     = 3'd2;
    localparam logic [2:0] ERROR_GAIN      = 3'd3;
    localparam logic [2:0] ERROR_NO_DIVCLK = 3'd4;
    localparam logic [2:0] ERROR_RETRY     = 3'd5;

    // The sum 2 G N + d must fit the 14-bit remainder.
    if (GAIN < 1 || GAIN > 255) begin : gain_range
        $error("GAIN must lie between 1 and 255");
    end

    typedef enum logic [4:0] {
        HALT,
        RESTART,
        SETUP,
        BIAS_WAIT,
        SEARCH,
        PAIR_SETUP,
        NEIGHBOUR,
        END_SETUP,
        END_SETTLE,
        END_COUNT,
        ACCEPT,
        MID_SETTLE,
        MID_COUNT,
        GAIN_SETUP,
        DIVIDE,
        FORCED,
        APPLY,
        TRACK
    } state_t;

    // --------------------------------------------------------------------------
    // State
    // --------------------------------------------------------------------------

    state_t      state;
    logic [6:0]  timer;
    logic [4:0]  channel;
    logic [3:0]  p_hold;
    logic [2:0]  s_hold;
    logic [1:0]  search_step;
    logic [2:0]  pair_base;
    logic [9:0]  mid_low;
    logic [9:0]  mid_high;
    logic        high_valid;
    logic        neighbour_high;
    logic [9:0]  mid_kept;
    logic        side_high;
    logic        retried;
    logic        trial;
    logic [2:0]  trial_band;
    logic [11:0] work;
    logic [10:0] divisor;
    logic [5:0]  digits;
    logic [2:0]  divide_step;
    logic [1:0]  lockwin_sync;
    logic [1:0]  bad;
    logic        bias_ready;

    // --------------------------------------------------------------------------
    // Counts and targets
    // --------------------------------------------------------------------------

    logic [9:0]  count;
    logic [9:0]  target_short;
    logic [9:0]  target_long;
    logic [9:0]  pair_low;
    logic [9:0]  pair_high;
    logic [2:0]  neighbour;
    logic        at_edge;
    logic        neighbour_in_pair;
    logic [9:0]  neighbour_mid;
    logic [4:0]  n_shadow;
    logic        legal;
    logic        counting;

    // counts above 1023 saturate
    assign count        = |count_value[15:10] ? 10'h3FF : count_value[9:0];
    assign target_short = {3'b000, channel, 2'b00};
    assign target_long  = {1'b0, channel, 4'b0000};

    assign pair_low  = neighbour_high ? mid_low : count;
    assign pair_high = neighbour_high ? count : mid_high;

    assign at_edge           = side_high ? band == 3'd7 : band == 3'd0;
    assign neighbour         = side_high ? band + 3'd1 : band - 3'd1;
    assign neighbour_in_pair = neighbour == pair_base || (neighbour == pair_base + 3'd1 && high_valid);
    assign neighbour_mid     = neighbour == pair_base ? mid_low : mid_high;

    assign n_shadow = {p_shadow, 1'b0} + {2'b00, s_shadow};
    assign legal    = p_shadow >= 4'd4 && p_shadow <= 4'd8
                   && {1'b0, s_shadow} < p_shadow
                   && n_shadow <= 5'd16;

    assign counting = state == SEARCH || state == PAIR_SETUP || state == NEIGHBOUR
                   || state == END_COUNT || state == MID_COUNT;

    // --------------------------------------------------------------------------
    // Shared subtractor
    // --------------------------------------------------------------------------

    logic [11:0] operand_a;
    logic [11:0] operand_b;
    logic [12:0] difference;
    logic        below;
    logic [9:0]  margin;
    logic [10:0] margin_scaled;
    logic        keep;
    logic        low_nearer;
    logic        accept;
    logic [13:0] numerator;

    always_comb
        case (state)
            SEARCH: begin
                operand_a = {2'b00, search_step == 2'd2 ? target_long : target_short};
                operand_b = {2'b00, count};
            end
            PAIR_SETUP: begin
                operand_a = {1'b0, target_long, 1'b0};
                operand_b = work;
            end
            NEIGHBOUR: begin
                operand_a = {2'b00, count};
                operand_b = work;
            end
            END_SETUP: begin
                operand_a = {2'b00, mid_kept};
                operand_b = {2'b00, target_long};
            end
            ACCEPT: begin
                operand_a = side_high ? work : {2'b00, target_long};
                operand_b = side_high ? {2'b00, target_long} : work;
            end
            GAIN_SETUP: begin
                operand_a = side_high ? work : {2'b00, mid_kept};
                operand_b = side_high ? {2'b00, mid_kept} : work;
            end
            default: begin
                operand_a = work;
                operand_b = {1'b0, divisor};
            end
        endcase

    assign difference = {1'b0, operand_a} - {1'b0, operand_b};
    assign below      = difference[12];
    assign margin     = difference[9:0];

    // band not faster than the target
    assign keep = !below;

    // Band b is the nearer, or ties, when the two counts add up to 2T or
    // more. work holds 2T less the first count, so the second is compared
    // with it and no adder is needed.
    assign low_nearer = !below;

    // Target inside the end count by 5%, as 20 (end - target) >= end on the
    // high side and 20 (target - end) >= end on the low side. A margin of 52
    // or more always passes, so only its low six bits are scaled.
    assign margin_scaled = {margin[5:0], 4'b0000} + {2'b00, margin[5:0], 2'b00};
    assign accept        = !below && (|margin[9:6] || margin_scaled >= {1'b0, work[9:0]});

    assign numerator = 14'(2 * GAIN * channel) + {4'd0, margin};

    // --------------------------------------------------------------------------
    // Lock window synchroniser
    // --------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) lockwin_sync <= 2'b11;
        else       lockwin_sync <= {lockwin_sync[0], lockwin};

    // --------------------------------------------------------------------------
    // Sequencer
    // --------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            state          <= RESTART;
            timer          <= 7'd0;
            channel        <= 5'd8;
            p_hold         <= 4'd4;
            s_hold         <= 3'd0;
            search_step    <= 2'd0;
            pair_base      <= 3'd0;
            mid_low        <= 10'd0;
            mid_high       <= 10'd0;
            high_valid     <= 1'b0;
            neighbour_high <= 1'b0;
            mid_kept       <= 10'd0;
            side_high      <= 1'b0;
            retried        <= 1'b0;
            trial          <= 1'b0;
            trial_band     <= SEARCH_BAND;
            work           <= 12'd0;
            divisor        <= 11'd0;
            digits         <= 6'd0;
            divide_step    <= 3'd0;
            bad            <= 2'd0;
            bias_ready     <= 1'b0;
            count_clear    <= 1'b0;
            count_start    <= 1'b0;
            count_long     <= 1'b0;
            band           <= 3'd4;
            code           <= 6'd1;
            p              <= 4'd4;
            s              <= 3'd0;
            preset         <= 1'b1;
            sel            <= VCAL_MID;
            pfd_en         <= 1'b0;
            lock           <= 1'b0;
            lock_lost      <= 1'b0;
            calibrated     <= 1'b0;
            error          <= 1'b0;
            error_code     <= 3'd0;
        end else begin
            count_clear <= 1'b0;
            count_start <= 1'b0;
            lock_lost   <= 1'b0;

            // Lock is cleared alone in RESTART, one cycle before anything
            // else moves.
            if (restart) begin
                state <= RESTART;
                lock  <= 1'b0;
            end else begin
                case (state)
                    HALT: ;

                    RESTART: begin
                        lock  <= 1'b0;
                        state <= SETUP;
                    end

                    // step 1, divider at N = 8
                    SETUP: begin
                        pfd_en      <= 1'b0;
                        preset      <= 1'b1;
                        sel         <= VCAL_MID;
                        p           <= 4'd4;
                        s           <= 3'd0;
                        count_clear <= 1'b1;
                        calibrated  <= 1'b0;
                        error       <= 1'b0;
                        error_code  <= 3'd0;
                        retried     <= 1'b0;
                        high_valid  <= 1'b0;
                        trial       <= band_written != SEARCH_BAND;
                        trial_band  <= band_written;
                        p_hold      <= p_shadow;
                        s_hold      <= s_shadow;
                        channel     <= n_shadow;

                        // Only the first calibration after reset release waits
                        // for the bias. A later start finds it running and
                        // waits for the preset alone.
                        timer       <= bias_ready ? PRESET_WAIT_CYCLES - 7'd1
                                                  : BIAS_WAIT_CYCLES - 7'd1;

                        if (legal) begin
                            bias_ready <= 1'b1;
                            state      <= BIAS_WAIT;
                        end else begin
                            error      <= 1'b1;
                            error_code <= ERROR_DIVIDE;
                            state      <= HALT;
                        end
                    end

                    // step 2, bias and preset
                    BIAS_WAIT:
                        if (timer != 7'd0) begin
                            timer <= timer - 7'd1;
                        end else if (force_band) begin
                            state <= FORCED;
                        end else if (trial) begin
                            // written band first, counted as in step 4
                            band        <= trial_band;
                            count_start <= 1'b1;
                            count_long  <= 1'b1;
                            state       <= MID_COUNT;
                        end else begin
                            band        <= SEARCH_BAND;
                            search_step <= 2'd0;
                            count_start <= 1'b1;
                            count_long  <= 1'b0;
                            state       <= SEARCH;
                        end

                    // step 3, three-step search at vcal_mid
                    SEARCH:
                        if (count_done) begin
                            count_start <= 1'b1;
                            case (search_step)
                                2'd0: begin
                                    band        <= keep ? 3'd6 : 3'd2;
                                    search_step <= 2'd1;
                                    count_long  <= 1'b0;
                                end
                                2'd1: begin
                                    band        <= keep ? band + 3'd1 : band - 3'd1;
                                    search_step <= 2'd2;
                                    count_long  <= 1'b1;
                                end
                                // band 7 has no b + 1 to count
                                default:
                                    if (keep && band == 3'd7) begin
                                        count_start <= 1'b0;
                                        pair_base   <= band;
                                        mid_low     <= count;
                                        mid_kept    <= count;
                                        state       <= END_SETUP;
                                    end else if (keep) begin
                                        pair_base      <= band;
                                        mid_low        <= count;
                                        work           <= {2'b00, count};
                                        neighbour_high <= 1'b1;
                                        band           <= band + 3'd1;
                                        state          <= PAIR_SETUP;
                                    end else begin
                                        pair_base      <= band - 3'd1;
                                        mid_high       <= count;
                                        work           <= {2'b00, count};
                                        high_valid     <= 1'b1;
                                        neighbour_high <= 1'b0;
                                        band           <= band - 3'd1;
                                        state          <= PAIR_SETUP;
                                    end
                            endcase
                        end

                    // step 4, the other of b and b + 1
                    PAIR_SETUP: begin
                        work  <= below ? 12'd0 : difference[11:0];
                        state <= NEIGHBOUR;
                    end

                    NEIGHBOUR:
                        if (count_done) begin
                            mid_low    <= pair_low;
                            mid_high   <= pair_high;
                            high_valid <= 1'b1;
                            band       <= low_nearer ? pair_base : pair_base + 3'd1;
                            mid_kept   <= low_nearer ? pair_low : pair_high;
                            state      <= END_SETUP;
                        end

                    // step 5, end of the window on the target's side
                    END_SETUP: begin
                        side_high <= below;
                        sel       <= below ? VCAL_HI : VCAL_LO;
                        timer     <= PRESET_WAIT_CYCLES - 7'd1;
                        state     <= END_SETTLE;
                    end

                    END_SETTLE:
                        if (timer != 7'd0) begin
                            timer <= timer - 7'd1;
                        end else begin
                            count_start <= 1'b1;
                            count_long  <= 1'b1;
                            state       <= END_COUNT;
                        end

                    END_COUNT:
                        if (count_done) begin
                            work  <= {2'b00, count};
                            state <= ACCEPT;
                        end

                    // A starting band that misses its window is dropped
                    // without an error, and the search runs from the
                    // preset at vcal_mid as after the bias wait.
                    ACCEPT:
                        if (accept) begin
                            state <= GAIN_SETUP;
                        end else if (trial) begin
                            trial <= 1'b0;
                            sel   <= VCAL_MID;
                            timer <= PRESET_WAIT_CYCLES - 7'd1;
                            state <= BIAS_WAIT;
                        end else if (retried) begin
                            error      <= 1'b1;
                            error_code <= ERROR_RETRY;
                            sel        <= VCAL_MID;
                            state      <= HALT;
                        end else if (at_edge) begin
                            error      <= 1'b1;
                            error_code <= ERROR_BANDS;
                            sel        <= VCAL_MID;
                            state      <= HALT;
                        end else begin
                            retried <= 1'b1;
                            band    <= neighbour;
                            if (neighbour_in_pair) begin
                                mid_kept <= neighbour_mid;
                                state    <= END_SETUP;
                            end else begin
                                sel   <= VCAL_MID;
                                timer <= PRESET_WAIT_CYCLES - 7'd1;
                                state <= MID_SETTLE;
                            end
                        end

                    // A neighbour outside b and b + 1 has no 128-cycle count
                    // at vcal_mid, so it is counted there first. This needs a
                    // count on or next to the target, where 32-cycle and
                    // 128-cycle counts can disagree.
                    MID_SETTLE:
                        if (timer != 7'd0) begin
                            timer <= timer - 7'd1;
                        end else begin
                            count_start <= 1'b1;
                            count_long  <= 1'b1;
                            state       <= MID_COUNT;
                        end

                    MID_COUNT:
                        if (count_done) begin
                            mid_kept <= count;
                            state    <= END_SETUP;
                        end

                    // step 6, code = round(G N / d) = floor((2 G N + d) / 2d)
                    // The preset heads back to vcal_mid during the division, so
                    // the loop starts near the lock point rather than at the
                    // end of the window.
                    GAIN_SETUP: begin
                        sel <= VCAL_MID;
                        if (margin == 10'd0) begin
                            error      <= 1'b1;
                            error_code <= ERROR_GAIN;
                            state      <= HALT;
                        end else begin
                            work        <= {4'd0, numerator[13:6]};
                            digits      <= numerator[5:0];
                            divisor     <= {margin, 1'b0};
                            divide_step <= 3'd0;
                            state       <= DIVIDE;
                        end
                    end

                    // Restoring division, one quotient bit a cycle. The first
                    // step only checks that the quotient stays below 64.
                    DIVIDE: begin
                        work        <= {below ? work[10:0] : difference[10:0], digits[5]};
                        digits      <= {digits[4:0], !below};
                        divide_step <= divide_step + 3'd1;
                        if (divide_step == 3'd0 && !below) begin
                            error      <= 1'b1;
                            error_code <= ERROR_GAIN;
                            state      <= HALT;
                        end else if (divide_step == 3'd6) begin
                            if ({digits[4:0], !below} == 6'd0) begin
                                error      <= 1'b1;
                                error_code <= ERROR_GAIN;
                                state      <= HALT;
                            end else begin
                                code  <= {digits[4:0], !below};
                                state <= APPLY;
                            end
                        end
                    end

                    FORCED: begin
                        band <= band_written;
                        code <= code_forced;
                        if (code_forced == 6'd0) begin
                            error      <= 1'b1;
                            error_code <= ERROR_GAIN;
                            state      <= HALT;
                        end else begin
                            state <= APPLY;
                        end
                    end

                    // step 6, loop released
                    APPLY: begin
                        p          <= p_hold;
                        s          <= s_hold;
                        preset     <= 1'b0;
                        pfd_en     <= 1'b1;
                        timer      <= 7'(CLEAN_CYCLES - 6'd1);
                        bad        <= 2'd0;
                        calibrated <= 1'b1;
                        state      <= TRACK;
                    end

                    // step 7, lock detector, timer counting clean cycles down
                    TRACK:
                        if (lockwin_sync[1]) begin
                            timer <= 7'(CLEAN_CYCLES - 6'd1);
                            if (lock && bad == 2'(BAD_CYCLES - 3'd1)) begin
                                lock      <= 1'b0;
                                lock_lost <= 1'b1;
                                bad       <= 2'd0;
                                if (auto_recalibrate) state <= RESTART;
                            end else if (lock) begin
                                bad <= bad + 2'd1;
                            end
                        end else begin
                            bad <= 2'd0;
                            if (timer == 7'd0) lock <= 1'b1;
                            else               timer <= timer - 7'd1;
                        end

                    default:
                        state <= HALT;
                endcase

                // a count with no divider clock
                if (count_timeout && counting) begin
                    error      <= 1'b1;
                    error_code <= ERROR_NO_DIVCLK;
                    sel        <= VCAL_MID;
                    state      <= HALT;
                end
            end
        end

    assign busy = state != HALT && state != TRACK;

endmodule
