// Column piece with a cell that no LEF defines, for the block script's input test

module column (
  input  lut_a, route_in0, route_in1,
  output out
);

  mux2_tg sw0 (.A0(route_in0), .A1(route_in1), .S(lut_a), .Y(sw_n0));
  mux9 sw1 (.A0(sw_n0), .A1(route_in1), .S(lut_a), .Y(out));

endmodule
