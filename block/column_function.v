// Column piece function, for the gate-level testbench

module column_function;

  // LUT2 on bits 0 to 3, then the routing chain on bits 4 to 7, last stage first
  function automatic column_out(input [7:0] config_bits, input lut_a, input lut_b,
                                input [3:0] route_in);
    reg lut;
    begin
      lut = config_bits[{lut_b, lut_a}];
      if (config_bits[7])
        column_out = route_in[3];
      else if (config_bits[6])
        column_out = route_in[2];
      else if (config_bits[5])
        column_out = route_in[1];
      else if (config_bits[4])
        column_out = route_in[0];
      else
        column_out = lut;
    end
  endfunction

endmodule
