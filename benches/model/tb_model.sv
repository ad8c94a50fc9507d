// ============================================================================
// tb_model.sv    Model figures for every code, and its wake-up
// ============================================================================

`timescale 1ns / 1ps

module tb_model;

    localparam real CLK_NS    = 31.25;
    localparam real EN_AT_NS  = 200.0;
    localparam int  RUN_STEPS = 2000;
    localparam real TOLERANCE = 0.02;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [3:0] gain = 4'd0;
    logic       ready;
    real        s21_db, nf_db, s11_db, idd_ma;
    string      params, table_path;
    integer     table_file;

    scull_model dut (
        .CLK    (clk),
        .EN     (en),
        .GAIN   (gain),
        .READY  (ready),
        .S21_DB (s21_db),
        .NF_DB  (nf_db),
        .S11_DB (s11_db),
        .IDD_MA (idd_ma)
    );

    always #(CLK_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Wake-up of one code
    // ------------------------------------------------------------------------

    // Wake-up ends once READY is high and the current has entered the 2%
    // band of its final value for good. The final value is the current at
    // the end of the run.
    task automatic wake(input integer code, output real wake_ns, output integer rises);
        real    edge_at, ready_at, outside_at, final_ma;
        real    current [0:RUN_STEPS-1];
        logic   last_ready;
        integer step;

        en = 1'b0;
        gain = code[3:0];
        #(EN_AT_NS);
        en = 1'b1;
        edge_at = $realtime;
        ready_at = -1.0;
        rises = 0;
        last_ready = ready;
        for (step = 0; step < RUN_STEPS; step = step + 1) begin
            #1;
            current[step] = idd_ma;
            if (ready === 1'b1 && last_ready !== 1'b1) begin
                rises = rises + 1;
                ready_at = $realtime;
            end
            last_ready = ready;
        end
        en = 1'b0;

        final_ma = current[RUN_STEPS-1];
        outside_at = edge_at;
        for (step = 0; step < RUN_STEPS; step = step + 1)
            if (current[step] > final_ma * (1.0 + TOLERANCE) || current[step] < final_ma * (1.0 - TOLERANCE))
                outside_at = edge_at + step + 1;
        wake_ns = -1.0;
        if (ready_at >= 0.0)
            wake_ns = (ready_at > outside_at ? ready_at : outside_at) - edge_at;
    endtask

    initial begin
        integer code, point, rises;
        real    wake_ns;

        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "tb_model: no +table=");
        table_file = $fopen(table_path, "w");
        if (table_file == 0) $fatal(1, "tb_model: cannot write %0s", table_path);

        #1;
        for (code = 0; code < 16; code = code + 1) begin
            for (point = 0; point < dut.analog.points; point = point + 1)
                $fdisplay(table_file, "point %0d %0d %.6e %.6f %.6f %.6f", code, point,
                          dut.analog.freq_hz[point], dut.analog.s21_db(code, point),
                          dut.analog.s11_db(code, point), dut.analog.nf_db(code, point));
            wake(code, wake_ns, rises);
            $fdisplay(table_file, "wake %0d %.3f %0d %.6f", code, wake_ns, rises, idd_ma);
        end
        $fdisplay(table_file, "end");
        $fclose(table_file);
        $finish;
    end

endmodule
