// Column piece with a ninth configuration latch, for the block script's column test

module column (
  input  cfg_d,
  input  we0, we1, we2, we3, we4, we5, we6, we7,
  input  lut_a, lut_b,
  input  route_in0, route_in1, route_in2, route_in3,
  output out
);

  wire bit0, bit1, bit2, bit3, bit4, bit5, bit6, bit7;
  wire lut_n0, lut_n1, lut_y;
  wire sw_n0, sw_n1, sw_n2;

  // configuration column: one bit line, a word line a latch
  cfg_latch_1 cfg0 (.D(cfg_d), .WE(we0), .Q(bit0), .Q_N());
  cfg_latch_1 cfg1 (.D(cfg_d), .WE(we1), .Q(bit1), .Q_N());
  cfg_latch_1 cfg2 (.D(cfg_d), .WE(we2), .Q(bit2), .Q_N());
  cfg_latch_1 cfg3 (.D(cfg_d), .WE(we3), .Q(bit3), .Q_N());
  cfg_latch_1 cfg4 (.D(cfg_d), .WE(we4), .Q(bit4), .Q_N());
  cfg_latch_1 cfg5 (.D(cfg_d), .WE(we5), .Q(bit5), .Q_N());
  cfg_latch_1 cfg6 (.D(cfg_d), .WE(we6), .Q(bit6), .Q_N());
  cfg_latch_1 cfg7 (.D(cfg_d), .WE(we7), .Q(bit7), .Q_N());
  cfg_latch_1 cfg8 (.D(cfg_d), .WE(we7), .Q(), .Q_N());

  // LUT2: bits 0 to 3 through a tree on lut_a, then lut_b
  mux2_tg lut_m0 (.A0(bit0), .A1(bit1), .S(lut_a), .Y(lut_n0));
  mux2_tg lut_m1 (.A0(bit2), .A1(bit3), .S(lut_a), .Y(lut_n1));
  mux2_tg lut_m2 (.A0(lut_n0), .A1(lut_n1), .S(lut_b), .Y(lut_y));

  // routing chain: bits 4 to 7 each take a routing input in place of the chain
  mux2_tg sw0 (.A0(lut_y), .A1(route_in0), .S(bit4), .Y(sw_n0));
  mux2_tg sw1 (.A0(sw_n0), .A1(route_in1), .S(bit5), .Y(sw_n1));
  mux2_tg sw2 (.A0(sw_n1), .A1(route_in2), .S(bit6), .Y(sw_n2));
  mux2_tg sw3 (.A0(sw_n2), .A1(route_in3), .S(bit7), .Y(out));

endmodule
