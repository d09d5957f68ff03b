// ------------------------------------------------------------------
// bench_tb.sv     self-checking bench of the calibration logic
// ------------------------------------------------------------------

module bench_tb (
    input logic clk
);

    `include "logic_model.svh"

    // ------------------------------------------------------------------
    // known answers
    // ------------------------------------------------------------------

    localparam real IDEAL_ALPHA1 = 1.0 / (B1 * DAC_WEIGHT);
    localparam real IDEAL_ALPHA3 = -B3 * IDEAL_ALPHA1 / (B1 * B1 * B1);
    localparam real ALPHA_SCALE  = 4194304.0;

    localparam real ALPHA1_TOLERANCE = 0.003;
    localparam real ALPHA3_TOLERANCE = 0.2;
    localparam real SHORTFALL_LIMIT  = 1.0;
    localparam real SNDR_LIMIT       = 60.0;
    localparam real FORCED_LIMIT     = 55.0;
    localparam real CORRELATION_MIN  = 0.998;

    // ------------------------------------------------------------------
    // stimulus and run lengths
    // ------------------------------------------------------------------

    // -1 dBFS, 31129 cycles in 2^16 conversions (19.0 MHz at 40 MS/s)
    localparam int  RECORD    = 65536;
    localparam int  SINE_BIN  = 31129;
    localparam real AMPLITUDE = 0.8912509381337456;
    localparam real PHASE     = 0.3;
    localparam real TWO_PI    = 6.283185307179586;

    // other inputs: a 39.7 kHz sine, two tones at 17.1 and 19.0 MHz of
    // -7 dBFS each, and 64 tones of random phase over 0.6 to 19.5 MHz at
    // 0.25 rms (-12 dBFS), which repeat every record like the sine
    localparam int  LOW_BIN     = 65;
    localparam int  SECOND_BIN  = 28001;
    localparam real TONE_SIZE   = 0.4466835921509631;
    localparam int  NOISE_TONES = 64;
    localparam int  NOISE_LOW   = 1000;
    localparam int  NOISE_HIGH  = 31900;
    localparam real NOISE_RMS   = 0.25;

    localparam longint WINDOW        = 64'd1 << 18;
    localparam longint MID_WINDOW    = 3 * WINDOW / 8;
    localparam longint CONVERGENCE   = 64'd1 << 24;
    localparam longint DC_HOLD       = 64'd1 << 22;
    localparam longint RECOVERY      = 64'd1 << 21;
    localparam longint SILENT        = 64'd1 << 22;
    localparam longint FROZEN        = 64'd1 << 21;
    localparam longint FORCED        = 64'd1 << 20;
    localparam longint OVERRANGE     = 4096;
    localparam longint INPUT_RUN     = 64'd1 << 24;
    localparam longint LIMIT         = 64'd1 << 28;

    localparam int  RESET_CYCLES = 8;
    localparam int  SETTLE       = 64;
    localparam int  DRAIN        = 32;
    localparam int  RESUME       = 4096;
    localparam int  HISTORY      = 64;
    localparam int  AVERAGED     = 8;

    // ------------------------------------------------------------------
    // stage and logic, one lane per backend latency
    // ------------------------------------------------------------------

    localparam int LANES = 3;
    localparam int LATENCIES [LANES] = '{3, 0, 5};

    // clocks from the input that the bench sets to the output it gives,
    // beyond the backend's latency
    localparam int DOUT_LAG   = 7;
    localparam int ORACLE_LAG = 2;

    int          lane        = 0;
    logic        rst_n       = 1'b0;
    logic        cal_freeze  = 1'b0;
    logic        pn_force    = 1'b0;
    logic        pn_level    = 1'b0;
    logic [23:0] alpha1_init = '0;
    real         vin         = 0.0;

    logic        lane_pn     [LANES];
    logic [11:0] lane_oracle [LANES];
    logic [11:0] lane_dout   [LANES];
    logic [23:0] lane_alpha1 [LANES];
    logic [23:0] lane_alpha3 [LANES];
    logic        lane_locked [LANES];

    for (genvar i = 0; i < LANES; i++) begin : g_lane
        logic        lane_clk;
        logic [5:0]  therm;
        logic [11:0] backend;

        // A lane that is not selected gets no clock edge, so it costs no
        // simulation time.
        assign lane_clk = clk && lane == i;

        stage_model #(
            .LATENCY    (LATENCIES[i]),
            .THRESHOLD1 (THRESHOLD1), .THRESHOLD2 (THRESHOLD2), .THRESHOLD3 (THRESHOLD3),
            .THRESHOLD4 (THRESHOLD4), .THRESHOLD5 (THRESHOLD5), .THRESHOLD6 (THRESHOLD6),
            .DAC_WEIGHT (DAC_WEIGHT), .B0 (B0), .B1 (B1), .B2 (B2), .B3 (B3), .SIGMA (SIGMA)
        ) stage (
            .clk     (lane_clk),
            .vin     (vin),
            .pn      (lane_pn[i]),
            .therm   (therm),
            .backend (backend),
            .oracle  (lane_oracle[i])
        );

        lovresidue_cal #(.LATENCY (LATENCIES[i])) calibration (
            .clk         (lane_clk),
            .rst_n       (rst_n),
            .therm       (therm),
            .backend     (backend),
            .cal_freeze  (cal_freeze),
            .pn_force    (pn_force),
            .pn_level    (pn_level),
            .alpha1_init (alpha1_init),
            .pn          (lane_pn[i]),
            .dout        (lane_dout[i]),
            .alpha1      (lane_alpha1[i]),
            .alpha3      (lane_alpha3[i]),
            .locked      (lane_locked[i])
        );
    end

    logic               pn;
    logic signed [11:0] oracle;
    logic signed [11:0] dout;
    logic signed [23:0] alpha1;
    logic signed [23:0] alpha3;
    logic               locked;

    assign pn     = lane_pn[lane];
    assign oracle = lane_oracle[lane];
    assign dout   = lane_dout[lane];
    assign alpha1 = lane_alpha1[lane];
    assign alpha3 = lane_alpha3[lane];
    assign locked = lane_locked[lane];

    // ------------------------------------------------------------------
    // input source
    // ------------------------------------------------------------------

    typedef enum {LEVEL, SINE, TWO_TONES, NOISE_LIKE} source_t;

    real     sine_table   [RECORD];
    real     cosine_table [RECORD];
    real     noise_table  [RECORD];
    real     history      [HISTORY];
    longint  conversion = 0;
    source_t source     = LEVEL;
    int      signal_bin = SINE_BIN;
    real     amplitude  = AMPLITUDE;
    real     centre     = 0.0;
    real     level      = 0.0;

    initial begin
        longint unsigned state;
        real             power;
        for (int k = 0; k < RECORD; k++) begin
            sine_table[k]   = $sin(TWO_PI * real'(k) / real'(RECORD) + PHASE);
            cosine_table[k] = $cos(TWO_PI * real'(k) / real'(RECORD));
            noise_table[k]  = 0.0;
        end
        for (int k = 0; k < HISTORY; k++) history[k] = 0.0;

        // noise-like table, tones of random phase from a fixed seed
        state = 64'h2026_1220_0000_0002;
        power = 0.0;
        for (int tone = 0; tone < NOISE_TONES; tone++) begin
            int  bin;
            real phase;
            state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
            phase = TWO_PI * real'(state >> 11) / 9007199254740992.0;
            bin   = NOISE_LOW + tone * (NOISE_HIGH - NOISE_LOW) / NOISE_TONES;
            for (int k = 0; k < RECORD; k++)
                noise_table[k] += $cos(TWO_PI * real'((longint'(bin) * k) & (RECORD - 1)) / real'(RECORD) + phase);
        end
        for (int k = 0; k < RECORD; k++) power += noise_table[k] * noise_table[k];
        for (int k = 0; k < RECORD; k++) noise_table[k] *= NOISE_RMS / $sqrt(power / real'(RECORD));
    end

    // The stage samples vin on this edge, so the value set here belongs
    // to the next conversion.
    always @(posedge clk) begin
        real    x;
        longint next;
        next = conversion + 1;
        case (source)
            SINE:       x = centre + amplitude * sine_table[(longint'(signal_bin) * next) & (RECORD - 1)];
            TWO_TONES:  x = TONE_SIZE * (sine_table[(longint'(SINE_BIN) * next) & (RECORD - 1)]
                                         + sine_table[(longint'(SECOND_BIN) * next) & (RECORD - 1)]);
            NOISE_LIKE: x = noise_table[next & (RECORD - 1)];
            default:    x = level;
        endcase
        vin                                        <= x;
        history[(conversion + 1) & (HISTORY - 1)]   = x;
        conversion                                 <= conversion + 1;
        if (conversion >= LIMIT)
            $fatal(1, "FATAL: the run passed %0d conversions", LIMIT);
    end

    // ------------------------------------------------------------------
    // waiting
    // ------------------------------------------------------------------

    // Every sequence step happens on a falling edge, half a clock away
    // from the logic's and the monitors' rising edges.
    longint target = -1;
    event   arrived;

    always @(negedge clk)
        if (conversion == target) -> arrived;

    task automatic advance(input longint count);
        target = conversion + count;
        @(arrived);
    endtask

    // ------------------------------------------------------------------
    // monitors
    // ------------------------------------------------------------------

    // Each monitor samples the outputs on the rising edge, before that
    // edge updates them, and starts at the conversion in its from field.

    // coefficient hold
    bit                 hold_on       = 1'b0;
    longint             hold1_from    = 0;
    longint             hold3_from    = 0;
    logic signed [23:0] hold_alpha1   = '0;
    logic signed [23:0] hold_alpha3   = '0;
    longint             alpha1_worst  = 0;
    longint             alpha3_worst  = 0;

    // lock level
    bit                 lock_on       = 1'b0;
    longint             lock_from     = 0;
    logic               lock_level    = 1'b0;
    longint             lock_breaks   = 0;

    // forced PN
    bit                 pn_on         = 1'b0;
    longint             pn_from       = 0;
    logic               pn_expected   = 1'b0;
    longint             pn_tested     = 0;
    longint             pn_breaks     = 0;

    // held output code
    bit                 code_on       = 1'b0;
    longint             code_from     = 0;
    logic signed [11:0] code_expected = '0;
    longint             code_tested   = 0;
    longint             code_breaks   = 0;

    // output delay and overrange sign
    bit                 delay_on      = 1'b0;
    longint             delay_from    = 0;
    longint             delay         = -1;
    bit                 sign_on       = 1'b0;
    longint             sign_tested   = 0;
    longint             sign_breaks   = 0;

    // release from freeze
    bit                 move_on       = 1'b0;
    bit                 moved         = 1'b0;

    // fitted record of dout and of the oracle against the input
    bit                 fit_on        = 1'b0;
    longint             fit_count     = 0;
    real                fit_sums      [2][5];
    bit                 average_on    = 1'b0;
    longint             average_count = 0;
    real                alpha3_sum    = 0.0;

    // DFT record
    bit                 record_on     = 1'b0;
    longint             record_count  = 0;
    real                sum           = 0.0;
    real                sum_square    = 0.0;
    real                in_phase      = 0.0;
    real                quadrature    = 0.0;

    always @(posedge clk) begin
        // coefficient hold
        if (hold_on) begin
            if (conversion >= hold1_from && distance(alpha1, hold_alpha1) > alpha1_worst)
                alpha1_worst = distance(alpha1, hold_alpha1);
            if (conversion >= hold3_from && distance(alpha3, hold_alpha3) > alpha3_worst)
                alpha3_worst = distance(alpha3, hold_alpha3);
        end

        // lock level
        if (lock_on && conversion >= lock_from && locked !== lock_level)
            lock_breaks++;

        // forced PN
        if (pn_on && conversion >= pn_from) begin
            pn_tested++;
            if (pn !== pn_expected) pn_breaks++;
        end

        // held output code
        if (code_on && conversion >= code_from) begin
            code_tested++;
            if (dout !== code_expected) code_breaks++;
        end

        // output delay and overrange sign
        if (delay_on && delay < 0 && dout == -12'sd2048)
            delay = conversion - delay_from;

        if (sign_on && delay > 0 && delay < HISTORY) begin
            real x;
            x = history[(conversion - delay) & (HISTORY - 1)];
            if (x > 0.9 || x < -0.9) begin
                sign_tested++;
                if (x > 0.0 ? dout <= 0 : dout >= 0) sign_breaks++;
            end
        end

        // release from freeze
        if (move_on && alpha1 != $signed(alpha1_init))
            moved = 1'b1;

        // fitted record, each output against the input it came from
        if (fit_on) begin
            real output_code [2];
            int  lag         [2];
            output_code = '{real'(dout), real'(oracle)};
            lag         = '{LATENCIES[lane] + DOUT_LAG, LATENCIES[lane] + ORACLE_LAG};
            for (int stream = 0; stream < 2; stream++) begin
                real x;
                real y;
                x = history[(conversion - lag[stream]) & (HISTORY - 1)];
                y = output_code[stream];
                fit_sums[stream][0] += x;
                fit_sums[stream][1] += y;
                fit_sums[stream][2] += x * x;
                fit_sums[stream][3] += y * y;
                fit_sums[stream][4] += x * y;
            end
            fit_count++;
        end

        // alpha3 averaged over the last windows of a case
        if (average_on) begin
            alpha3_sum += alpha_value(alpha3);
            average_count++;
        end

        // DFT record
        if (record_on) begin
            real code;
            int  phase;
            code        = real'(dout);
            phase       = int'((longint'(SINE_BIN) * record_count) & (RECORD - 1));
            sum        += code;
            sum_square += code * code;
            in_phase   += code * cosine_table[phase];
            quadrature += code * cosine_table[(phase + 3 * RECORD / 4) & (RECORD - 1)];
            record_count++;
        end
    end

    // ------------------------------------------------------------------
    // helpers
    // ------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    function automatic longint distance(input logic signed [23:0] code, input logic signed [23:0] reference);
        longint difference;
        difference = longint'(code) - longint'(reference);
        return difference < 0 ? -difference : difference;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic logic [23:0] alpha_code(input real value);
        return 24'($rtoi(value * ALPHA_SCALE + (value >= 0.0 ? 0.5 : -0.5)));
    endfunction

    function automatic real alpha_value(input logic signed [23:0] code);
        return real'(code) / ALPHA_SCALE;
    endfunction

    task automatic check(input string name, input bit pass, input string detail);
        checks++;
        if (!pass) failures++;
        $display("CHECK %s %s %s", name, pass ? "PASS" : "FAIL", detail);
    endtask

    task automatic sine(input real size, input real offset);
        amplitude  = size;
        centre     = offset;
        signal_bin = SINE_BIN;
        source     = SINE;
    endtask

    task automatic hold_level(input real value);
        level  = value;
        source = LEVEL;
    endtask

    task automatic restart(input real alpha1_start, input bit freeze);
        alpha1_init = alpha_code(alpha1_start);
        cal_freeze  = freeze;
        pn_force    = 1'b0;
        rst_n       = 1'b0;
        advance(RESET_CYCLES);
        rst_n       = 1'b1;
    endtask

    task automatic watch_hold(input logic signed [23:0] reference1, input logic signed [23:0] reference3,
                              input longint delay1);
        hold_alpha1  = reference1;
        hold_alpha3  = reference3;
        hold1_from   = conversion + delay1;
        hold3_from   = conversion;
        alpha1_worst = 0;
        alpha3_worst = 0;
        hold_on      = 1'b1;
    endtask

    task automatic watch_lock(input logic expected);
        lock_level  = expected;
        lock_from   = conversion;
        lock_breaks = 0;
        lock_on     = 1'b1;
    endtask

    // SNDR and correlation with the sine from the bin's DFT and the power
    // less DC, over the next RECORD outputs
    task automatic record(output real sndr, output real correlation);
        real mean;
        real power;
        real signal;
        sum          = 0.0;
        sum_square   = 0.0;
        in_phase     = 0.0;
        quadrature   = 0.0;
        record_count = 0;
        record_on    = 1'b1;
        advance(RECORD);
        record_on    = 1'b0;
        mean   = sum / real'(RECORD);
        power  = sum_square / real'(RECORD) - mean * mean;
        signal = 2.0 * (in_phase * in_phase + quadrature * quadrature) / (real'(RECORD) * real'(RECORD));
        if (record_count != RECORD || power <= 0.0) begin
            sndr        = -999.0;
            correlation = 0.0;
        end else begin
            sndr        = signal < power ? 10.0 * $log10(signal / (power - signal)) : 999.0;
            correlation = $sqrt(signal / power);
        end
    endtask

    // ------------------------------------------------------------------
    // result checks
    // ------------------------------------------------------------------

    task automatic check_converged(input string name, input real sndr, input longint count);
        real a1;
        a1 = alpha_value(alpha1);
        check({name, ".locked"}, locked === 1'b1, $sformatf("locked=%b after %0d conversions", locked, count));
        check({name, ".alpha1"}, magnitude(a1 / IDEAL_ALPHA1 - 1.0) <= ALPHA1_TOLERANCE,
              $sformatf("alpha1=%.7f ideal=%.7f error=%.4f%% limit=%.1f%%", a1, IDEAL_ALPHA1,
                        100.0 * (a1 / IDEAL_ALPHA1 - 1.0), 100.0 * ALPHA1_TOLERANCE));
        check({name, ".sndr"}, sndr > SNDR_LIMIT,
              $sformatf("sndr=%.2f dB over the last %0d outputs limit=%.0f dB", sndr, RECORD, SNDR_LIMIT));
    endtask

    task automatic check_alpha3(input string name);
        real a3;
        real ratio;
        a3    = alpha_value(alpha3);
        ratio = a3 / IDEAL_ALPHA3;
        check({name, ".alpha3"}, ratio >= 0.5 && ratio <= 2.0,
              $sformatf("alpha3=%.7f ideal=%.7f ratio=%.3f", a3, IDEAL_ALPHA3, ratio));
    endtask

    task automatic check_hold(input string name, input longint tolerance1, input longint tolerance3);
        check({name, "_alpha1"}, alpha1_worst <= tolerance1,
              $sformatf("largest alpha1 change %0d LSB of 2^-22 limit=%0d", alpha1_worst, tolerance1));
        check({name, "_alpha3"}, alpha3_worst <= tolerance3,
              $sformatf("largest alpha3 change %0d LSB of 2^-22 limit=%0d", alpha3_worst, tolerance3));
    endtask

    // ------------------------------------------------------------------
    // case: convergence from a start error
    // ------------------------------------------------------------------

    task automatic convergence(input string name, input real start);
        real sndr;
        real correlation;
        sine(AMPLITUDE, 0.0);
        restart(start * IDEAL_ALPHA1, 1'b0);
        advance(CONVERGENCE - RESET_CYCLES - RECORD);
        record(sndr, correlation);
        check_converged(name, sndr, CONVERGENCE);
        check_alpha3(name);
    endtask

    // ------------------------------------------------------------------
    // case: long DC input after lock, then the sine again
    // ------------------------------------------------------------------

    // The DC starts part way into a window, so that one window holds sine
    // and DC together, and the PN force later starts part way into one too.
    // That window may commit, so the hold is measured from the first window
    // that holds DC alone.
    // At x = 0 and 2/7 every residue sits on a comparison level.
    task automatic dc_hold(input string name, input real value);
        real sndr;
        real correlation;
        advance(MID_WINDOW);
        check({name, ".locked_before"}, locked === 1'b1, $sformatf("locked=%b at the start of the DC input", locked));
        hold_level(value);
        watch_lock(1'b1);
        advance(WINDOW + SETTLE);
        watch_hold(alpha1, alpha3, 0);
        advance(DC_HOLD - WINDOW - SETTLE);
        hold_on = 1'b0;
        lock_on = 1'b0;
        check_hold({name, ".during"}, 0, 0);
        check({name, ".during_locked"}, lock_breaks == 0,
              $sformatf("locked low on %0d of %0d conversions at x = %.4f", lock_breaks, DC_HOLD, value));

        sine(AMPLITUDE, 0.0);
        advance(RECOVERY - RECORD);
        record(sndr, correlation);
        check({name, ".sndr"}, sndr > SNDR_LIMIT,
              $sformatf("sndr=%.2f dB after %0d conversions of sine limit=%.0f dB", sndr, RECOVERY, SNDR_LIMIT));
    endtask

    // ------------------------------------------------------------------
    // case: PN forced to each level after lock
    // ------------------------------------------------------------------

    // Conversions already in the pipeline when the force starts may still
    // close a window, so the coefficients are compared from DRAIN clocks on.
    task automatic forced_pn();
        real    sndr;
        real    correlation;
        longint held = DRAIN;
        for (int forced = 0; forced < 2; forced++) begin
            string name;
            name        = $sformatf("pn_force.level%0d", forced);
            pn_force    = 1'b1;
            pn_level    = forced[0];
            pn_expected = forced[0];
            pn_from     = conversion + 1;
            pn_tested   = 0;
            pn_breaks   = 0;
            pn_on       = 1'b1;
            if (forced == 0) begin
                advance(DRAIN);
                watch_hold(alpha1, alpha3, 0);
            end else begin
                held         = 0;
                alpha1_worst = 0;
                alpha3_worst = 0;
            end
            advance(FORCED - held - RECORD);
            record(sndr, correlation);
            pn_on = 1'b0;
            check({name, "_pn"}, pn_breaks == 0 && pn_tested > 0,
                  $sformatf("pn differed from pn_level=%0d on %0d of %0d clocks", forced, pn_breaks, pn_tested));
            check_hold(name, 0, 0);
            check({name, "_sndr"}, sndr > FORCED_LIMIT,
                  $sformatf("sndr=%.2f dB limit=%.0f dB", sndr, FORCED_LIMIT));
        end
        hold_on  = 1'b0;
        pn_force = 1'b0;
        pn_level = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // case: reset in mid-run
    // ------------------------------------------------------------------

    // alpha1 is loaded from alpha1_init on a clock edge, so it is compared
    // from the first edge in reset on. alpha3 and locked clear at once.
    task automatic mid_run_reset();
        real sndr;
        real correlation;
        advance(RESUME);
        check("reset.locked_before", locked === 1'b1, $sformatf("locked=%b before the reset", locked));
        alpha1_init = alpha_code(0.85 * IDEAL_ALPHA1);
        rst_n       = 1'b0;
        watch_hold($signed(alpha1_init), '0, 1);
        watch_lock(1'b0);
        advance(2 * RESET_CYCLES);
        check_hold("reset.low", 0, 0);
        check("reset.low_locked", lock_breaks == 0, $sformatf("locked high on %0d clocks in reset", lock_breaks));

        rst_n = 1'b1;
        watch_hold($signed(alpha1_init), '0, 0);
        watch_lock(1'b0);
        advance(2 * RESET_CYCLES);
        hold_on = 1'b0;
        lock_on = 1'b0;
        check_hold("reset.release", 0, 0);
        check("reset.release_locked", lock_breaks == 0,
              $sformatf("locked high on %0d of the first %0d clocks after release", lock_breaks, 2 * RESET_CYCLES));

        advance(CONVERGENCE - 2 * RESET_CYCLES - RECORD);
        record(sndr, correlation);
        check_converged("reset", sndr, CONVERGENCE);
        check_alpha3("reset");
    endtask

    // ------------------------------------------------------------------
    // case: inputs that must never read as lock
    // ------------------------------------------------------------------

    task automatic silent(input string name);
        restart(0.9 * IDEAL_ALPHA1, 1'b0);
        watch_hold($signed(alpha1_init), '0, 0);
        watch_lock(1'b0);
        advance(SILENT);
        hold_on = 1'b0;
        lock_on = 1'b0;
        check_hold({name, ".held"}, 0, 0);
        check({name, ".locked"}, lock_breaks == 0,
              $sformatf("locked high on %0d of %0d conversions", lock_breaks, SILENT));
    endtask

    // ------------------------------------------------------------------
    // case: overrange input
    // ------------------------------------------------------------------

    // The falling step from +1.05 to -1.05 gives the delay from a
    // conversion to its dout, which the sine's sign check then uses.
    task automatic overrange();
        hold_level(1.05);
        restart(IDEAL_ALPHA1, 1'b0);
        advance(SETTLE);
        code_expected = 12'sd2047;
        code_from     = conversion;
        code_tested   = 0;
        code_breaks   = 0;
        code_on       = 1'b1;
        advance(OVERRANGE);
        code_on = 1'b0;
        check("overrange.positive", code_breaks == 0 && code_tested == OVERRANGE,
              $sformatf("dout differed from 2047 on %0d of %0d conversions at x = +1.05", code_breaks, code_tested));

        hold_level(-1.05);
        delay      = -1;
        delay_from = conversion + 1;
        delay_on   = 1'b1;
        advance(SETTLE);
        delay_on      = 1'b0;
        code_expected = -12'sd2048;
        code_from     = conversion;
        code_tested   = 0;
        code_breaks   = 0;
        code_on       = 1'b1;
        advance(OVERRANGE);
        code_on = 1'b0;
        check("overrange.negative", code_breaks == 0 && code_tested == OVERRANGE,
              $sformatf("dout differed from -2048 on %0d of %0d conversions at x = -1.05", code_breaks, code_tested));
        check("overrange.delay", delay > 0 && delay < SETTLE,
              $sformatf("dout reached -2048 %0d clocks after the input stepped", delay));

        sine(1.1, 0.0);
        advance(SETTLE);
        sign_tested = 0;
        sign_breaks = 0;
        sign_on     = 1'b1;
        advance(RECORD);
        sign_on = 1'b0;
        check("overrange.sine_sign", sign_breaks == 0 && sign_tested > 0,
              $sformatf("dout zero or of opposite sign on %0d of %0d conversions with |x| > 0.9", sign_breaks, sign_tested));
    endtask

    // ------------------------------------------------------------------
    // case: cal_freeze from reset
    // ------------------------------------------------------------------

    task automatic frozen();
        real sndr;
        real correlation;
        sine(AMPLITUDE, 0.0);
        restart(1.15 * IDEAL_ALPHA1, 1'b1);
        watch_hold($signed(alpha1_init), '0, 0);
        advance(FROZEN - RECORD);
        record(sndr, correlation);
        hold_on = 1'b0;
        check_hold("freeze.held", 0, 0);
        check("freeze.correlation", correlation >= CORRELATION_MIN,
              $sformatf("correlation=%.5f sndr=%.2f dB limit=%.3f", correlation, sndr, CORRELATION_MIN));

        cal_freeze = 1'b0;
        moved      = 1'b0;
        move_on    = 1'b1;
        advance(2 * WINDOW);
        move_on = 1'b0;
        check("freeze.release", moved,
              $sformatf("alpha1=%.7f from %.7f within %0d conversions of release", alpha_value(alpha1),
                        alpha_value($signed(alpha1_init)), 2 * WINDOW));
    endtask

    // ------------------------------------------------------------------
    // case: an input that a receiver presents, from a +15% start
    // ------------------------------------------------------------------

    // SNDR of each output over the next RECORD conversions, from the fit
    // of the output to the input it came from, so it serves any input
    task automatic fitted_record(output real sndr, output real oracle_sndr);
        real result [2];
        for (int stream = 0; stream < 2; stream++)
            for (int k = 0; k < 5; k++) fit_sums[stream][k] = 0.0;
        fit_count = 0;
        fit_on    = 1'b1;
        advance(RECORD);
        fit_on = 1'b0;
        for (int stream = 0; stream < 2; stream++) begin
            real n;
            real input_variance;
            real output_variance;
            real covariance;
            n               = real'(fit_count);
            input_variance  = fit_sums[stream][2] / n - (fit_sums[stream][0] / n) ** 2;
            output_variance = fit_sums[stream][3] / n - (fit_sums[stream][1] / n) ** 2;
            covariance      = fit_sums[stream][4] / n - fit_sums[stream][0] * fit_sums[stream][1] / (n * n);
            if (fit_count != RECORD || input_variance <= 0.0 || output_variance <= 0.0)
                result[stream] = -999.0;
            else if (covariance * covariance >= input_variance * output_variance)
                result[stream] = 999.0;
            else
                result[stream] = 10.0 * $log10(covariance * covariance
                                               / (input_variance * output_variance - covariance * covariance));
        end
        sndr        = result[0];
        oracle_sndr = result[1];
    endtask

    // The input runs INPUT_RUN conversions from a +15% start. alpha3 is
    // averaged over its last AVERAGED windows and judged against the
    // oracle's only if the loop locked, because it moves only then; a
    // loop that never locked must have left it at zero.
    task automatic input_case(input string name);
        real sndr;
        real oracle_sndr;
        real a1;
        real a3;
        restart(1.15 * IDEAL_ALPHA1, 1'b0);
        advance(INPUT_RUN - RESET_CYCLES - AVERAGED * WINDOW);
        alpha3_sum    = 0.0;
        average_count = 0;
        average_on    = 1'b1;
        advance(AVERAGED * WINDOW - RECORD);
        fitted_record(sndr, oracle_sndr);
        average_on = 1'b0;
        a1 = alpha_value(alpha1);
        a3 = alpha3_sum / real'(average_count);
        check({name, ".shortfall"}, oracle_sndr - sndr <= SHORTFALL_LIMIT,
              $sformatf("sndr=%.2f dB oracle=%.2f dB shortfall=%.2f dB limit=%.1f dB locked=%b",
                        sndr, oracle_sndr, oracle_sndr - sndr, SHORTFALL_LIMIT, locked));
        check({name, ".alpha1"}, magnitude(a1 / IDEAL_ALPHA1 - 1.0) <= ALPHA1_TOLERANCE,
              $sformatf("alpha1=%.7f oracle=%.7f error=%.4f%% limit=%.1f%%", a1, IDEAL_ALPHA1,
                        100.0 * (a1 / IDEAL_ALPHA1 - 1.0), 100.0 * ALPHA1_TOLERANCE));
        if (locked === 1'b1)
            check({name, ".alpha3"}, magnitude(a3 / IDEAL_ALPHA3 - 1.0) <= ALPHA3_TOLERANCE,
                  $sformatf("alpha3 mean=%.7f over %0d windows oracle=%.7f ratio=%.3f", a3, AVERAGED,
                            IDEAL_ALPHA3, a3 / IDEAL_ALPHA3));
        else
            check({name, ".alpha3"}, alpha3 == '0,
                  $sformatf("never locked, alpha3=%.7f", alpha_value(alpha3)));
    endtask

    task automatic sine_case(input string name, input real size, input int bin);
        sine(size, 0.0);
        signal_bin = bin;
        input_case(name);
    endtask

    // ------------------------------------------------------------------
    // runs
    // ------------------------------------------------------------------

    initial begin
        string run;
        if (!$value$plusargs("run=%s", run))
            $fatal(1, "FATAL: +run=NAME is needed");
        @(negedge clk);

        case (run)
            "levels_high": begin
                sine_case("level_0p86", 0.86, SINE_BIN);
                sine_case("level_0p90", 0.90, SINE_BIN);
                sine_case("level_0p99", 0.99, SINE_BIN);
            end
            "levels_mid": begin
                sine_case("level_0p5731", 0.5731, SINE_BIN);
                sine_case("level_0p70", 0.70, SINE_BIN);
                sine_case("level_0p71", 0.71, SINE_BIN);
                sine_case("level_0p80", 0.80, SINE_BIN);
            end
            "levels_low": begin
                sine_case("level_0p10", 0.10, SINE_BIN);
                sine_case("level_0p20", 0.20, SINE_BIN);
                sine_case("level_0p2867", 0.2867, SINE_BIN);
                sine_case("level_0p30", 0.30, SINE_BIN);
                sine_case("level_0p50", 0.50, SINE_BIN);
            end
            "signals": begin
                sine_case("low_frequency", AMPLITUDE, LOW_BIN);
                source = TWO_TONES;
                input_case("two_tones");
                source = NOISE_LIKE;
                input_case("noise_like");
            end
            "tracking": begin
                convergence("convergence_up", 1.15);
                dc_hold("dc_hold", 0.12);
                dc_hold("dc_zero", 0.0);
                dc_hold("dc_level", 2.0 / 7.0);
                forced_pn();
                mid_run_reset();
            end
            "convergence_down":
                convergence("convergence_down", 0.85);
            "special": begin
                sine(0.03, 0.05);
                silent("small_input");
                hold_level(0.0);
                silent("idle_input");
                hold_level(0.12);
                silent("dc_start");
                overrange();
                frozen();
            end
            "latency_0": begin
                lane = 1;
                convergence("latency_0", 1.15);
            end
            "latency_5": begin
                lane = 2;
                convergence("latency_5", 1.15);
            end
            default:
                $fatal(1, "FATAL: there is no run %s", run);
        endcase

        $display("SUMMARY failures=%0d checks=%0d", failures, checks);
        $finish;
    end

endmodule
