// ------------------------------------------------------------------
// lovresidue_corrector.sv     corrected residue and output code
// ------------------------------------------------------------------

module lovresidue_corrector (
    input  logic               clk,
    input  logic               reset_n,
    input  logic        [11:0] code_backend,
    input  logic        [5:0]  code_therm,
    input  logic               code_p,
    input  logic               code_used,
    input  logic signed [23:0] alpha1,
    input  logic signed [23:0] alpha3,
    output logic signed [17:0] residue,
    output logic               residue_p,
    output logic        [2:0]  residue_segment,
    output logic               residue_used,
    output logic        [11:0] dout
);

    // ------------------------------------------------------------------
    // formats
    // ------------------------------------------------------------------

    // D_res = D_o (alpha1 + alpha3 D_o^2) is formed as
    // D_o / 2 + D_o (alpha1 - 1/2 + alpha3 D_o^2), with the bracket cut to
    // Q.15 and held within +/-1/4, so alpha1 may lie between 1/4 and 3/4.
    // The residue leaves at Q.15, a 2^-15 grain that moves no output code,
    // and three small multipliers replace four wide ones.
    localparam int COEFFICIENT_SHIFT = 7;     // Q2.22 to Q.15
    localparam int SQUARE_SHIFT      = 8;     // Q.18 to Q.10
    localparam int CUBIC_SHIFT       = 10;    // Q.25 to Q.15
    localparam int PRODUCT_SHIFT     = 11;    // Q.26 to Q.15
    localparam int OUTPUT_SHIFT      = 4;     // Q.15 to Q.11

    localparam logic signed [18:0] HALF        = 19'sd16384;   // 1/2 in Q.15
    localparam logic signed [18:0] BRACKET_MAX = 19'sd8191;    // 1/4 in Q.15
    localparam logic signed [18:0] BRACKET_MIN = -19'sd8192;
    localparam logic signed [13:0] CUBIC_MAX   = 14'sd8191;
    localparam logic signed [13:0] CUBIC_MIN   = -14'sd8192;
    localparam logic signed [15:0] SEVENTH     = 16'sd4681;    // 1/7 in Q.15

    localparam logic signed [13:0] DOUT_MAX = 14'sd2047;
    localparam logic signed [13:0] DOUT_MIN = -14'sd2048;

    // ------------------------------------------------------------------
    // coarse level
    // ------------------------------------------------------------------

    logic signed [4:0] level;
    logic        [2:0] segment;

    // s = sum(2 t_k - 1) + p, in -7..7, and the segment, the count of ones
    always_comb begin
        level   = -5'sd7 + (code_p ? 5'sd2 : 5'sd0);
        segment = '0;
        for (int k = 0; k < 6; k++) begin
            level   = level + (code_therm[k] ? 5'sd2 : 5'sd0);
            segment = segment + (code_therm[k] ? 3'd1 : 3'd0);
        end
    end

    // ------------------------------------------------------------------
    // pipe 1: square of the top ten bits
    // ------------------------------------------------------------------

    logic signed [9:0]  backend_top;
    logic        [18:0] square_full;
    logic signed [11:0] backend_1;
    logic        [10:0] square_1;
    logic signed [4:0]  level_1;
    logic        [2:0]  segment_1;
    logic               p_1;
    logic               used_1;

    assign backend_top = 10'($signed(code_backend) >>> 2);
    assign square_full = 19'(backend_top * backend_top);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            backend_1 <= '0;
            square_1  <= '0;
            level_1   <= '0;
            segment_1 <= '0;
            p_1       <= 1'b0;
            used_1    <= 1'b0;
        end else begin
            backend_1 <= $signed(code_backend);
            square_1  <= 11'(square_full >> SQUARE_SHIFT);
            level_1   <= level;
            segment_1 <= segment;
            p_1       <= code_p;
            used_1    <= code_used;
        end
    end

    // ------------------------------------------------------------------
    // pipe 2: bracket alpha1 - 1/2 + alpha3 D_o^2
    // ------------------------------------------------------------------

    logic signed [17:0] alpha1_short;
    logic signed [17:0] alpha3_short;
    logic signed [13:0] alpha3_held;
    logic signed [25:0] cubic_full;
    logic signed [18:0] bracket;
    logic signed [13:0] bracket_2;
    logic signed [11:0] backend_2;
    logic signed [4:0]  level_2;
    logic        [2:0]  segment_2;
    logic               p_2;
    logic               used_2;

    // coefficients rounded to Q.15
    assign alpha1_short = 18'((25'(alpha1) + 25'sd64) >>> COEFFICIENT_SHIFT);
    assign alpha3_short = 18'((25'(alpha3) + 25'sd64) >>> COEFFICIENT_SHIFT);
    assign alpha3_held  = alpha3_short > 18'(CUBIC_MAX) ? CUBIC_MAX :
                          alpha3_short < 18'(CUBIC_MIN) ? CUBIC_MIN : 14'(alpha3_short);

    assign cubic_full = alpha3_held * $signed({1'b0, square_1});
    assign bracket    = 19'(alpha1_short) - HALF + 19'(cubic_full >>> CUBIC_SHIFT);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bracket_2 <= '0;
            backend_2 <= '0;
            level_2   <= '0;
            segment_2 <= '0;
            p_2       <= 1'b0;
            used_2    <= 1'b0;
        end else begin
            bracket_2 <= bracket > BRACKET_MAX ? 14'(BRACKET_MAX) :
                         bracket < BRACKET_MIN ? 14'(BRACKET_MIN) : 14'(bracket);
            backend_2 <= backend_1;
            level_2   <= level_1;
            segment_2 <= segment_1;
            p_2       <= p_1;
            used_2    <= used_1;
        end
    end

    // ------------------------------------------------------------------
    // pipe 3: corrected residue
    // ------------------------------------------------------------------

    logic signed [25:0] product_full;
    logic signed [4:0]  level_3;

    assign product_full = bracket_2 * backend_2;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            residue         <= '0;
            level_3         <= '0;
            residue_p       <= 1'b0;
            residue_segment <= '0;
            residue_used    <= 1'b0;
        end else begin
            residue         <= (18'(backend_2) <<< 3) + 18'(product_full >>> PRODUCT_SHIFT);
            level_3         <= level_2;
            residue_p       <= p_2;
            residue_segment <= segment_2;
            residue_used    <= used_2;
        end
    end

    // ------------------------------------------------------------------
    // pipe 4: output code
    // ------------------------------------------------------------------

    logic signed [20:0] total;
    logic signed [13:0] rounded;

    assign total   = 21'(level_3 * SEVENTH) + 21'(residue) + 21'sd8;
    assign rounded = 14'(total >>> OUTPUT_SHIFT);

    // overrange saturates, never wraps
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)                dout <= '0;
        else if (rounded > DOUT_MAX) dout <= 12'h7FF;
        else if (rounded < DOUT_MIN) dout <= 12'h800;
        else                         dout <= 12'(rounded);
    end

endmodule
