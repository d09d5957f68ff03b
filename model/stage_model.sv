// ------------------------------------------------------------------
// stage_model.sv     real-number model of the first stage
// ------------------------------------------------------------------
//
// x is the differential input over 0.5 V, so the input full scale and the
// backend range are both +/-1. Each conversion:
//
//   d_k = sgn(x - t_k)                          k = 1..6
//   D   = (d_1 + ... + d_6 + p) / 7
//   r   = x + n - g D                           n ~ N(0, sigma)
//   y   = b0 + b1 r + b2 r^2 + b3 r^3           clipped to +/-1
//   backend = round(2048 y)                     12 bits, saturated
//
// The oracle is the same conversion corrected with the coefficients that
// cancel the model's own gain and cubic, alpha1 = 1/(b1 g) and
// alpha3 = -b3 alpha1 / b1^3, held from the start:
//
//   oracle  = round(2048 (D + alpha1 D_o + alpha3 D_o^3))   D_o = backend / 2048

// ------------------------------------------------------------------
// sub-ADC
// ------------------------------------------------------------------

module stage_subadc #(
    parameter real THRESHOLD1 = -5.0 / 7,
    parameter real THRESHOLD2 = -3.0 / 7,
    parameter real THRESHOLD3 = -1.0 / 7,
    parameter real THRESHOLD4 =  1.0 / 7,
    parameter real THRESHOLD5 =  3.0 / 7,
    parameter real THRESHOLD6 =  5.0 / 7
) (
    input  real        x,
    output logic [5:0] therm
);

    always @* begin
        therm[0] = x > THRESHOLD1;
        therm[1] = x > THRESHOLD2;
        therm[2] = x > THRESHOLD3;
        therm[3] = x > THRESHOLD4;
        therm[4] = x > THRESHOLD5;
        therm[5] = x > THRESHOLD6;
    end

endmodule

// ------------------------------------------------------------------
// DAC, residue amplifier and backend
// ------------------------------------------------------------------

module stage_residue #(
    parameter real DAC_WEIGHT = 1.0,
    parameter real B0         = 0.0,
    parameter real B1         = 2.0,
    parameter real B2         = 0.0,
    parameter real B3         = 0.0
) (
    input  real         x,
    input  real         noise,
    input  logic [5:0]  therm,
    input  logic        pn,
    output real         residue,
    output real         y,
    output logic [11:0] code,
    output logic [11:0] oracle
);

    localparam real ALPHA1 = 1.0 / (B1 * DAC_WEIGHT);
    localparam real ALPHA3 = -B3 * ALPHA1 / (B1 * B1 * B1);

    real level;
    real amplified;
    real backend;

    // round half away from zero, then hold the top code
    function automatic logic [11:0] twelve_bits(input real scaled);
        if (scaled >= 2047.0)       return 12'sd2047;
        else if (scaled <= -2048.0) return -12'sd2048;
        else                        return 12'($rtoi(scaled + (scaled >= 0.0 ? 0.5 : -0.5)));
    endfunction

    always @* begin
        level = pn ? 1.0 : -1.0;
        for (int k = 0; k < 6; k++)
            level += therm[k] ? 1.0 : -1.0;
        level = level / 7.0;

        residue   = x + noise - DAC_WEIGHT * level;
        amplified = B0 + B1 * residue + B2 * residue ** 2 + B3 * residue ** 3;
        y         = amplified > 1.0 ? 1.0 : amplified < -1.0 ? -1.0 : amplified;
        code      = twelve_bits(2048.0 * y);

        // oracle correction of the backend code, saturated like dout
        backend = real'($signed(code)) / 2048.0;
        oracle  = twelve_bits(2048.0 * (level + ALPHA1 * backend + ALPHA3 * backend ** 3));
    end

endmodule

// ------------------------------------------------------------------
// seeded Gaussian noise
// ------------------------------------------------------------------

