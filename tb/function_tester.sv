`timescale 1ns/1ps
// ============================================================================
// function_tester : production tester on docslice_ctrl's pins
// ============================================================================
// Clock n is the n-th rising edge of clk, from 0. Outputs change on the
// falling edge before the clock they are meant for. benches/function.sp holds
// the same clock numbers for its input ramps.
module function_tester #(
  parameter int RESET_END  = 5,           // rst_n and test rise for this clock
  parameter int START      = 10,          // start high for this clock and the next
  parameter int TEST_END   = 170,         // test falls for this clock
  parameter int WINDOW     = 185,         // first clock of window 0's ramps
  parameter int WINDOW_GAP = 120          // clocks from one window to the next
) (
  input  logic       clk,
  input  logic       sdo,
  input  logic       done,
  output logic       rst_n,
  output logic       test,
  output logic       start,
  output logic       sdi,
  output logic [6:0] sar_code,
  output logic [2:0] phase                // 0 reset, 1 search, 2 captured, 3 + k window k
);

  // level index to sign-magnitude code, and code to level
  function automatic logic [6:0] sm(input logic [6:0] i);
    return {~i[6], i[6] ? i[5:0] : ~i[5:0]};
  endfunction

  function automatic logic [6:0] level_of(input logic [6:0] c);
    return {~c[6], c[6] ? ~c[5:0] : c[5:0]};
  endfunction

  int         rises;
  int         clock;
  int         bits;
  int         level;
  int         first;
  logic [6:0] capture;
  logic [6:0] load;

  initial begin
    rises    = 0;
    clock    = 0;
    bits     = 0;
    capture  = 7'd0;
    load     = 7'd0;
    rst_n    = 1'b0;
    test     = 1'b0;
    start    = 1'b0;
    sdi      = 1'b0;
    sar_code = 7'd0;
    phase    = 3'd0;
  end

  // A rising edge counts on a clean 1 alone, so a clock that passes through
  // x counts once. Counting falling edges instead would take the shim's
  // first value at time 0 (x to 0) for a clock.
  always @(posedge clk)
    if (clk === 1'b1)
      rises = rises + 1;

  always @(negedge clk) begin
    clock = rises;

    // ---------------------------------------------------------------- reset, test mode, search
    rst_n <= (clock >= RESET_END);
    test  <= (clock >= RESET_END) && (clock < TEST_END);
    start <= (clock == START) || (clock == START + 1);
    sdi   <= 1'b0;
    if (clock == START)
      phase <= 3'd1;

    // ---------------------------------------------------------------- result on sdo
    // done rises with bit 6 on sdo; the other bits follow one a clock.
    if (phase == 3'd1 && bits < 7 && (bits > 0 || done)) begin
      capture = {capture[5:0], sdo};
      bits    = bits + 1;
      if (bits == 7) begin
        sar_code <= capture;
        phase    <= 3'd2;
      end
    end

    // ---------------------------------------------------------------- code loads
    // Window k loads level i_sar - 1 + k through sdi, then a start with
    // test = 0 moves it to the DAC 13 clocks before the
    // ramps begin, against a settling of at most 0.76 us (DR7).
    for (int k = 0; k < 3; k++) begin
      first = WINDOW + WINDOW_GAP * k;
      if (clock == first - 25) begin
        level = int'(level_of(sar_code)) - 1 + k;
        if (level < 0)
          level = 0;
        if (level > 127)
          level = 127;
        load  = sm(7'(level));
        phase <= 3'(3 + k);
      end
      if (clock >= first - 20 && clock <= first - 14)
        sdi <= load[6 - (clock - (first - 20))];
      if (clock == first - 13 || clock == first - 12)
        start <= 1'b1;
    end
  end

endmodule
