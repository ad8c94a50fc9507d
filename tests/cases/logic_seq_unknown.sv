// ============================================================================
// logic_seq_unknown.sv    Sequencer case with five unknown outputs after reset
// ============================================================================

// BIAS_EN is cleared by EN, STEER comes from a register with no reset, and
// READY floats, so the reset test must count 4 + 1 unknown bits.
module scull_seq (
    input  logic       CLK,
    input  logic       EN,
    input  logic [3:0] GAIN,
    output logic       BIAS_EN,
    output logic [4:1] STEER,
    output wire        READY
);

    logic [3:0] held;

    always_ff @(posedge CLK or negedge EN)
        if (!EN)
            BIAS_EN <= 1'b0;
        else
            BIAS_EN <= 1'b1;

    always_ff @(posedge CLK)
        if (EN)
            held <= GAIN;

    assign STEER = held;
    assign READY = 1'bz;

endmodule
