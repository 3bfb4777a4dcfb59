// cfg_latch_1 driving A1 of a mux2_tg
module latch_path (d, we, a0, s, y);
  input d, we, a0, s;
  output y;
  wire q, q_n;

  cfg_latch_1 store (.D(d), .WE(we), .Q(q), .Q_N(q_n));
  mux2_tg pick (.A0(a0), .A1(q), .S(s), .Y(y));
endmodule
