// Two mux2_tg slices, the first driving A0 of the second
module mux_path (a0, a1, s, y);
  input a0, a1, s;
  output y;
  wire mid;

  mux2_tg first (.A0(a0), .A1(a1), .S(s), .Y(mid));
  mux2_tg second (.A0(mid), .A1(a1), .S(s), .Y(y));
endmodule
