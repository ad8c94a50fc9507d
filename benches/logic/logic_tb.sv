// ============================================================================
// logic_tb.sv    Self-checking sequencer bench around the model
// ============================================================================

`timescale 1ns/1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam realtime PERIOD        = 31.25;
    localparam int      BIAS_EDGE     = `BIAS_EDGE;
    localparam int      DUMP_EDGES    = `DUMP_EDGES;
    localparam int      SETTLE_EDGES  = `SETTLE_EDGES;
    localparam int      READY_EDGE    = `READY_EDGE;
    localparam int      WATCH_EDGES   = 4;
    localparam int      LAST_EDGE     = 2500;
    localparam real     IDD_TOLERANCE = 0.02;
    localparam real     S21_TOLERANCE = 0.1;

    `include "sequencer_checks.svh"

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------

    real S21_DB;
    real NF_DB;
    real S11_DB;
    real IDD_MA;

    scull_analog_model model (.BIAS_EN, .STEER, .S21_DB, .NF_DB, .S11_DB, .IDD_MA);

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    // The clock stops only once it is low, as a gated system clock would.
    logic clock_running = 1'b1;

    always begin
        #(PERIOD / 2);
        if (clock_running || CLK)
            CLK = ~CLK;
    end

    // ------------------------------------------------------------------------
    // Real helpers
    // ------------------------------------------------------------------------

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real max_real(input real first, input real second);
        return first > second ? first : second;
    endfunction

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // the wake-up monitors start once the first reset has acted
    bit         normal = 1'b0;
    bit         frozen = 1'b0;
    int         enable_edges;
    int         dump_edges;
    int         settle_edges;
    logic [3:0] gain_at_edge;
    logic [3:0] captured;
    real        worst_idd_pct = 0.0;
    real        worst_s21_db  = 0.0;

    always @(posedge EN) begin
        enable_edges = 0;
        dump_edges   = 0;
        settle_edges = 0;
    end

    // sampled ahead of the sequencer's own update at each rising edge
    always @(posedge CLK) begin
        if (EN === 1'b1)
            enable_edges++;
        gain_at_edge = GAIN;

        if (normal) begin
            check(^{BIAS_EN, STEER, READY} !== 1'bx, "an output is unknown");
            check(!(READY === 1'b1 && BIAS_EN !== 1'b1), "READY high with BIAS_EN low at a CLK edge");
            // the code is captured on the last dump edge and held while it settles
            if (BIAS_EN === 1'b1 && READY === 1'b0) begin
                if (dump_edges < DUMP_EDGES) begin
                    dump_edges++;
                    check(STEER === 4'd0, $sformatf("STEER is %0d while dumping", STEER));
                    captured = GAIN;
                end else begin
                    settle_edges++;
                    check(STEER === captured, $sformatf("STEER is %0d while settling, GAIN was %0d",
                                                        STEER, captured));
                end
            end
            if (EN === 1'b1 && enable_edges == READY_EDGE + 1)
                check(READY === 1'b1, $sformatf("READY low %0d cycles after EN rose", READY_EDGE));
        end
    end

    always @(posedge BIAS_EN)
        if (normal) begin
            check(EN === 1'b1 && enable_edges == BIAS_EDGE,
                  $sformatf("BIAS_EN rose %0d edges after EN, not %0d", enable_edges, BIAS_EDGE));
            dump_edges   = 0;
            settle_edges = 0;
        end

    always @(posedge READY)
        if (normal) begin : ready_rise
            logic [3:0] latched;
            real        idd_final;
            real        s21_final;

            check(dump_edges == DUMP_EDGES,
                  $sformatf("%0d dump cycles before READY, not %0d", dump_edges, DUMP_EDGES));
            check(settle_edges == SETTLE_EDGES,
                  $sformatf("%0d settle cycles before READY, not %0d", settle_edges, SETTLE_EDGES));
            check(enable_edges == READY_EDGE,
                  $sformatf("READY rose %0d cycles after EN, not %0d", enable_edges, READY_EDGE));
            latched = captured;

            // The model updates its outputs once a nanosecond, so one update
            // must fall between the edge and the sample.
            #2;
            idd_final = model.idd_final_ma();
            s21_final = model.s21_code_db(latched);
            check(STEER === latched, $sformatf("STEER is %0d at READY, GAIN was %0d", STEER, latched));
            if (idd_final > 0.0)
                worst_idd_pct = max_real(worst_idd_pct, 100.0 * abs_real(IDD_MA / idd_final - 1.0));
            worst_s21_db = max_real(worst_s21_db, abs_real(S21_DB - s21_final));
            check(idd_final > 0.0 && IDD_MA >= (1.0 - IDD_TOLERANCE) * idd_final
                  && IDD_MA <= (1.0 + IDD_TOLERANCE) * idd_final,
                  $sformatf("IDD %0.4f mA at READY, final %0.4f mA", IDD_MA, idd_final));
            check(S21_DB >= s21_final - S21_TOLERANCE && S21_DB <= s21_final + S21_TOLERANCE,
                  $sformatf("S21 %0.3f dB at READY, code %0d settles at %0.3f dB", S21_DB, latched, s21_final));
        end

    always @(negedge EN) begin
        #0.01;
        check({BIAS_EN, STEER, READY} === 6'd0, "an output is still high after EN fell");
    end

    always @(posedge BIAS_EN or posedge READY)
        check(EN === 1'b1, "an output rose while EN is low");

    always @(STEER)
        check(EN === 1'b1 || STEER === 4'd0, "STEER changed while EN is low");

    always @(BIAS_EN or STEER or READY)
        if (frozen)
            check(1'b0, "an output changed with the clock stopped");

    // ------------------------------------------------------------------------
    // Stimulus steps
    // ------------------------------------------------------------------------

    function automatic bit is_low;
        return {BIAS_EN, STEER, READY} === 6'd0;
    endfunction

    task automatic enable_at(input realtime phase);
        @(posedge CLK);
        #(phase);
        EN = 1'b1;
    endtask

    task automatic disable_mid_cycle;
        @(posedge CLK);
        #(PERIOD / 4);
        EN = 1'b0;
        repeat (2) @(posedge CLK);
        #1;
        check(is_low(), "an output is high with EN low");
    endtask

    task automatic wait_ready;
        for (int edge_count = 0; edge_count < READY_EDGE + 4 && READY !== 1'b1; edge_count++)
            @(posedge CLK);
        #1;
    endtask

    task automatic hold_ready(input logic [3:0] code, input string step);
        repeat (WATCH_EDGES) begin
            @(negedge CLK);
            check(READY === 1'b1 && BIAS_EN === 1'b1 && STEER === code,
                  $sformatf("%s: READY %b BIAS_EN %b STEER %0d, code %0d", step, READY, BIAS_EN, STEER, code));
        end
    endtask

    task automatic wake(input logic [3:0] code, input realtime phase, input string step);
        GAIN = code;
        enable_at(phase);
        wait_ready();
        hold_ready(code, step);
    endtask

    // returns mid-cycle, so the caller's next change is away from an edge
    task automatic wait_dump_edges(input int count);
        for (int edge_count = 0; edge_count < READY_EDGE + 4; edge_count++) begin
            @(negedge CLK);
            if (dump_edges >= count)
                break;
        end
    endtask

    task automatic stop_clock;
        clock_running = 1'b0;
        #(PERIOD);
        frozen = 1'b1;
    endtask

    task automatic start_clock;
        frozen = 1'b0;
        clock_running = 1'b1;
        #(PERIOD);
    endtask

    task automatic short_pulse(input realtime before_edge, input realtime width, input string step);
        @(posedge CLK);
        #(PERIOD - before_edge);
        EN = 1'b1;
        #(width);
        EN = 1'b0;
        repeat (6) @(posedge CLK);
        #1;
        check(is_low(), $sformatf("%s: an output is high after the pulse", step));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        repeat (2) @(posedge CLK);
        #1;
        check(is_low(), "an output is high after reset");
        normal = 1'b1;

        // every code, with EN at a different phase of CLK each time
        for (int code = 0; code < 16; code++) begin
            wake(code, 0.5 + 1.9 * code, $sformatf("wake-up to code %0d", code));
            disable_mid_cycle();
        end

        // EN falling in the synchronizer and during the count
        GAIN = 4'd9;
        enable_at(3.0);
        repeat (2) @(posedge CLK);
        #(PERIOD / 2);
        EN = 1'b0;
        repeat (2) @(posedge CLK);
        wake(4'd9, 7.0, "restart after EN fell in the synchronizer");
        disable_mid_cycle();

        GAIN = 4'd12;
        enable_at(11.0);
        wait_dump_edges(8);
        #(PERIOD / 3);
        EN = 1'b0;
        repeat (2) @(posedge CLK);
        wake(4'd6, 19.0, "restart after EN fell during the count");
        disable_mid_cycle();

        GAIN = 4'd3;
        enable_at(23.0);
        wait_dump_edges(15);
        #3;
        EN = 1'b0;
        repeat (2) @(posedge CLK);
        wake(4'd3, 2.0, "restart after EN fell one cycle before the count's end");
        disable_mid_cycle();

        // EN falling while the code settles
        GAIN = 4'd10;
        enable_at(15.0);
        wait_dump_edges(16);
        @(posedge CLK);
        #(PERIOD / 2);
        check(READY === 1'b0 && STEER === 4'd10,
              $sformatf("settling: READY %b STEER %0d, code 10", READY, STEER));
        EN = 1'b0;
        repeat (2) @(posedge CLK);
        #1;
        check(is_low(), "an output is high after EN fell while the code settled");
        wake(4'd11, 27.0, "restart after EN fell while the code settled");
        disable_mid_cycle();

        // EN pulses shorter than a clock period
        short_pulse(20.0, 10.0, "pulse between edges");
        short_pulse(3.0, PERIOD - 4.0, "pulse across one edge");
        short_pulse(0.5, 1.0, "1 ns pulse across an edge");
        short_pulse(0.01, PERIOD - 0.02, "pulse of nearly a period across one edge");
        wake(4'd5, 13.0, "wake-up after short pulses");
        disable_mid_cycle();

        // GAIN moving during the count
        GAIN = 4'd2;
        enable_at(5.0);
        wait_dump_edges(4);
        GAIN = 4'd11;
        wait_dump_edges(10);
        GAIN = 4'd7;
        wait_dump_edges(15);
        GAIN = 4'd13;
        wait_dump_edges(16);
        GAIN = 4'd4;
        #1;
        check(READY === 1'b0 && STEER === 4'd13,
              $sformatf("GAIN at the count's end was 13, READY %b STEER %0d", READY, STEER));
        @(negedge CLK);
        GAIN = 4'd0;
        wait_ready();
        check(READY === 1'b1 && STEER === 4'd13,
              $sformatf("GAIN moved while settling, READY %b STEER %0d", READY, STEER));

        // GAIN moving after READY is ignored until the next enable
        for (int step = 0; step < 6; step++) begin
            @(negedge CLK);
            #(2.0 * step);
            GAIN = 4'd15 - step;
        end
        hold_ready(4'd13, "GAIN changed after READY");
        disable_mid_cycle();
        enable_at(9.0);
        wait_ready();
        hold_ready(4'd10, "first enable after GAIN changed");
        disable_mid_cycle();

        // clock stopped during the count, then started again
        GAIN = 4'd8;
        enable_at(17.0);
        wait_dump_edges(6);
        stop_clock();
        begin
            logic [5:0] outputs;
            outputs = {BIAS_EN, STEER, READY};
            #1000;
            check({BIAS_EN, STEER, READY} === outputs, "outputs moved with the clock stopped during the count");
        end
        start_clock();
        wait_ready();
        hold_ready(4'd8, "clock restarted during the count");

        // clock stopped after READY, then EN low with the clock stopped
        stop_clock();
        #1000;
        check(READY === 1'b1 && STEER === 4'd8, "READY or STEER moved with the clock stopped");
        frozen = 1'b0;
        EN = 1'b0;
        #200;
        check(is_low(), "an output is high after EN fell with the clock stopped");
        start_clock();
        wake(4'd14, 29.0, "wake-up after a stopped clock");
        disable_mid_cycle();

        // EN low with the clock stopped during the count
        GAIN = 4'd1;
        enable_at(21.0);
        wait_dump_edges(9);
        stop_clock();
        #300;
        frozen = 1'b0;
        EN = 1'b0;
        #200;
        check(is_low(), "an output is high after EN fell during the count with the clock stopped");
        start_clock();
        wake(4'd1, 25.0, "wake-up after EN fell with the clock stopped");
        disable_mid_cycle();

        $display("model at READY: IDD within %0.3f%% of final, S21 within %0.4f dB of settled",
                 worst_idd_pct, worst_s21_db);
        finish_bench();
    end

endmodule
