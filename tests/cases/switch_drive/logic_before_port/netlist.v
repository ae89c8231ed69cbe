module lacramp_ctrl(CLK, RST_N, TRK, TRK_N);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  output TRK;
  wire TRK;
  output TRK_N;
  wire TRK_N;
  wire held;
  sg13g2_dfrbpq_1 _30_ (
    .CLK(CLK),
    .D(TRK),
    .Q(held),
    .RESET_B(RST_N)
  );
  sg13g2_nand2_1 _31_ (
    .A(held),
    .B(CLK),
    .Y(TRK_N)
  );
  sg13g2_inv_1 _32_ (
    .A(TRK_N),
    .Y(TRK)
  );
endmodule
