`timescale 1ns/1ps
// ============================================================================
// function_tester : the tester's part of the function bench (bench side)
// ============================================================================
// Plays the production tester through docslice_ctrl's own pins: reset, the
// trim search with test = 1, capture of the result from sdo, then three
// windows that load codes through sdi for the bench's trip-point ramps.
//
// Clock numbering: clock c is the c-th rising edge of clk, from 0. The tester
// counts falling edges and changes its outputs there, half a period before
// the rising edge they are meant for (clk 10 MHz: 50 ns of setup).
//
//   clocks 0..4      rst_n = 0 (the product resets), then 1
//   clock 5          test = 1
//   clocks 10, 11    start = 1: the search (7 x SETTLE clocks), phase = 1
//   done rises       sdo sampled MSB first on 7 falling edges -> sar_code,
//                    phase = 2 (sar_code = 0 until then)
//   clock 170        test = 0
//   window k = 0..2, W_k = 200 + 250 k:
//     W_k - 40       phase = 3 + k, level L_k = clamp(i_sar - 1 + k, 0, 127)
//     W_k - 30..-24  sdi = sm(L_k), bit 6 first (the last 7 bits before ...)
//     W_k - 23, -22  start = 1 (test = 0: the product loads sm(L_k))
//     the bench ramps the input over clocks W_k .. W_k + 200
//   clock 910        phase = 6: past the last window (W_2 + 210)
// ============================================================================
module function_tester (
  input  logic       clk,
  input  logic       sdo,
  input  logic       done,
  output logic       rst_n,
  output logic       test,
  output logic       start,
  output logic       sdi,
  output logic [6:0] sar_code,
  output logic [2:0] phase
);

  // sign-magnitude code of level i, and level of code c (the same map)
  function automatic logic [6:0] sm(input logic [6:0] i);
    return {~i[6], i[6] ? i[5:0] : ~i[5:0]};
  endfunction

  int         c = 0;                      // clock the outputs are set up for
  int         ncap = 0;                   // sdo bits captured
  logic [6:0] cap = 7'd0;                 // capture shift register
  logic       captured = 1'b0;
  logic [6:0] ld = 7'd0;                  // code loaded in the current window
  int         lvl;                        // level of the window's code
  int         w;                          // first clock of the window's ramp

  initial begin
    test     = 1'b0;
    start    = 1'b0;
    sdi      = 1'b0;
    sar_code = 7'd0;
    phase    = 3'd0;
    rst_n    = 1'bx;
    #0.001 rst_n = 1'b0;                  // falling edge: asynchronous reset at 1 ps
  end

  always @(negedge clk) begin
    c = c + 1;

    // reset, test mode, search start
    rst_n <= (c >= 5);
    test  <= (c >= 5) && (c < 170);

    // capture of the search result on sdo, MSB first, from the edge done rose
    if (phase == 3'd1 && !captured && (ncap > 0 || done === 1'b1)) begin
      cap  = {cap[5:0], sdo};
      ncap = ncap + 1;
      if (ncap == 7) begin
        captured = 1'b1;
        sar_code <= cap;
        phase    <= 3'd2;
      end
    end

    start <= 1'b0;
    sdi   <= 1'b0;
    if (c == 10 || c == 11) begin
      start <= 1'b1;
      phase <= 3'd1;
    end

    // trip-point windows
    for (int k = 0; k < 3; k++) begin
      w = 200 + 250 * k;
      if (c == w - 40) begin
        lvl = int'(sm(sar_code)) - 1 + k;          // i_sar - 1 + k
        if (lvl < 0)   lvl = 0;
        if (lvl > 127) lvl = 127;
        ld = sm(7'(lvl));
        phase <= 3'(3 + k);
      end
      if (c >= w - 30 && c <= w - 24)
        sdi <= ld[6 - (c - (w - 30))];
      if (c == w - 23 || c == w - 22)
        start <= 1'b1;
    end
    if (c == 910)
      phase <= 3'd6;
  end

endmodule
