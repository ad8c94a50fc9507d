module scull_seq(CLK, EN, READY);
  input CLK;
  wire CLK;
  input EN;
  wire EN;
  output READY;
  wire READY;
  wire _00_;
  wire settled;
  sky130_fd_sc_hd__and3_1 _20_ (
    .A(EN),
    .B(settled),
    .C(EN),
    .X(_00_)
  );
  sky130_fd_sc_hd__dfrtp_1 _35_ (
    .CLK(CLK),
    .D(_00_),
    .Q(settled),
    .RESET_B(EN)
  );
  sky130_fd_sc_hd__buf_2 _52_ (
    .A(_00_),
    .X(READY)
  );
endmodule
