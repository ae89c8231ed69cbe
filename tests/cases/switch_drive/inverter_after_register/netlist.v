module lacramp_ctrl(CLK, RST_N, TRK, TRK_N, CLR_N);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  output TRK;
  wire TRK;
  output TRK_N;
  wire TRK_N;
  output CLR_N;
  wire CLR_N;
  wire gated;
  wire next;
  wire other;
  sg13g2_dfrbpq_1 _10_ (
    .CLK(gated),
    .D(next),
    .Q(TRK_N),
    .RESET_B(RST_N)
  );
  sg13g2_inv_1 _11_ (
    .A(TRK_N),
    .Y(TRK)
  );
  sg13g2_nand2_1 _12_ (
    .A(other),
    .B(TRK),
    .Y(next)
  );
  sg13g2_buf_1 _13_ (
    .A(TRK_N),
    .X(CLR_N)
  );
  sg13g2_and2_1 _14_ (
    .A(CLK),
    .B(other),
    .X(gated)
  );
endmodule
