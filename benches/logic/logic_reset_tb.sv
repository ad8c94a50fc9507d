// ============================================================================
// logic_reset_tb.sv    Sequencer outputs after one reset cycle
// ============================================================================

`timescale 1ns/1ps

module logic_reset_tb;

    localparam realtime PERIOD = 31.25;

    // EN starts unknown, as every register does, so that a known output before
    // the reset can only come from an initial value.
    logic       CLK  = 1'b0;
    logic       EN;
    logic [3:0] GAIN = 4'b1010;
    wire        BIAS_EN;
    wire  [4:1] STEER;
    wire        READY;

    scull_seq dut (.CLK, .EN, .GAIN, .BIAS_EN, .STEER, .READY);

    always #(PERIOD / 2) CLK = ~CLK;

    function automatic int unknown_bits;
        logic [5:0] outputs;
        int         count;
        outputs = {BIAS_EN, STEER, READY};
        count   = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                count++;
        return count;
    endfunction

    // one clock cycle of EN low, with one rising CLK edge inside it
    initial begin
        #(PERIOD / 4);
        $display("start_unknown = %0d", unknown_bits());
        EN = 1'b0;
        #(PERIOD);
        $display("reset_unknown = %0d", unknown_bits());
        $finish;
    end

endmodule
