// ------------------------------------------------------------------
// lovresidue_estimator.sv     gain and cubic error integrators
// ------------------------------------------------------------------

module lovresidue_estimator #(
    parameter int WINDOW_LOG2       = 18,
    parameter int GAIN_SHIFT        = 6,
    parameter int CUBIC_SHIFT       = 2,
    parameter int GEARS             = 6,
    parameter int GAIN_GEARS        = 1,
    parameter int FIRST_GEAR_LOG2   = 4,
    parameter int LOCK_WINDOWS      = 3,
    parameter int ACCEPT_LOG2       = 8,
    parameter int LOCK_LOG2         = 5,
    parameter int UNLOCK_LOG2       = 3
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               load,
    input  logic signed [17:0] residue,
    input  logic               residue_p,
    input  logic        [2:0]  residue_segment,
    input  logic               residue_used,
    input  logic               cal_freeze,
    input  logic        [23:0] alpha1_init,
    output logic signed [23:0] alpha1,
    output logic signed [23:0] alpha3,
    output logic               locked
);

    // ------------------------------------------------------------------
    // thresholds, Q.15, rounded
    // ------------------------------------------------------------------

    localparam logic signed [17:0] QUARTER         = 18'sd2341;   // Delta/4
    localparam logic signed [17:0] THREE_EIGHTHS   = 18'sd3511;   // 3 Delta/8
    localparam logic signed [17:0] HALF            = 18'sd4681;   // Delta/2
    localparam logic signed [17:0] HALF_LESS       = 18'sd4535;   // Delta/2 - Delta/64
    localparam logic signed [17:0] HALF_MORE       = 18'sd4827;   // Delta/2 + Delta/64
    localparam logic signed [17:0] FIVE_EIGHTHS    = 18'sd5851;   // 5 Delta/8
    localparam logic signed [17:0] THREE_QUARTER   = 18'sd7022;   // 3 Delta/4
    localparam logic signed [17:0] DELTA           = 18'sd9362;   // 2/7
    localparam logic signed [17:0] EDGE            = 18'sd936;    // W = Delta/10
    localparam logic signed [17:0] DELTA_LESS_EDGE = 18'sd8426;   // Delta - W

    // ------------------------------------------------------------------
    // widths and limits
    // ------------------------------------------------------------------

    localparam int FRACTION   = 22;
    localparam int SEGMENTS   = 7;
    localparam int SUM_W      = WINDOW_LOG2 + 2;
    localparam int COUNT_W    = WINDOW_LOG2 + 1;
    localparam int SHIFT_W    = $clog2(COUNT_W + 1);
    localparam int PROBE_W    = WINDOW_LOG2 - ACCEPT_LOG2 + 1;
    localparam int FLOOR_LOG2 = WINDOW_LOG2 - ACCEPT_LOG2;
    localparam int SCALED_W   = SUM_W + FRACTION - FLOOR_LOG2 + 1;
    localparam int STEP_W     = SUM_W + FRACTION + 2;
    localparam int SETTLED_W  = $clog2(LOCK_WINDOWS + 1);
    localparam int GEAR_W     = $clog2(GEARS + 1);
    localparam int LOCKED_W   = FIRST_GEAR_LOG2 + GEARS;

    localparam logic [19:0]          DITHER_SEED  = 20'hA5C3E;
    localparam logic [COUNT_W-1:0]   ACCEPT_COUNT = COUNT_W'(1) << (WINDOW_LOG2 - ACCEPT_LOG2);
    localparam logic [SUM_W-1:0]     DRIFT_FLOOR  = SUM_W'(1) << (WINDOW_LOG2 / 2 + 2);
    localparam logic [SETTLED_W-1:0] SETTLED_FULL = SETTLED_W'(LOCK_WINDOWS);
    localparam logic [GEAR_W-1:0]    GEAR_TOP     = GEAR_W'(GEARS);

    localparam logic signed [STEP_W-1:0] ALPHA_MAX = STEP_W'(8388607);
    localparam logic signed [STEP_W-1:0] ALPHA_MIN = STEP_W'(-8388608);

    function automatic logic signed [23:0] clamp(input logic signed [STEP_W-1:0] value);
        if (value > ALPHA_MAX)      return 24'(ALPHA_MAX);
        else if (value < ALPHA_MIN) return 24'(ALPHA_MIN);
        else                        return 24'(value);
    endfunction

    // exponent of the power of two at or above a count, at least that of
    // the acceptance count, so a window with few conversions near the
    // comparison levels never takes a step larger than a full one would
    function automatic logic [SHIFT_W-1:0] ceiling_log2(input logic [COUNT_W-1:0] value);
        logic [SHIFT_W-1:0] exponent;
        exponent = SHIFT_W'(FLOOR_LOG2);
        for (int k = COUNT_W - 1; k > FLOOR_LOG2; k--)
            if ((COUNT_W'(1) << k) >= value) exponent = SHIFT_W'(k);
        return exponent;
    endfunction

    // sum times 2^-(exponent + extra) in Q.22, rounded
    function automatic logic signed [STEP_W-1:0] normalized(input logic signed [SUM_W-1:0] sum,
                                                            input logic [SHIFT_W-1:0] exponent,
                                                            input logic [SHIFT_W-1:0] extra);
        logic signed [SCALED_W-1:0] scaled;
        logic signed [SCALED_W-1:0] half;
        logic signed [SCALED_W-1:0] rounded;
        logic        [SHIFT_W:0]    down;
        down    = {1'b0, exponent - SHIFT_W'(FLOOR_LOG2)} + {1'b0, extra};
        scaled  = SCALED_W'(sum) <<< (FRACTION - FLOOR_LOG2);
        half    = (SCALED_W'(1) <<< down) >>> 1;
        rounded = (scaled + half) >>> down;
        return STEP_W'(rounded);
    endfunction

    // ------------------------------------------------------------------
    // comparison dither
    // ------------------------------------------------------------------

    // The residue comes from a 12-bit backend code, so without dither each
    // comparison level sits between two fixed codes and the error signs
    // stay unchanged while alpha1 or alpha3 moves by up to a code. alpha3
    // then settled 8% low and alpha1 0.04% high. A dither uniform over two
    // codes (16 at Q.15), from its own LFSR x^20 + x^17 + 1 so it never
    // follows the PN bit, makes the mean sign a smooth function of both.
    logic        [19:0] dither_state;
    logic        [19:0] dither_next;
    logic signed [17:0] dither;
    logic signed [17:0] compared;

    // four LFSR steps a conversion, so each dither is four fresh bits
    always_comb begin
        dither_next = dither_state;
        for (int k = 0; k < 4; k++)
            dither_next = {dither_next[18:0], dither_next[19] ^ dither_next[16]};
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) dither_state <= DITHER_SEED;
        else          dither_state <= dither_next;
    end

    assign dither   = 18'($signed({1'b0, dither_state[3:0]})) - 18'sd8;
    assign compared = residue + dither;

    // ------------------------------------------------------------------
    // per-conversion errors and probes
    // ------------------------------------------------------------------

    logic signed [1:0] gain_error;
    logic signed [1:0] cubic_error;
    logic        [7:0] probe;
    logic              near;

    always_comb begin
        if (residue_p) begin
            gain_error  = (compared <= -HALF) ? 2'sd1 : 2'sd0;
            cubic_error = ((compared >= -EDGE) ? 2'sd1 : 2'sd0) - ((compared <= -DELTA_LESS_EDGE) ? 2'sd1 : 2'sd0);
        end else begin
            gain_error  = (compared <= HALF) ? -2'sd1 : 2'sd0;
            cubic_error = ((compared <= EDGE) ? 2'sd1 : 2'sd0) - ((compared >= DELTA_LESS_EDGE) ? 2'sd1 : 2'sd0);
        end

        // gain probes, a band on each side of the comparison level, so a
        // window whose residues sit at one point (DC, idle) is never taken
        probe[0] =  residue_p && residue > -THREE_QUARTER && residue < -FIVE_EIGHTHS;
        probe[1] =  residue_p && residue > -THREE_EIGHTHS && residue < -QUARTER;
        probe[2] = !residue_p && residue > QUARTER && residue < THREE_EIGHTHS;
        probe[3] = !residue_p && residue > FIVE_EIGHTHS && residue < THREE_QUARTER;

        // density at the comparison levels, within Delta/64 of them
        near = residue_p ? compared > -HALF_MORE && compared < -HALF_LESS
                         : compared > HALF_LESS && compared < HALF_MORE;

        // cubic probes, the four windows of width W
        probe[4] =  residue_p && residue >= -DELTA && residue <= -DELTA_LESS_EDGE;
        probe[5] = !residue_p && residue >= 18'sd0 && residue <= EDGE;
        probe[6] =  residue_p && residue >= -EDGE && residue <= 18'sd0;
        probe[7] = !residue_p && residue >= DELTA_LESS_EDGE && residue <= DELTA;
    end

    logic signed [1:0] gain_error_q;
    logic signed [1:0] cubic_error_q;
    logic        [7:0] probe_q;
    logic              near_q;
    logic        [2:0] segment_q;
    logic              used_q;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gain_error_q  <= '0;
            cubic_error_q <= '0;
            probe_q       <= '0;
            near_q        <= 1'b0;
            segment_q     <= '0;
            used_q        <= 1'b0;
        end else begin
            gain_error_q  <= residue_used ? gain_error : 2'sd0;
            cubic_error_q <= residue_used ? cubic_error : 2'sd0;
            probe_q       <= residue_used ? probe : 8'd0;
            near_q        <= residue_used && near;
            segment_q     <= residue_segment;
            used_q        <= residue_used;
        end
    end

    // ------------------------------------------------------------------
    // window sums
    // ------------------------------------------------------------------

    logic        [WINDOW_LOG2-1:0] count;
    logic                          window_end;
    logic signed [SUM_W-1:0]       gain_sum;
    logic        [COUNT_W-1:0]     gain_count;
    logic        [PROBE_W-1:0]     probe_count   [4];
    logic        [3:0]             probe_full;
    logic signed [SUM_W-1:0]       cubic_sum     [SEGMENTS];
    logic        [COUNT_W-1:0]     cubic_count   [SEGMENTS];
    logic        [PROBE_W-1:0]     segment_count [SEGMENTS];
    logic        [SEGMENTS-1:0]    segment_seen;
    logic                          in_cubic_probe;

    assign in_cubic_probe = |probe_q[7:4];

    // On the clock that commits a window the sums restart from the
    // conversion arriving then, so no conversion is lost between windows.
    // Each cubic sum and count belongs to the segment (sub-ADC code) of
    // its conversion.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count      <= '0;
            window_end <= 1'b0;
            gain_sum   <= '0;
            gain_count <= '0;
            for (int i = 0; i < 4; i++) probe_count[i] <= '0;
            for (int s = 0; s < SEGMENTS; s++) begin
                cubic_sum[s]     <= '0;
                cubic_count[s]   <= '0;
                segment_count[s] <= '0;
            end
        end else begin
            if (used_q) count <= count + 1'b1;
            window_end <= used_q && (&count);

            if (window_end) begin
                gain_sum   <= SUM_W'(gain_error_q);
                gain_count <= COUNT_W'(near_q);
                for (int i = 0; i < 4; i++) probe_count[i] <= PROBE_W'(probe_q[i]);
                for (int s = 0; s < SEGMENTS; s++) begin
                    cubic_sum[s]     <= segment_q == 3'(s) ? SUM_W'(cubic_error_q) : '0;
                    cubic_count[s]   <= COUNT_W'(segment_q == 3'(s) && in_cubic_probe);
                    segment_count[s] <= PROBE_W'(segment_q == 3'(s) && used_q);
                end
            end else begin
                gain_sum   <= gain_sum + SUM_W'(gain_error_q);
                gain_count <= gain_count + COUNT_W'(near_q);
                for (int i = 0; i < 4; i++)
                    if (probe_q[i] && !probe_full[i]) probe_count[i] <= probe_count[i] + 1'b1;
                for (int s = 0; s < SEGMENTS; s++) begin
                    if (segment_q == 3'(s)) begin
                        cubic_sum[s]   <= cubic_sum[s] + SUM_W'(cubic_error_q);
                        cubic_count[s] <= cubic_count[s] + COUNT_W'(in_cubic_probe);
                        if (used_q && !segment_seen[s]) segment_count[s] <= segment_count[s] + 1'b1;
                    end
                end
            end
        end
    end

    // a probe or segment count stops once it reaches the acceptance count
    for (genvar i = 0; i < 4; i++) begin : g_probe_full
        assign probe_full[i] = probe_count[i][PROBE_W-1];
    end

    for (genvar s = 0; s < SEGMENTS; s++) begin : g_segment_seen
        assign segment_seen[s] = segment_count[s][PROBE_W-1];
    end

    // ------------------------------------------------------------------
    // counted segments
    // ------------------------------------------------------------------

    // A segment's cubic pair counts only when the codes on both sides of
    // it occurred in the window, so the input crossed the whole segment
    // and both ends of its residue range filled for the cubic's reason
    // alone. The two outer segments have no code beyond them and never
    // count.
    logic        [SEGMENTS-1:0] counted;
    logic signed [SUM_W-1:0]    cubic_total;
    logic        [COUNT_W-1:0]  cubic_probes;

    always_comb begin
        counted      = '0;
        cubic_total  = '0;
        cubic_probes = '0;
        for (int s = 1; s < SEGMENTS - 1; s++) begin
            counted[s] = segment_seen[s - 1] && segment_seen[s + 1];
            if (counted[s]) begin
                cubic_total  = cubic_total + cubic_sum[s];
                cubic_probes = cubic_probes + cubic_count[s];
            end
        end
    end

    // ------------------------------------------------------------------
    // window decision
    // ------------------------------------------------------------------

    logic                 gain_accepted;
    logic                 pair_counted;
    logic                 accepted;
    logic [SHIFT_W-1:0]   gain_exponent;
    logic [SHIFT_W-1:0]   cubic_exponent;
    logic [SUM_W-1:0]     gain_magnitude;
    logic [COUNT_W-1:0]   gain_scale;
    logic                 settled;
    logic                 drifted;
    logic [SETTLED_W-1:0] settled_count;
    logic [SETTLED_W-1:0] settled_next;
    logic [GEAR_W-1:0]    gear;
    logic [GEAR_W-1:0]    gain_gear;
    logic [LOCKED_W-1:0]  locked_windows;
    logic                 gain_commit;
    logic                 commit;

    // The gain probes alone let alpha1 move, so a start far below the gain,
    // whose residues never reach the cubic windows, still converges. Lock
    // and alpha3 also need a counted segment whose windows hold the
    // acceptance count, so an input that never crosses a whole segment,
    // or sits on a DAC level, can neither lock nor move alpha3.
    assign gain_accepted = &probe_full;
    assign pair_counted  = cubic_probes >= ACCEPT_COUNT;
    assign accepted      = gain_accepted && pair_counted;

    // The summed gain signs grow with the residue density at the
    // comparison levels, so they are scaled by the count that the window
    // itself saw within Delta/64 of them, and the lock limits with them.
    // The summed cubic signs are scaled by the count in the counted
    // segments' cubic windows. Either way the loop gain per window stays
    // between 1/8 and 1/2 for any input.
    assign gain_exponent  = ceiling_log2(gain_count);
    assign cubic_exponent = ceiling_log2(cubic_probes);
    assign gain_scale     = COUNT_W'(1) << gain_exponent;
    assign gain_magnitude = gain_sum < 0 ? -gain_sum : gain_sum;
    assign settled        = (SUM_W + 1)'(gain_magnitude) < (SUM_W + 1)'(gain_scale >> LOCK_LOG2);
    assign drifted        = (SUM_W + 1)'(gain_magnitude) >= (SUM_W + 1)'(gain_scale >> UNLOCK_LOG2)
                         && gain_magnitude >= DRIFT_FLOOR;

    // lock needs consecutive settled windows
    assign settled_next = !settled                        ? '0 :
                          settled_count == SETTLED_FULL   ? settled_count :
                                                            settled_count + 1'b1;

    // With cal_freeze high a finished window is dropped whole, so alpha1,
    // alpha3, the lock count and locked all hold until it is released.
    assign gain_commit = window_end && gain_accepted && !cal_freeze;
    assign commit      = window_end && accepted && !cal_freeze;

    // ------------------------------------------------------------------
    // coefficient steps
    // ------------------------------------------------------------------

    logic signed [STEP_W-1:0] gain_step;
    logic signed [STEP_W-1:0] cubic_step;
    logic        [SHIFT_W-1:0] gain_extra;
    logic        [SHIFT_W-1:0] cubic_extra;

    // Once locked the alpha1 step shifts a further power of two down. Each
    // doubling of the accepted windows since lock, from 2^FIRST_GEAR_LOG2
    // on, then takes both steps one more power of two down (alpha1 by at
    // most GAIN_GEARS), so the loops converge fast and then average the
    // sign noise over ever more windows, as a running mean would. The
    // alpha1 step is subtracted, because alpha1 must fall when the gain
    // error is positive.
    assign gain_gear   = gear > GEAR_W'(GAIN_GEARS) ? GEAR_W'(GAIN_GEARS) : gear;
    assign gain_extra  = SHIFT_W'(GAIN_SHIFT) + (locked ? SHIFT_W'(gain_gear) + SHIFT_W'(1) : '0);
    assign cubic_extra = SHIFT_W'(CUBIC_SHIFT) + SHIFT_W'(gear);
    assign gain_step   = normalized(gain_sum, gain_exponent, gain_extra);
    assign cubic_step  = normalized(cubic_total, cubic_exponent, cubic_extra);

    // ------------------------------------------------------------------
    // integrators
    // ------------------------------------------------------------------

    // alpha1 takes alpha1_init on every clock while load is high, a
    // synchronous load because a flop cannot take a pin as its reset value.
    always_ff @(posedge clk) begin
        if (load)             alpha1 <= alpha1_init;
        else if (gain_commit) alpha1 <= clamp(STEP_W'(alpha1) - gain_step);
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            alpha3         <= '0;
            settled_count  <= '0;
            locked         <= 1'b0;
            gear           <= '0;
            locked_windows <= '0;
        end else begin
            if (commit) begin
                if (locked) begin
                    alpha3 <= clamp(STEP_W'(alpha3) + cubic_step);
                    if (gear != GEAR_TOP) begin
                        locked_windows <= locked_windows + 1'b1;
                        if (locked_windows == (LOCKED_W'(1) << (LOCKED_W'(FIRST_GEAR_LOG2) + LOCKED_W'(gear))) - 1'b1)
                            gear <= gear + 1'b1;
                    end
                end
                settled_count <= settled_next;
                if (!drifted && settled_next == SETTLED_FULL) locked <= 1'b1;
            end
            if (gain_commit && drifted) begin
                settled_count  <= '0;
                locked         <= 1'b0;
                gear           <= '0;
                locked_windows <= '0;
            end
        end
    end

endmodule
