`timescale 1ns/1ps
// ============================================================================
// linearity : model's nominal offset at every level and temperature
// ============================================================================
// Prints offset T LEVEL VALUE (mV) for every level from -40 to 125 C in
// 5 C steps, from the nominal circuit's table.
module linearity;

  parameter PARAMS = "model/params/tt.txt";

  logic out;

  docslice_model #(.PARAMS(PARAMS)) dut (
    .vinp(0.0), .vinn(0.0), .temp_c(27.0),
    .untrimmed_cold_mv(0.0), .untrimmed_room_mv(0.0), .untrimmed_hot_mv(0.0),
    .step_scale_neg(1.0), .step_scale_pos(1.0),
    .code(7'd64), .out
  );

  initial begin
    #1;
    for (int t = -40; t <= 125; t += 5)
      for (int level = 0; level < 128; level++)
        $display("offset %0d %0d %.6f", t, level, dut.nominal_offset_mv(level, real'(t)));
    $finish;
  end

endmodule
