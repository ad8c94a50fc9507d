// ============================================================================
// sequencer_checks.svh    Sequencer, check count and shared monitors
// ============================================================================

// Included in a testbench module that sets PERIOD and LAST_EDGE first.

// ----------------------------------------------------------------------------
// Sequencer
// ----------------------------------------------------------------------------

logic       CLK  = 1'b0;
logic       EN   = 1'b0;
logic [3:0] GAIN = 4'd0;
logic       BIAS_EN;
logic [4:1] STEER;
logic       READY;

scull_seq dut (.CLK, .EN, .GAIN, .BIAS_EN, .STEER, .READY);

// ----------------------------------------------------------------------------
// Failure count
// ----------------------------------------------------------------------------

int checks   = 0;
int failures = 0;

function automatic void check(input bit pass, input string reason);
    checks++;
    if (!pass) begin
        failures++;
        $display("fail at %0.3f ns: %s", $realtime, reason);
    end
endfunction

task automatic finish_bench;
    $display("summary: %0d checks, %0d failures", checks, failures);
    $finish;
endtask

// ----------------------------------------------------------------------------
// Shared monitors
// ----------------------------------------------------------------------------

// Checked 1 ps after a change, because READY and BIAS_EN follow bias_on
// through separate assignments, whose order within a time step is free.
always @(READY or BIAS_EN) begin
    #0.001;
    check(!(READY === 1'b1 && BIAS_EN !== 1'b1), "READY high while BIAS_EN is low");
end

// cycle-count watchdog
initial begin
    repeat (LAST_EDGE) @(posedge CLK);
    $display("watchdog: %0d clock cycles passed", LAST_EDGE);
    $fatal(1);
end
