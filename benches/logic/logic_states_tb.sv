// ============================================================================
// logic_states_tb.sv    Sequencer recovery from every register state
// ============================================================================

`timescale 1ns/1ps

module logic_states_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam realtime PERIOD        = 31.25;
    localparam int      READY_EDGE    = `READY_EDGE;
    localparam int      LEGAL_EDGE    = READY_EDGE + 1;
    localparam int      WATCH_EDGES   = 4;
    localparam int      STATES        = 32768;
    localparam int      LAST_EDGE     = 950000;
    localparam int      SEED          = 1607;

    // The model plays no part in these checks, so the sequencer runs alone.
    `include "sequencer_checks.svh"

    always #(PERIOD / 2) CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    always @(negedge EN) begin
        #0.01;
        check({BIAS_EN, STEER, READY} === 6'd0, "an output is still high after EN fell");
    end

    // ------------------------------------------------------------------------
    // Random register states
    // ------------------------------------------------------------------------

    int seed = SEED;
    int unbiased_ready_states = 0;
    int unbiased_valid_states = 0;
    int order [STATES];

    // every register state once, in a seeded random order
    function automatic void shuffle;
        int swap;
        int other;
        for (int index = 0; index < STATES; index++)
            order[index] = index;
        for (int index = STATES - 1; index > 0; index--) begin
            other = {$random(seed)} % (index + 1);
            swap         = order[index];
            order[index] = order[other];
            order[other] = swap;
        end
    endfunction

    // A state is legal from LEGAL_EDGE on if the sequencer counts with every
    // slice dumped, or holds READY with a steady STEER that is the deposited
    // code or a latched GAIN.
    task automatic deposit(input logic [14:0] state);
        logic [3:0]  deposited;
        logic [3:0]  ready_steer;
        bit          ready_seen;
        bit          legal;

        @(negedge CLK);
        GAIN      = $random(seed);
        deposited = state[11:8];
        if (state[7] && !state[6])
            unbiased_ready_states++;
        if (state[14] && state[7] && !state[6])
            unbiased_valid_states++;

        dut.sync_first   = state[0];
        dut.sync_second  = state[1];
        dut.count        = state[5:2];
        dut.bias_on      = state[6];
        dut.settled      = state[7];
        dut.steer_held   = deposited;
        dut.settle_count = state[13:12];
        dut.gain_valid   = state[14];

        ready_seen = 1'b0;
        for (int edge_count = 1; edge_count <= LEGAL_EDGE + WATCH_EDGES; edge_count++) begin
            @(negedge CLK);
            if (edge_count >= LEGAL_EDGE) begin
                if (READY === 1'b1 && !ready_seen) begin
                    ready_seen  = 1'b1;
                    ready_steer = STEER;
                end
                legal = BIAS_EN === 1'b1 && (READY === 1'b0 ? STEER === 4'd0
                        : (STEER === ready_steer && (STEER === deposited || STEER === GAIN)));
                check(legal, $sformatf("state %h: BIAS_EN %b READY %b STEER %0d %0d cycles on",
                                       state, BIAS_EN, READY, STEER, edge_count));
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        repeat (2) @(posedge CLK);
        @(negedge CLK);
        EN = 1'b1;
        repeat (LEGAL_EDGE) @(posedge CLK);

        shuffle();
        for (int index = 0; index < STATES; index++)
            deposit(order[index]);
        check(unbiased_ready_states == STATES / 4 && unbiased_valid_states == STATES / 8,
              "the states did not cover the register space");
        $display("register states: %0d, with the count settled and the bias off: %0d, with the gain valid too: %0d",
                 STATES, unbiased_ready_states, unbiased_valid_states);

        // one reset cycle, then a plain wake-up
        @(negedge CLK);
        EN = 1'b0;
        @(negedge CLK);
        GAIN = 4'd6;
        EN   = 1'b1;
        begin
            int edge_count;
            edge_count = 0;
            while (READY !== 1'b1 && edge_count < LEGAL_EDGE + WATCH_EDGES) begin
                @(posedge CLK);
                #1;
                edge_count++;
            end
            check(edge_count == READY_EDGE && READY === 1'b1 && BIAS_EN === 1'b1 && STEER === 4'd6,
                  $sformatf("wake-up after the register states: READY %b after %0d cycles, STEER %0d",
                            READY, edge_count, STEER));
        end

        finish_bench();
    end

endmodule
