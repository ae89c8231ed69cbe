module lacramp_ctrl(CLK, RST_N, TRK, TRK_N);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  output TRK;
  wire TRK;
  output TRK_N;
  wire TRK_N;
  wire next_n;
  wire reset_buffered;
  sg13g2_buf_2 _20_ (
    .A(RST_N),
    .X(reset_buffered)
  );
  sg13g2_dfrbp_1 switch_register (
    .CLK(CLK),
    .D(next_n),
    .Q(TRK_N),
    .Q_N(TRK),
    .RESET_B(reset_buffered)
  );
endmodule
