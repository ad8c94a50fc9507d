// ============================================================================
// scull_model.sv    Real-number model of the SCULL macro
// ============================================================================

`timescale 1ns / 1ps

module scull_model #(
    parameter PARAMS = "scull_model.params"
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic [3:0] GAIN,
    output logic       READY,
    output real        S21_DB,
    output real        NF_DB,
    output real        S11_DB,
    output real        IDD_MA
);

    logic       bias_en;
    logic [4:1] steer;

    scull_seq sequencer (
        .CLK     (CLK),
        .EN      (EN),
        .GAIN    (GAIN),
        .BIAS_EN (bias_en),
        .STEER   (steer),
        .READY   (READY)
    );

    scull_analog_model #(.PARAMS(PARAMS)) analog (
        .BIAS_EN (bias_en),
        .STEER   (steer),
        .S21_DB  (S21_DB),
        .NF_DB   (NF_DB),
        .S11_DB  (S11_DB),
        .IDD_MA  (IDD_MA)
    );

endmodule
