`timescale 1ns/1ps
// ============================================================================
// docslice_ctrl : trim search, shift-out and code load
// ============================================================================
// The search runs on the level index i = 0..127, which orders the trim
// offsets: i >= 64 is code {0, i - 64}, i < 64 is code {1, 63 - i}. A higher
// level pulls out towards 1, so comp = 1 means the level is too high and the
// trial bit is dropped. The search ends on the highest level with comp = 0.
module docslice_ctrl #(
  parameter int SETTLE = 20               // clocks per decision, 2 us at 10 MHz
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       start,
  input  logic       sdi,
  input  logic       comp,
  output logic [6:0] code,
  output logic       sdo,
  output logic       done
);

  localparam int CW = (SETTLE > 1) ? $clog2(SETTLE) : 1;

  // level index to sign-magnitude code
  function automatic logic [6:0] sm(input logic [6:0] i);
    return {~i[6], i[6] ? i[5:0] : ~i[5:0]};
  endfunction

  logic          comp_m, comp_s;
  logic          start_d;
  logic          busy;
  logic [2:0]    bitn;
  logic [CW-1:0] cnt;
  logic [6:0]    lvl;
  logic [6:0]    sr;
  logic [6:0]    held;

  logic       start_rise, settled;
  logic [6:0] trial, kept, next_trial;

  assign start_rise = start & ~start_d;
  assign settled    = (cnt == CW'(SETTLE - 1));
  assign trial      = lvl | (7'd1 << bitn);
  assign kept       = comp_s ? lvl : trial;
  assign next_trial = kept | (7'd1 << (bitn - 3'd1));
  assign sdo        = sr[6];

  // ---------------------------------------------------------------- comp synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comp_m <= 1'b0;
      comp_s <= 1'b0;
    end else begin
      comp_m <= comp;
      comp_s <= comp_m;
    end
  end

  // ---------------------------------------------------------------- search and serial port
  // comp_s at a decision was sampled SETTLE - 2 clocks after the code changed.
  // A start with test = 0 loads the last seven bits shifted in on sdi, MSB
  // first. After a search sr holds the result, and sdo shows it MSB first.
  // test falling during a search ends it, with done low, and puts back the
  // code that the DAC held when the search started: the inputs are no
  // longer shorted, so the search's trials mean nothing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_d <= 1'b0;
      busy    <= 1'b0;
      bitn    <= 3'd0;
      cnt     <= '0;
      lvl     <= 7'd0;
      sr      <= 7'd0;
      held    <= 7'd0;
      code    <= 7'd0;
      done    <= 1'b0;
    end else begin
      start_d <= start;
      if (busy && !test) begin
        busy <= 1'b0;
        cnt  <= '0;
        code <= held;
      end else if (busy) begin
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
        held <= code;
        code <= sm(7'd64);
        done <= 1'b0;
      end else begin
        if (start_rise)
          code <= sr;
        sr <= {sr[5:0], sdi};
      end
    end
  end

endmodule
