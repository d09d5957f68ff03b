// ------------------------------------------------------------------
// calibration_tb.sv     stage model with the calibration logic
// ------------------------------------------------------------------

module calibration_tb #(
    parameter int LATENCY     = 3,
    parameter int RECORD_LOG2 = 16,
    parameter int SINE_BIN    = 31129
) (
    input logic clk
);

    `include "stage_params.svh"

    // SINE_BIN cycles in a record (31129 in 2^16 is 19.0 MHz at 40 MS/s),
    // -1 dBFS unless +amplitude is given
    localparam real DEFAULT_AMPLITUDE = 0.8912509381337456;
    localparam real PHASE             = 0.3;
    localparam int  RESET_CYCLES      = 8;

    // the optional ramp spans a little more than full scale, so both end codes fill
    localparam real RAMP_SPAN = 1.02;

    // ------------------------------------------------------------------
    // run settings
    // ------------------------------------------------------------------

    localparam longint RECORD = longint'(1) << RECORD_LOG2;

    longint      total;
    longint      checkpoint;
    int          freeze;
    int          start;
    int          ramp;
    real         amplitude;
    logic [23:0] alpha1_start;
    integer      blocks;
    integer      oracles;
    integer      trace;

    initial begin
        if (!$value$plusargs("conversions=%d", total) || !$value$plusargs("checkpoint=%d", checkpoint)
                || !$value$plusargs("alpha1_init=%d", start) || !$value$plusargs("freeze=%d", freeze))
            $fatal(1, "FATAL: +conversions, +checkpoint, +alpha1_init and +freeze are all needed");
        if (!$value$plusargs("ramp=%d", ramp))
            ramp = 0;
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = DEFAULT_AMPLITUDE;
        if (!(amplitude > 0.0 && amplitude <= 1.0))
            $fatal(1, "FATAL: +amplitude=%f is not within full scale", amplitude);
        alpha1_start = start[23:0];
        blocks  = $fopen("blocks.txt", "w");
        oracles = $fopen("oracle.txt", "w");
        trace   = $fopen("trace.txt", "w");
        if (blocks == 0 || oracles == 0 || trace == 0)
            $fatal(1, "FATAL: blocks.txt, oracle.txt or trace.txt cannot be opened");
    end

    // ------------------------------------------------------------------
    // input sine
    // ------------------------------------------------------------------

    longint conversion = 0;
    real    vin = 0.0;
    logic   rst_n = 1'b0;

    // With +ramp=1 the last record is a slow ramp in place of the sine.
    always @(posedge clk) begin
        longint next;
        longint phase_index;
        next = conversion + 1;
        phase_index = (longint'(SINE_BIN) * next) % (longint'(1) << RECORD_LOG2);
        if (ramp != 0 && next >= total - RECORD)
            vin <= RAMP_SPAN * (2.0 * real'(next - (total - RECORD)) / real'(RECORD) - 1.0);
        else
            vin <= amplitude * $sin(6.283185307179586 * real'(phase_index) / real'(longint'(1) << RECORD_LOG2) + PHASE);
        conversion <= next;
        rst_n      <= next >= RESET_CYCLES;
    end

    // ------------------------------------------------------------------
    // stage and logic
    // ------------------------------------------------------------------

    logic        pn;
    logic [5:0]  therm;
    logic [11:0] backend;
    logic [11:0] oracle;
    logic [11:0] dout;
    logic [23:0] alpha1;
    logic [23:0] alpha3;
    logic        locked;

    stage_model #(
        .LATENCY    (LATENCY),
        .THRESHOLD1 (THRESHOLD1), .THRESHOLD2 (THRESHOLD2), .THRESHOLD3 (THRESHOLD3),
        .THRESHOLD4 (THRESHOLD4), .THRESHOLD5 (THRESHOLD5), .THRESHOLD6 (THRESHOLD6),
        .DAC_WEIGHT (DAC_WEIGHT), .B0 (B0), .B1 (B1), .B2 (B2), .B3 (B3), .SIGMA (SIGMA)
    ) stage (
        .clk     (clk),
        .vin     (vin),
        .pn      (pn),
        .therm   (therm),
        .backend (backend),
        .oracle  (oracle)
    );

    lovresidue_cal #(.LATENCY (LATENCY)) calibration (
        .clk         (clk),
        .rst_n       (rst_n),
        .therm       (therm),
        .backend     (backend),
        .cal_freeze  (freeze != 0),
        .pn_force    (1'b0),
        .pn_level    (1'b0),
        .alpha1_init (alpha1_start),
        .pn          (pn),
        .dout        (dout),
        .alpha1      (alpha1),
        .alpha3      (alpha3),
        .locked      (locked)
    );

    // ------------------------------------------------------------------
    // records
    // ------------------------------------------------------------------

    // a block of one record at every checkpoint and at the end, and the
    // coefficients every 2^16 conversions

    // The oracle leaves the model a few clocks ahead of dout. A block of
    // exactly SINE_BIN cycles does not see the offset, because the input
    // repeats every record.
    always @(posedge clk) begin
        if (conversion >= checkpoint && conversion % checkpoint < RECORD
                && conversion - conversion % checkpoint + 2 * RECORD <= total
                || conversion >= total - RECORD && conversion < total) begin
            $fwrite(blocks, "%0d\n", $signed(dout));
            $fwrite(oracles, "%0d\n", $signed(oracle));
        end
        if (conversion % 65536 == 0)
            $fwrite(trace, "%0d %0d %0d %0d\n", conversion, $signed(alpha1), $signed(alpha3), locked);
        if (conversion + 1 >= total) begin
            $fclose(blocks);
            $fclose(oracles);
            $fclose(trace);
            $finish;
        end
    end

endmodule
