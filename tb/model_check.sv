`timescale 1ns/1ps
// ============================================================================
// model_check : model's trimmed offset for one sample and level
// ============================================================================
// The model bench passes the table (PARAMS), the sample's untrimmed offsets
// at -40, 27 and 125 C (+cold, +room, +hot, mV), its own step over the
// nominal one at 27 C on each sign over codes 0 to 15, 15 to 31, 31 to 47
// and 47 to 63 (+neg1 .. +neg4, +pos1 .. +pos4), its step over codes 0 to
// 15 at -40 and 125 C over that at 27 C (+coldneg, +hotneg, +coldpos,
// +hotpos) and the level found by the search (+level). Prints
// model_offset_mv T VALUE at -40, 0, 27, 85 and 125 C: the model's parabolas
// through the three temperatures give 0 and 85 C.
module model_check #(
  parameter PARAMS = "model/params/tt.txt"
) ();

  real        cold, room, hot, coldneg, hotneg, coldpos, hotpos;
  real        neg1, neg2, neg3, neg4, pos1, pos2, pos3, pos4;
  int         level;
  real        temps [5] = '{-40.0, 0.0, 27.0, 85.0, 125.0};
  logic       out;
  logic [6:0] code = 7'd64;

  docslice_model #(.PARAMS(PARAMS)) dut (
    .vinp(0.0), .vinn(0.0), .temp_c(27.0),
    .untrimmed_cold_mv(cold), .untrimmed_room_mv(room), .untrimmed_hot_mv(hot),
    .step_scale_neg(neg1), .step_scale_pos(pos1),
    .step_scale_neg_2(neg2), .step_scale_neg_3(neg3), .step_scale_neg_4(neg4),
    .step_scale_pos_2(pos2), .step_scale_pos_3(pos3), .step_scale_pos_4(pos4),
    .step_ratio_cold_neg(coldneg), .step_ratio_hot_neg(hotneg),
    .step_ratio_cold_pos(coldpos), .step_ratio_hot_pos(hotpos),
    .code, .out
  );

  initial begin
    if (!$value$plusargs("cold=%f", cold) || !$value$plusargs("room=%f", room)
        || !$value$plusargs("hot=%f", hot) || !$value$plusargs("level=%d", level)
        || !$value$plusargs("neg1=%f", neg1) || !$value$plusargs("neg2=%f", neg2)
        || !$value$plusargs("neg3=%f", neg3) || !$value$plusargs("neg4=%f", neg4)
        || !$value$plusargs("pos1=%f", pos1) || !$value$plusargs("pos2=%f", pos2)
        || !$value$plusargs("pos3=%f", pos3) || !$value$plusargs("pos4=%f", pos4)
        || !$value$plusargs("coldneg=%f", coldneg) || !$value$plusargs("hotneg=%f", hotneg)
        || !$value$plusargs("coldpos=%f", coldpos) || !$value$plusargs("hotpos=%f", hotpos))
      $fatal(1, "model_check: +cold, +room, +hot, +neg1..4, +pos1..4, +coldneg, +hotneg, %s",
             "+coldpos, +hotpos and +level are needed");
    if (level < 0 || level > 127)
      $fatal(1, "model_check: level %0d outside 0..127", level);
    #1;
    foreach (temps[k])
      $display("model_offset_mv %0d %.6f", $rtoi(temps[k]),
               dut.offset_mv(level, temps[k], cold, room, hot));
    $finish;
  end

endmodule
