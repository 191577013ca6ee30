`timescale 1ns/1ps
// ============================================================================
// model_check : model's trimmed offset for one sample and level
// ============================================================================
// The model bench passes the table (PARAMS), the sample's untrimmed offsets
// at -40, 27 and 125 C (+cold, +room, +hot, mV), its own step on each sign
// over the nominal one (+neg, +pos) and the level found by the search
// (+level). Prints model_offset_mv T VALUE for each temperature.
module model_check #(
  parameter PARAMS = "model/params/tt.txt"
) ();

  real        cold, room, hot, neg, pos;
  int         level;
  real        temps [3] = '{-40.0, 27.0, 125.0};
  logic       out;
  logic [6:0] code = 7'd64;

  docslice_model #(.PARAMS(PARAMS)) dut (
    .vinp(0.0), .vinn(0.0), .temp_c(27.0),
    .untrimmed_cold_mv(cold), .untrimmed_room_mv(room), .untrimmed_hot_mv(hot),
    .step_scale_neg(neg), .step_scale_pos(pos),
    .code, .out
  );

  initial begin
    if (!$value$plusargs("cold=%f", cold) || !$value$plusargs("room=%f", room)
        || !$value$plusargs("hot=%f", hot) || !$value$plusargs("level=%d", level)
        || !$value$plusargs("neg=%f", neg) || !$value$plusargs("pos=%f", pos))
      $fatal(1, "model_check: +cold, +room, +hot, +neg, +pos and +level are needed");
    if (level < 0 || level > 127)
      $fatal(1, "model_check: level %0d outside 0..127", level);
    #1;
    foreach (temps[k])
      $display("model_offset_mv %0d %.6f", $rtoi(temps[k]),
               dut.offset_mv(level, temps[k], cold, room, hot));
    $finish;
  end

endmodule
