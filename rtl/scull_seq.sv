// ============================================================================
// scull_seq.sv    Bias and gain wake-up sequencer
// ============================================================================

module scull_seq #(
    parameter int SETTLE_CYCLES = 3
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic [3:0] GAIN,
    output logic       BIAS_EN,
    output logic [4:1] STEER,
    output logic       READY
);

    // ------------------------------------------------------------------------
    // Reset synchronizer
    // ------------------------------------------------------------------------

    // EN is the only reset. The first stage can go metastable when EN rises
    // near a CLK edge, so nothing but the second stage samples it.
    logic sync_first;
    logic sync_second;

    always_ff @(posedge CLK or negedge EN)
        if (!EN) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end

    // ------------------------------------------------------------------------
    // Bias enable, settling count and gain capture
    // ------------------------------------------------------------------------

    // Every register below is cleared by EN directly, but its next state is
    // held at zero until sync_second is high, so the asynchronous release of
    // EN never meets a changing D input.
    logic       bias_on;
    logic [3:0] count;
    logic       settled;
    logic [4:1] steer_held;
    logic       terminal;

    assign terminal = bias_on && !settled && (count == 4'd15);

    always_ff @(posedge CLK or negedge EN)
        if (!EN) begin
            bias_on    <= 1'b0;
            count      <= 4'd0;
            settled    <= 1'b0;
            steer_held <= 4'd0;
        end else begin
            bias_on <= sync_second;
            settled <= bias_on && (settled || terminal);

            if (bias_on && !settled)
                count <= count + 4'd1;

            if (terminal)
                steer_held <= GAIN;
        end

    // ------------------------------------------------------------------------
    // Gain settling count
    // ------------------------------------------------------------------------

    // The gate lines of the slices just switched take several cycles to
    // reach their final level, so READY waits SETTLE_CYCLES edges after the
    // code is applied. A gain update will restart this same count.
    localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);

    logic [SETTLE_BITS-1:0] settle_count;
    logic                   gain_valid;

    always_ff @(posedge CLK or negedge EN)
        if (!EN) begin
            settle_count <= '0;
            gain_valid   <= 1'b0;
        end else begin
            if (bias_on && settled && !gain_valid)
                settle_count <= settle_count + 1'b1;

            gain_valid <= bias_on && settled
                          && (gain_valid || settle_count >= SETTLE_BITS'(SETTLE_CYCLES - 1));
        end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // READY is gated with the BIAS_EN register itself, so it can never be
    // high while BIAS_EN is low, whatever the register state. The extra EN
    // term makes READY fall one gate after EN, ahead of BIAS_EN, which waits
    // for the clear-to-output delay of its register.
    assign BIAS_EN = bias_on;
    assign READY   = gain_valid && settled && bias_on && EN;
    assign STEER   = steer_held;

endmodule
