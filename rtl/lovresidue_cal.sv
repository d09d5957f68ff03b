// ------------------------------------------------------------------
// lovresidue_cal.sv     statistics-based residue calibration
// ------------------------------------------------------------------

module lovresidue_cal #(
    parameter int          LATENCY           = 0,
    parameter int          WINDOW_LOG2       = 18,
    parameter int          GAIN_SHIFT        = 6,
    parameter int          CUBIC_SHIFT       = 2,
    parameter int          GEARS             = 6,
    parameter int          GAIN_GEARS        = 1,
    parameter int          FIRST_GEAR_LOG2   = 4,
    parameter int          LOCK_WINDOWS      = 3,
    parameter int          ACCEPT_LOG2       = 8,
    parameter int          LOCK_LOG2         = 5,
    parameter int          UNLOCK_LOG2       = 3,
    parameter logic [22:0] LFSR_SEED         = 23'h5B3C1D  // any value but zero
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  therm,
    input  logic [11:0] backend,
    input  logic        cal_freeze,
    input  logic        pn_force,
    input  logic        pn_level,
    input  logic [23:0] alpha1_init,
    output logic        pn,
    output logic [11:0] dout,
    output logic [23:0] alpha1,
    output logic [23:0] alpha3,
    output logic        locked
);

    // ------------------------------------------------------------------
    // reset
    // ------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       load;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // high through reset and one clock after its release
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) load <= 1'b1;
        else          load <= 1'b0;
    end

    // ------------------------------------------------------------------
    // PN sequence and alignment
    // ------------------------------------------------------------------

    logic        sequence_bit;
    logic [11:0] code_backend;
    logic [5:0]  code_therm;
    logic        code_p;
    logic        code_used;

    lovresidue_lfsr #(
        .SEED (LFSR_SEED)
    ) u_lfsr (
        .clk          (clk),
        .reset_n      (reset_n),
        .sequence_bit (sequence_bit)
    );

    lovresidue_align #(
        .LATENCY (LATENCY)
    ) u_align (
        .clk          (clk),
        .reset_n      (reset_n),
        .sequence_bit (sequence_bit),
        .pn_force     (pn_force),
        .pn_level     (pn_level),
        .therm        (therm),
        .backend      (backend),
        .pn           (pn),
        .code_backend (code_backend),
        .code_therm   (code_therm),
        .code_p       (code_p),
        .code_used    (code_used)
    );

    // ------------------------------------------------------------------
    // correction
    // ------------------------------------------------------------------

    logic signed [17:0] residue;
    logic               residue_p;
    logic        [2:0]  residue_segment;
    logic               residue_used;

    lovresidue_corrector u_corrector (
        .clk             (clk),
        .reset_n         (reset_n),
        .code_backend    (code_backend),
        .code_therm      (code_therm),
        .code_p          (code_p),
        .code_used       (code_used),
        .alpha1          ($signed(alpha1)),
        .alpha3          ($signed(alpha3)),
        .residue         (residue),
        .residue_p       (residue_p),
        .residue_segment (residue_segment),
        .residue_used    (residue_used),
        .dout            (dout)
    );

    // ------------------------------------------------------------------
    // estimation
    // ------------------------------------------------------------------

    lovresidue_estimator #(
        .WINDOW_LOG2       (WINDOW_LOG2),
        .GAIN_SHIFT        (GAIN_SHIFT),
        .CUBIC_SHIFT       (CUBIC_SHIFT),
        .GEARS             (GEARS),
        .GAIN_GEARS        (GAIN_GEARS),
        .FIRST_GEAR_LOG2   (FIRST_GEAR_LOG2),
        .LOCK_WINDOWS      (LOCK_WINDOWS),
        .ACCEPT_LOG2       (ACCEPT_LOG2),
        .LOCK_LOG2         (LOCK_LOG2),
        .UNLOCK_LOG2       (UNLOCK_LOG2)
    ) u_estimator (
        .clk             (clk),
        .reset_n         (reset_n),
        .load            (load),
        .residue         (residue),
        .residue_p       (residue_p),
        .residue_segment (residue_segment),
        .residue_used    (residue_used),
        .cal_freeze      (cal_freeze),
        .alpha1_init     (alpha1_init),
        .alpha1          (alpha1),
        .alpha3          (alpha3),
        .locked          (locked)
    );

endmodule