// xorshift64* uniform draws and the Box-Muller transform, so a seed gives
// the same sequence in every simulator
module stage_noise #(
    parameter real             SIGMA = 0.0,
    parameter longint unsigned SEED  = 64'h2026_1220_0000_0001
) (
    input  logic clk,
    output real  noise
);

    longint unsigned state;
    real             uniform [2];

    initial begin
        state = SEED;
        noise = 0.0;
    end

    always @(posedge clk) begin
        for (int draw = 0; draw < 2; draw++) begin
            state = state ^ (state >> 12);
            state = state ^ (state << 25);
            state = state ^ (state >> 27);
            uniform[draw] = (real'((state * 64'h2545_f491_4f6c_dd1d) >> 11) + 1.0) / 9007199254740993.0;
        end
        noise <= SIGMA * $sqrt(-2.0 * $ln(uniform[0])) * $cos(6.283185307179586 * uniform[1]);
    end

endmodule

// ------------------------------------------------------------------
// stage
// ------------------------------------------------------------------

// The stage takes pn at clk rise k for conversion k and puts that
// conversion's therm on its pins after rise k+1. The backend code follows
// its therm by LATENCY clocks.
module stage_model #(
    parameter int              LATENCY    = 0,
    parameter real             THRESHOLD1 = -5.0 / 7,
    parameter real             THRESHOLD2 = -3.0 / 7,
    parameter real             THRESHOLD3 = -1.0 / 7,
    parameter real             THRESHOLD4 =  1.0 / 7,
    parameter real             THRESHOLD5 =  3.0 / 7,
    parameter real             THRESHOLD6 =  5.0 / 7,
    parameter real             DAC_WEIGHT = 1.0,
    parameter real             B0         = 0.0,
    parameter real             B1         = 2.0,
    parameter real             B2         = 0.0,
    parameter real             B3         = 0.0,
    parameter real             SIGMA      = 0.0,
    parameter longint unsigned SEED       = 64'h2026_1220_0000_0001
) (
    input  logic        clk,
    input  real         vin,
    input  logic        pn,
    output logic [5:0]  therm,
    output logic [11:0] backend,
    output logic [11:0] oracle
);

    // conversion in phi2
    real        sampled;
    logic       pn_used;
    real        noise;
    logic [5:0] decided;
    real        residue;
    real        y;
    logic [11:0] code;
    logic [11:0] corrected;

    logic [11:0] pipeline        [LATENCY + 1];
    logic [11:0] oracle_pipeline [LATENCY + 1];

    initial begin
        sampled = 0.0;
        pn_used = 1'b0;
        therm   = 6'd0;
        for (int stage = 0; stage <= LATENCY; stage++) begin
            pipeline[stage]        = 12'd0;
            oracle_pipeline[stage] = 12'd0;
        end
    end

    stage_noise #(.SIGMA(SIGMA), .SEED(SEED)) noise_source (
        .clk   (clk),
        .noise (noise)
    );

    stage_subadc #(
        .THRESHOLD1 (THRESHOLD1), .THRESHOLD2 (THRESHOLD2), .THRESHOLD3 (THRESHOLD3),
        .THRESHOLD4 (THRESHOLD4), .THRESHOLD5 (THRESHOLD5), .THRESHOLD6 (THRESHOLD6)
    ) subadc (
        .x     (sampled),
        .therm (decided)
    );

    stage_residue #(
        .DAC_WEIGHT (DAC_WEIGHT), .B0 (B0), .B1 (B1), .B2 (B2), .B3 (B3)
    ) amplifier (
        .x       (sampled),
        .noise   (noise),
        .therm   (decided),
        .pn      (pn_used),
        .residue (residue),
        .y       (y),
        .code    (code),
        .oracle  (corrected)
    );

    // sample, then present the last conversion's bits
    always @(posedge clk) begin
        therm              <= decided;
        pipeline[0]        <= code;
        oracle_pipeline[0] <= corrected;
        for (int stage = 1; stage <= LATENCY; stage++) begin
            pipeline[stage]        <= pipeline[stage - 1];
            oracle_pipeline[stage] <= oracle_pipeline[stage - 1];
        end
        sampled <= vin;
        pn_used <= pn;
    end

    assign backend = pipeline[LATENCY];
    assign oracle  = oracle_pipeline[LATENCY];

endmodule
