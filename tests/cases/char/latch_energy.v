// cfg_latch_1 with both outputs at the top, for report_power
module latch_energy (d, we, q, q_n);
  input d;
  input we;
  output q;
  output q_n;

  cfg_latch_1 store (.D(d), .WE(we), .Q(q), .Q_N(q_n));
endmodule
