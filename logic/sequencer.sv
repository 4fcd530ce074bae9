// Start-up sequencer, band search and gain calibration

module sequencer #(
    parameter int BIAS_CYCLES   = 13,
    parameter int SETTLE_CYCLES = 4,
    parameter int SEARCH_CYCLES = 16,
    parameter int CHECK_CYCLES  = 32,
    parameter int CAL_CYCLES    = 64,
    // preset levels and the control window, in mV
    parameter int VLO_MV        = 280,
    parameter int VHI_MV        = 380,
    parameter int VC_MIN_MV     = 200,
    parameter int VC_MAX_MV     = 450,
    // Code-cycles of force_up that a wanted change of the 64-cycle count needs, times 16 over the
    // ring's change between vlo and vhi in 32 cycles: 16 (VHI_MV - VLO_MV) / (2 x 0.4 mV), 0.4 mV being
    // what one code puts on the filter in a cycle (0.16 uA for 4 ns on 1.6 pF). The trim is scaled from
    // the calibration code as if the pump were linear, and its current a code falls by 5 to 6 % from
    // code 24 to 76, so no lower code is used. Kicks stay in range 0. One cycle at code 127 moves vc by
    // only about 50 mV, so a kick runs for up to 8 cycles.
    parameter int CAL_SCALE_Q4  = 2000,
    parameter int CAL_CODE_MIN  = 24,
    parameter int CAL_CODE_MAX  = 127,
    // Loop gain Icp Kvco / (N C fref^2) of 0.19 a cycle, times 64 cycles and 256, as counted through
    // force_up. One code of force_up gives 0.85 of the detector's charge slope (model bench detector
    // runs, 0.847 to 0.855 over tt, ss and ff), so the count's target is 0.85 of 0.19.
    parameter int GAIN_Q8       = 2646,
    parameter int RESTARTS      = 2
) (
    input  logic               clock,
    input  logic               reset_n,

    input  logic               mode,
    input  logic               mode_write,
    input  logic               band_force,
    input  logic [3:0]         host_band,
    input  logic               trim_force,
    input  logic [6:0]         host_trim,
    input  logic               host_range,

    input  logic signed [11:0] edges,
    input  logic               lock,
    input  logic               timeout,
    input  logic               recover,

    output logic               bias_en,
    output logic               preset_en,
    output logic [1:0]         preset_sel,
    output logic [3:0]         band,
    output logic [6:0]         trim,
    output logic               trim_range,
    output logic               pd_en,
    output logic               inj_en,
    output logic               force_up,
    output logic               track,
    output logic [4:0]         ratio,

    output logic               bias_ok,
    output logic               band_done,
    output logic               cal_done,
    output logic               cal_fail
);

    localparam logic [1:0] VLO = 2'b00, VMID = 2'b01, VHI = 2'b10;
    localparam int         KICK_SHIFT_MAX = 3;

    typedef enum logic [3:0] {
        BIAS, SEARCH, CHECK_LOW, CHECK_HIGH, CHECK_DECIDE,
        CAL_START, CAL_LEAD, CAL_BEFORE, CAL_CODE, CAL_KICK, CAL_AFTER, CAL_TRIM, CLOSE, TRACK, FAIL
    } state_t;

    state_t state;

    logic [7:0]          cycle;
    logic signed [13:0]  count;
    logic signed [13:0]  count_next;
    logic [7:0]          window;
    logic                counting;
    logic                window_end;

    logic [1:0]          bit_index;
    logic [3:0]          work_band;
    logic [1:0]          direction;
    logic                have_prev;
    logic [3:0]          prev_band;
    logic signed [13:0]  prev_low, prev_high, prev_distance;
    logic signed [13:0]  count_low, count_high;
    logic [1:0]          start_sel;
    logic signed [13:0]  mid_count;
    logic [3:0]          mid_band;
    logic                mid_known;
    logic [6:0]          cal_code;
    logic [1:0]          kick_shift;
    logic                lead_given;
    logic signed [13:0]  start_count;
    logic signed [13:0]  count_before;
    logic signed [13:0]  count_end;
    logic [1:0]          close_sel;
    logic                close_preset;
    logic [6:0]          cal_trim;
    logic                cal_range;
    logic [1:0]          restarts;
    logic                divider_started;

    localparam logic [1:0] STILL = 2'd0, SLOWER = 2'd1, FASTER = 2'd2;

    // targets in edges for each window
    logic signed [13:0] target_search, target_check;
    assign ratio         = mode ? 5'd16 : 5'd12;
    assign target_search = 14'(SEARCH_CYCLES) * $signed({9'b0, ratio});
    assign target_check  = 14'(CHECK_CYCLES) * $signed({9'b0, ratio});

    // measurement window
    always_comb begin
        case (state)
            SEARCH:                window = 8'(SEARCH_CYCLES);
            CHECK_LOW, CHECK_HIGH: window = 8'(CHECK_CYCLES);
            default:               window = 8'(CAL_CYCLES);
        endcase
    end
    assign counting   = cycle >= 8'(SETTLE_CYCLES);
    assign window_end = cycle == 8'(SETTLE_CYCLES) + window - 8'd1;
    assign count_next = count + 14'(edges);

    // band check: bracket, distance, lock point inside the control window
    logic               too_fast, too_slow;
    logic signed [13:0] span, distance;
    logic signed [23:0] lock_scaled, window_min, window_max;
    logic               lock_inside;
    logic               step_slower, step_faster, take_prev;

    assign too_fast    = count_low > target_check;
    assign too_slow    = count_high < target_check;
    assign distance    = too_fast ? count_low - target_check : target_check - count_high;
    assign step_slower = too_fast && work_band != 4'd15 && direction != FASTER && !band_force;
    assign step_faster = too_slow && work_band != 4'd0 && direction != SLOWER && !band_force;
    assign take_prev   = (too_fast || too_slow) && have_prev && prev_distance < distance;

    logic signed [13:0] chosen_low, chosen_high;
    assign chosen_low  = take_prev ? prev_low : count_low;
    assign chosen_high = take_prev ? prev_high : count_high;
    assign span        = chosen_high - chosen_low;
    assign lock_scaled = 24'(target_check - chosen_low) * 24'(VHI_MV - VLO_MV);
    assign window_min  = 24'(span) * 24'(VC_MIN_MV - VLO_MV);
    assign window_max  = 24'(span) * 24'(VC_MAX_MV - VLO_MV);
    assign lock_inside = span > 0 && lock_scaled >= window_min && lock_scaled <= window_max;

    // Start the calibration step at the highest preset level at least 1.6 % below the target, taking
    // vmid's count from the band search where it has one, so that the step can straddle the lock point
    logic signed [13:0] mid_level, start_limit;
    logic [1:0]         start_level;
    assign mid_level   = mid_known && mid_band == (take_prev ? prev_band : work_band) ? mid_count
                       : (chosen_low + chosen_high) >>> 1;
    assign start_limit = target_check - (target_check >>> 6);
    always_comb begin
        if (chosen_high <= start_limit)    start_level = VHI;
        else if (mid_level <= start_limit) start_level = VMID;
        else                               start_level = VLO;
    end

    // count at the start level
    logic signed [13:0] start_level_count;
    always_comb begin
        case (start_level)
            VHI:     start_level_count = chosen_high;
            VMID:    start_level_count = mid_level;
            default: start_level_count = chosen_low;
        endcase
    end

    // Lead the released vc three eighths of the way to the target, as if each code-cycle gave 0.8 mV
    logic signed [13:0] target_cal, start_deficit, lead_wanted;
    assign target_cal    = 14'(CAL_CYCLES) * $signed({9'b0, ratio});
    assign start_deficit = target_cal - start_count;
    assign lead_wanted   = start_deficit > 0 ? (start_deficit >>> 2) + (start_deficit >>> 3) : '0;

    // Size the kick to end as far above the target as it starts below, and at least 3 % of it. The
    // first kick's own change of the count, where there was one, gives the codes that this needs.
    logic signed [13:0] deficit, wanted, lead_change;
    logic [9:0]         lead_charge;
    logic               measured;
    assign deficit     = target_cal - count_before;
    assign wanted      = (deficit <<< 1) > (target_cal >>> 5) ? deficit <<< 1 : target_cal >>> 5;
    assign lead_change = count_before - start_count;
    assign lead_charge = 10'(cal_code) << kick_shift;
    assign measured    = lead_given && lead_change > 0;

    // Close the loop from the level nearest above the target among the presets and the step's end,
    // because a fast ring pulls in without missing the reference
    logic signed [13:0] excess_low, excess_mid, excess_high, excess_end, best_excess;
    logic [1:0]         best_sel;
    logic               best_preset;
    assign excess_low  = count_low - target_check;
    assign excess_mid  = mid_level - target_check;
    assign excess_high = count_high - target_check;
    assign excess_end  = (count_end >>> 1) - target_check;

    function automatic logic nearer(input logic signed [13:0] excess, input logic signed [13:0] best);
        return (excess >= 0 && (best < 0 || excess < best)) || (excess < 0 && best < 0 && excess > best);
    endfunction

    always_comb begin
        best_sel    = VMID;
        best_preset = 1'b0;
        best_excess = excess_end;
        if (nearer(excess_high, best_excess)) begin
            best_sel = VHI;  best_preset = 1'b1; best_excess = excess_high;
        end
        if (nearer(excess_mid, best_excess)) begin
            best_sel = VMID; best_preset = 1'b1; best_excess = excess_mid;
        end
        if (nearer(excess_low, best_excess)) begin
            best_sel = VLO;  best_preset = 1'b1; best_excess = excess_low;
        end
    end

    // divider for the first kick, the kick and the trim
    logic               divider_start, divider_done, divider_overflow;
    logic [25:0]        dividend;
    logic [18:0]        divisor;
    logic [9:0]         quotient;
    logic signed [13:0] gain_count;

    assign gain_count = count_next - count_before;

    always_comb begin
        if (state == CAL_START) begin
            dividend = 26'(CAL_SCALE_Q4) * 26'(lead_wanted) + (26'(span) << 3);
            divisor  = 19'(span) << 4;
        end else if (state == CAL_CODE && measured) begin
            dividend = 26'(wanted) * 26'(lead_charge) + 26'(lead_change >>> 1);
            divisor  = 19'(lead_change);
        end else if (state == CAL_CODE) begin
            dividend = 26'(CAL_SCALE_Q4) * 26'(wanted) + (26'(span) << 3);
            divisor  = 19'(span) << 4;
        end else begin
            dividend = (26'(GAIN_Q8) * 26'(cal_code) * 26'(ratio) << kick_shift) + (26'(count_before) << 7);
            divisor  = 19'(count_before) << 8;
        end
    end

    divider #(.DIVIDEND_BITS(26), .DIVISOR_BITS(19), .QUOTIENT_BITS(10)) divide (
        .clock, .reset_n, .start(divider_start), .dividend, .divisor,
        .done(divider_done), .overflow(divider_overflow), .quotient
    );

    assign divider_start = (state == CAL_START || state == CAL_CODE || state == CAL_TRIM) && !divider_started;

    // Split a charge in code-cycles into the shortest kick of 2^shift cycles whose rounded code
    // stays at or under CAL_CODE_MAX
    logic [6:0] split_code;
    logic [1:0] split_shift;
    always_comb begin
        split_code  = 7'(CAL_CODE_MAX);
        split_shift = 2'(KICK_SHIFT_MAX);
        if (!divider_overflow) begin
            for (int shift = KICK_SHIFT_MAX; shift >= 0; shift--)
                if (quotient <= 10'(CAL_CODE_MAX << shift)) begin
                    split_code  = 7'((quotient + 10'((1 << shift) >> 1)) >> shift);
                    split_shift = 2'(shift);
                end
            if (quotient < 10'(CAL_CODE_MIN)) split_code = 7'(CAL_CODE_MIN);
        end
    end

    // a lead too short for the lowest code is left out
    logic kick_end, lead_due;
    assign kick_end = cycle == (8'd1 << kick_shift) - 8'd1;
    assign lead_due = divider_overflow || quotient >= 10'(CAL_CODE_MIN);

    logic calibrating, released;
    assign calibrating = state == CAL_LEAD || state == CAL_BEFORE || state == CAL_CODE || state == CAL_KICK
                      || state == CAL_AFTER || state == CAL_TRIM;
    assign released    = calibrating || state == TRACK || (state == CLOSE && !close_preset);

    // outputs to the analog blocks, registered
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            bias_en    <= 1'b0;
            preset_en  <= 1'b0;
            preset_sel <= VMID;
            band       <= '0;
            trim       <= '0;
            trim_range <= 1'b0;
            pd_en      <= 1'b0;
            inj_en     <= 1'b0;
            force_up   <= 1'b0;
            track      <= 1'b0;
        end else begin
            bias_en    <= 1'b1;
            preset_en  <= !released;
            case (state)
                CHECK_LOW:  preset_sel <= VLO;
                CHECK_HIGH: preset_sel <= VHI;
                CAL_START:  preset_sel <= start_sel;
                CLOSE:      preset_sel <= close_sel;
                default:    preset_sel <= VMID;
            endcase
            band       <= state == SEARCH ? work_band | (4'd1 << bit_index) : work_band;
            trim       <= calibrating ? cal_code
                        : trim_force ? host_trim : cal_trim;
            trim_range <= !calibrating && (trim_force ? host_range : cal_range);
            pd_en      <= state == TRACK;
            inj_en     <= state == TRACK;
            force_up   <= state == CAL_LEAD || state == CAL_KICK || (state == TRACK && recover);
            track      <= state == TRACK && !mode_write;
        end

    // sequence
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state           <= BIAS;
            cycle           <= '0;
            count           <= '0;
            bit_index       <= 2'd3;
            work_band       <= '0;
            direction       <= STILL;
            have_prev       <= 1'b0;
            prev_band       <= '0;
            prev_low        <= '0;
            prev_high       <= '0;
            prev_distance   <= '0;
            count_low       <= '0;
            count_high      <= '0;
            start_sel       <= VMID;
            mid_count       <= '0;
            mid_band        <= '0;
            mid_known       <= 1'b0;
            cal_code        <= 7'(CAL_CODE_MIN);
            kick_shift      <= '0;
            lead_given      <= 1'b0;
            start_count     <= '0;
            count_before    <= '0;
            count_end       <= '0;
            close_sel       <= VMID;
            close_preset    <= 1'b0;
            cal_trim        <= '0;
            cal_range       <= 1'b0;
            restarts        <= '0;
            divider_started <= 1'b0;
            bias_ok         <= 1'b0;
            band_done       <= 1'b0;
            cal_done        <= 1'b0;
            cal_fail        <= 1'b0;
        end else begin
            cycle <= cycle + 8'd1;
            if (counting) count <= count_next;

            // restart at the band search on a mode write, with the loop open
            if (mode_write && state != BIAS) begin
                state     <= SEARCH;
                cycle     <= '0;
                count     <= '0;
                bit_index <= 2'd3;
                work_band <= band_force ? host_band : 4'd0;
                mid_known <= 1'b0;
                direction <= STILL;
                have_prev <= 1'b0;
                restarts  <= '0;
                band_done <= 1'b0;
                cal_done  <= 1'b0;
                cal_fail  <= 1'b0;
                divider_started <= 1'b0;
            end else begin
                case (state)

                    // wait for the bias with vc preset to vmid
                    BIAS: if (cycle == 8'(BIAS_CYCLES - 1)) begin
                        bias_ok   <= 1'b1;
                        state     <= SEARCH;
                        cycle     <= '0;
                        count     <= '0;
                        bit_index <= 2'd3;
                        work_band <= band_force ? host_band : 4'd0;
                        mid_known <= 1'b0;
                    end

                    // keep each trial bit whose band is still faster than the target at vmid
                    SEARCH: if (band_force) begin
                        work_band <= host_band;
                        mid_known <= 1'b0;
                        state     <= CHECK_LOW;
                        cycle     <= '0;
                        count     <= '0;
                    end else if (window_end) begin
                        if (count_next > target_search) begin
                            work_band <= work_band | (4'd1 << bit_index);
                            mid_band  <= work_band | (4'd1 << bit_index);
                            mid_count <= count_next <<< 1;
                            mid_known <= 1'b1;
                        end
                        cycle <= '0;
                        count <= '0;
                        if (bit_index == 2'd0) state <= CHECK_LOW;
                        else                   bit_index <= bit_index - 2'd1;
                    end

                    // count at vlo and at vhi
                    CHECK_LOW: if (window_end) begin
                        count_low <= count_next;
                        state     <= CHECK_HIGH;
                        cycle     <= '0;
                        count     <= '0;
                    end
                    CHECK_HIGH: if (window_end) begin
                        count_high <= count_next;
                        state      <= CHECK_DECIDE;
                    end

                    // step one band, take the nearest band, or fail
                    CHECK_DECIDE: begin
                        cycle <= '0;
                        count <= '0;
                        if (step_slower || step_faster) begin
                            have_prev     <= 1'b1;
                            prev_band     <= work_band;
                            prev_low      <= count_low;
                            prev_high     <= count_high;
                            prev_distance <= distance;
                            direction     <= step_slower ? SLOWER : FASTER;
                            work_band     <= step_slower ? work_band + 4'd1 : work_band - 4'd1;
                            state         <= CHECK_LOW;
                        end else if (!lock_inside) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end else begin
                            if (take_prev) work_band <= prev_band;
                            count_low       <= chosen_low;
                            count_high      <= chosen_high;
                            start_sel       <= start_level;
                            start_count     <= start_level_count <<< 1;
                            divider_started <= 1'b0;
                            have_prev       <= 1'b0;
                            band_done       <= 1'b1;
                            state           <= CAL_START;
                        end
                    end

                    // preset vc to the start level and size the first kick, or close the loop there with a host trim
                    CAL_START: begin
                        divider_started <= 1'b1;
                        if (trim_force) begin
                            if (cycle == 8'd1) begin
                                state <= TRACK;
                                cycle <= '0;
                                count <= '0;
                            end
                        end else if (divider_done) begin
                            lead_given <= lead_due;
                            cal_code   <= split_code;
                            kick_shift <= split_shift;
                            if (lead_due) state <= CAL_LEAD;
                            else          state <= CAL_BEFORE;
                            cycle      <= '0;
                            count      <= '0;
                        end
                    end

                    // release the preset with the first kick
                    CAL_LEAD: if (kick_end) begin
                        state <= CAL_BEFORE;
                        cycle <= '0;
                        count <= '0;
                    end

                    // count with the preset released, then size the kick
                    CAL_BEFORE: if (window_end) begin
                        count_before    <= count_next;
                        divider_started <= 1'b0;
                        state           <= CAL_CODE;
                    end
                    CAL_CODE: begin
                        divider_started <= 1'b1;
                        if (divider_done) begin
                            cal_code   <= split_code;
                            kick_shift <= split_shift;
                            state      <= CAL_KICK;
                            cycle      <= '0;
                        end
                    end

                    // give the kick and count again
                    CAL_KICK: if (kick_end) begin
                        state <= CAL_AFTER;
                        cycle <= '0;
                        count <= '0;
                    end
                    CAL_AFTER: if (window_end) begin
                        count_before    <= gain_count;
                        count_end       <= count_next;
                        divider_started <= 1'b0;
                        if (gain_count <= 0 || gain_count >= 14'sd2048) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end else begin
                            state <= CAL_TRIM;
                        end
                    end

                    // set the trim from the counted change, rounded, halving it in range 1
                    CAL_TRIM: begin
                        divider_started <= 1'b1;
                        if (divider_done) begin
                            if (divider_overflow || quotient == 10'd0 || quotient > 10'(2 * CAL_CODE_MAX)) begin
                                cal_fail <= 1'b1;
                                state    <= FAIL;
                            end else begin
                                cal_range    <= quotient > 10'(CAL_CODE_MAX);
                                cal_trim     <= quotient > 10'(CAL_CODE_MAX) ? 7'((quotient + 10'd1) >> 1) : 7'(quotient);
                                cal_done     <= 1'b1;
                                close_sel    <= best_sel;
                                close_preset <= best_preset;
                                state        <= CLOSE;
                                cycle        <= '0;
                            end
                        end
                    end

                    // preset vc for the loop to start from, then release it as the loop closes
                    CLOSE: if (cycle == 8'd1) state <= TRACK;

                    // loop closed; restart at the band search when lock does not come
                    TRACK: begin
                        if (lock) restarts <= '0;
                        if (timeout) begin
                            if (restarts == 2'(RESTARTS)) begin
                                cal_fail <= 1'b1;
                                state    <= FAIL;
                            end else begin
                                restarts  <= restarts + 2'd1;
                                state     <= SEARCH;
                                cycle     <= '0;
                                count     <= '0;
                                bit_index <= 2'd3;
                                work_band <= band_force ? host_band : 4'd0;
                                mid_known <= 1'b0;
                                direction <= STILL;
                                have_prev <= 1'b0;
                                band_done <= 1'b0;
                                cal_done  <= 1'b0;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end

endmodule
