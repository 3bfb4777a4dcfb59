// tile12: structural model of the acceptance array
// Written as source, like tile12.cdl. Taps and fillers have no logic and no model.

module tile12 (
  input  latch1_D, latch1_WE, lut1_A0, lut1_A1, lut1_S,
  input  latch2_D, latch2_WE, sb2_A0, sb2_A1, sb2_S,
  input  latch3_D, latch3_WE, mux3_A0, mux3_A1, mux3_S,
  output latch1_Q, latch1_Q_N, lut1_Y,
  output latch2_Q, latch2_Q_N, sb2_Y,
  output latch3_Q, latch3_Q_N, mux3_Y
);

  // row 1
  cfg_latch_1 latch1 (.D(latch1_D), .WE(latch1_WE), .Q(latch1_Q), .Q_N(latch1_Q_N));
  mux2_tg lut1 (.A0(lut1_A0), .A1(lut1_A1), .S(lut1_S), .Y(lut1_Y));

  // row 2
  cfg_latch_1 latch2 (.D(latch2_D), .WE(latch2_WE), .Q(latch2_Q), .Q_N(latch2_Q_N));
  mux2_tg sb2 (.A0(sb2_A0), .A1(sb2_A1), .S(sb2_S), .Y(sb2_Y));

  // row 3
  cfg_latch_1 latch3 (.D(latch3_D), .WE(latch3_WE), .Q(latch3_Q), .Q_N(latch3_Q_N));
  mux2_tg mux3 (.A0(mux3_A0), .A1(mux3_A1), .S(mux3_S), .Y(mux3_Y));

endmodule
