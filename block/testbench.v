// Column piece testbench, at gate level

`timescale 1ns / 1ps

module column_testbench;

  // Every step lasts 4 ns, well over the block's longest path of about 1.6 ns at tt, and
  // the output is sampled at the end of each step.
  localparam real STEP = 4.0;
  localparam real WRITE_SETUP = 1.0;
  localparam real WRITE_PULSE = 2.0;

  reg cfg_d = 1'b0;
  reg [7:0] we = 8'b0;
  reg lut_a = 1'b0;
  reg lut_b = 1'b0;
  reg [3:0] route_in = 4'b0;
  wire out;
  supply1 VPWR;
  supply0 VGND;
  supply0 gcfg;

  column dut (
    .cfg_d(cfg_d),
    .we0(we[0]), .we1(we[1]), .we2(we[2]), .we3(we[3]),
    .we4(we[4]), .we5(we[5]), .we6(we[6]), .we7(we[7]),
    .lut_a(lut_a), .lut_b(lut_b),
    .route_in0(route_in[0]), .route_in1(route_in[1]),
    .route_in2(route_in[2]), .route_in3(route_in[3]),
    .out(out),
    .VPWR(VPWR), .VGND(VGND), .gcfg(gcfg)
  );

  column_function reference ();

  integer checks = 0;
  integer mismatches = 0;
  integer unknowns = 0;
  integer unwritten = 0;
  integer written [0:1][0:7];
  integer sdf_file;

  // write one latch through the bit line and its word line
  task write_bit(input integer index, input value);
    begin
      cfg_d = value;
      #(WRITE_SETUP);
      we[index] = 1'b1;
      #(WRITE_PULSE);
      we[index] = 1'b0;
      #(STEP - WRITE_SETUP - WRITE_PULSE);
      written[value][index] = written[value][index] + 1;
    end
  endtask

  // drive the inputs, wait one step, then compare the output with the function
  task check(input [7:0] config_bits, input [5:0] inputs);
    reg expected;
    begin
      {route_in, lut_b, lut_a} = inputs;
      #(STEP);
      expected = reference.column_out(config_bits, lut_a, lut_b, route_in);
      checks = checks + 1;
      if (out !== expected) begin
        mismatches = mismatches + 1;
        if (out !== 1'b0 && out !== 1'b1)
          unknowns = unknowns + 1;
        if (mismatches <= 10)
          $display("gatesim: mismatch at %0t ps: config %b, route_in %b, lut_b %b, lut_a %b, out %b, expected %b",
                   $time, config_bits, route_in, lut_b, lut_a, out, expected);
      end
    end
  endtask

  integer config_index;
  integer bit_index;
  integer input_index;
  integer value;
  reg [7:0] config_bits;
  real start;
  real rise;
  real fall;

  initial begin
    for (value = 0; value < 2; value = value + 1)
      for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
        written[value][bit_index] = 0;

`ifdef SDF_FILE
    // annotate the SDF, failing here if it cannot be read rather than running at zero delay
    sdf_file = $fopen(`SDF_FILE, "r");
    if (sdf_file == 0) begin
      $display("gatesim: FAIL, cannot open the SDF %s", `SDF_FILE);
      $finish;
    end
    $fclose(sdf_file);
    $sdf_annotate(`SDF_FILE, dut);
    $display("gatesim: annotated %s", `SDF_FILE);
`endif

    // write every configuration, then apply every input pattern
    for (config_index = 0; config_index < 256; config_index = config_index + 1) begin
      config_bits = config_index;
      for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
        write_bit(bit_index, config_bits[bit_index]);
      for (input_index = 0; input_index < 64; input_index = input_index + 1)
        check(config_bits, input_index);
      if (config_index % 64 == 63)
        $display("gatesim: %0d of 256 configurations, %0d checks, %0d mismatches",
                 config_index + 1, checks, mismatches);
    end

`ifdef SDF_FILE
    // time route_in3 to out through the last stage alone
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
      write_bit(bit_index, bit_index == 7);
    route_in = 4'b0000;
    #(STEP);
    route_in[3] = 1'b1;
    start = $realtime;
    @(out) rise = $realtime - start;
    #(STEP);
    route_in[3] = 1'b0;
    start = $realtime;
    @(out) fall = $realtime - start;
    #(STEP);
    $display("gatesim: route_in3 to out rise %.3f ns, fall %.3f ns", rise, fall);
`endif

    // check that every bit was written both ways
    for (value = 0; value < 2; value = value + 1)
      for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
        if (written[value][bit_index] == 0) begin
          $display("gatesim: bit %0d was never written %0d", bit_index, value);
          unwritten = unwritten + 1;
        end

    if (mismatches == 0 && unwritten == 0)
      $display("gatesim: PASS, %0d checks over 256 configurations", checks);
    else
      $display("gatesim: FAIL, %0d of %0d checks differ from the function (%0d neither 0 nor 1), %0d bit values never written",
               mismatches, checks, unknowns, unwritten);
    $finish;
  end

endmodule
