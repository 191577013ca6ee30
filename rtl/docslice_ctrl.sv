`timescale 1ns/1ps
// ============================================================================
// docslice_ctrl : offset-trim controller of the docslice comparator
// ============================================================================
// Successive-approximation search of the 7-bit trim code, a serial port for
// reading the result out (sdo) and for loading a stored code (sdi), all on the
// tester clock clk (<= 20 MHz).
//
// Level index and code. The search runs on the level index i = 0..127, which
// is ordered by trim offset; the DAC takes the sign-magnitude code
//   i >= 64 : code = {1'b0, i - 64}        (+0 .. +63)
//   i <  64 : code = {1'b1, 63 - i}        (-0 .. -63)
// i.e. code = {~i[6], i[6] ? i[5:0] : ~i[5:0]}, its own inverse.
//
// Search (start rises with test = 1): i = 0; for b = 6 downto 0 the trial
// i | (1 << b) goes to code, SETTLE clocks pass, and the bit is kept when the
// synchronised comparator output comp_s is 0. After bit 0, code = sr = sm(i)
// and done = 1: i is the largest level at which comp is 0. One search takes
// 7 * SETTLE clocks after the start edge. comp is sampled SETTLE - 2 clocks
// after each code change (two-flop synchroniser), 1.8 us at SETTLE = 20 and
// 10 MHz, against the DAC's 1 us settling (DR7).
//
// Serial port. While no search runs every clock shifts sr <= {sr[5:0], sdi}
// and sdo = sr[6]: after done rises sdo shows bit 6, then bits 5..0 on the
// next six clocks (MSB first); the last seven sdi bits before a start edge
// with test = 0 are loaded into code (done unchanged). done clears when a
// search starts. A start edge during a search is ignored.
//
// Reset. rst_n is asynchronous, active low: code = +0, sr = 0, done = 0, no
// search; every output is a flop output or a flop bit, so none is unknown
// after reset whatever the inputs.
// ============================================================================
module docslice_ctrl #(
  parameter int SETTLE = 20               // clocks per decision; 2 us at 10 MHz
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       start,
  input  logic       sdi,
  input  logic       comp,                // comparator out, asynchronous
  output logic [6:0] code,
  output logic       sdo,
  output logic       done
);

  localparam int CW = (SETTLE > 1) ? $clog2(SETTLE) : 1;

  // sign-magnitude code of level index i (also the level of a code)
  function automatic logic [6:0] sm(input logic [6:0] i);
    return {~i[6], i[6] ? i[5:0] : ~i[5:0]};
  endfunction

  logic          comp_m, comp_s;          // synchroniser
  logic          start_d;                 // start one clock before
  logic          busy;                    // search running
  logic [2:0]    bitn;                    // bit under decision
  logic [CW-1:0] cnt;                     // clocks since the code changed
  logic [6:0]    lvl;                     // bits kept so far
  logic [6:0]    sr;                      // shift register

  logic       start_rise, settled;
  logic [6:0] trial, kept, next_trial;

  assign start_rise = start & ~start_d;
  assign settled    = (cnt == CW'(SETTLE - 1));
  assign trial      = lvl | (7'd1 << bitn);
  assign kept       = comp_s ? lvl : trial;          // comp = 0 keeps the bit
  assign next_trial = kept | (7'd1 << (bitn - 3'd1));
  assign sdo        = sr[6];

  // two-flop synchroniser of the asynchronous comparator output
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comp_m <= 1'b0;
      comp_s <= 1'b0;
    end else begin
      comp_m <= comp;
      comp_s <= comp_m;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_d <= 1'b0;
      busy    <= 1'b0;
      bitn    <= 3'd0;
      cnt     <= '0;
      lvl     <= 7'd0;
      sr      <= 7'd0;
      code    <= 7'd0;
      done    <= 1'b0;
    end else begin
      start_d <= start;
      if (busy) begin
        if (settled) begin
          cnt <= '0;
          lvl <= kept;
          if (bitn == 3'd0) begin
            busy <= 1'b0;
            code <= sm(kept);
            sr   <= sm(kept);
            done <= 1'b1;
          end else begin
            bitn <= bitn - 3'd1;
            code <= sm(next_trial);
          end
        end else begin
          cnt <= cnt + 1'b1;
        end
      end else if (start_rise && test) begin
        busy <= 1'b1;
        bitn <= 3'd6;
        cnt  <= '0;
        lvl  <= 7'd0;
        code <= sm(7'd64);                   // first trial: i = 64, code +0
        done <= 1'b0;
      end else begin
        if (start_rise) code <= sr;          // test = 0: load the shifted-in code
        sr <= {sr[5:0], sdi};
      end
    end
  end

endmodule
