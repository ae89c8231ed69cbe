module lacramp_ctrl(CLK, RST_N, TRK, TRK_N);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  output TRK;
  wire TRK;
  output TRK_N;
  wire TRK_N;
  wire clock_a;
  wire clock_b;
  wire next;
  wire next_n;
  wire _0_;
  wire _1_;
  sg13g2_tiehi _40_ (
    .L_HI(_0_)
  );
  sg13g2_tielo _41_ (
    .L_LO(_1_)
  );
  sg13g2_buf_1 _42_ (
    .A(CLK),
    .X(clock_a)
  );
  sg13g2_inv_1 _43_ (
    .A(CLK),
    .Y(clock_b)
  );
  sg13g2_sdfbbp_1 _44_ (
    .CLK(clock_a),
    .D(next),
    .Q(TRK),
    .RESET_B(_0_),
    .SCD(_1_),
    .SCE(next),
    .SET_B(RST_N)
  );
  sg13g2_dfrbpq_1 _45_ (
    .CLK(clock_a),
    .D(next_n),
    .Q(TRK_N),
    .RESET_B(RST_N)
  );
endmodule
