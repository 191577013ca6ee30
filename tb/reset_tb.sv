`timescale 1ns/1ps
// ============================================================================
// reset_tb : docslice_ctrl outputs after reset, with unknown inputs
// ============================================================================
// rst_n is asserted while every other input is unknown, then released with
// the inputs still unknown but the clock running. Each output bit that is
// x or z after reset, before the first clock edge and after three more, is
// counted once. Prints unknown_outputs = N.
module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       test = 1'bx, start = 1'bx, sdi = 1'bx, comp = 1'bx;
  logic [6:0] code;
  logic       sdo, done;
  int         unknown = 0;

  docslice_ctrl #(.SETTLE(20)) dut (
    .clk, .rst_n, .test, .start, .sdi, .comp, .code, .sdo, .done
  );

  // count unknown bits of all outputs
  task automatic check(input string when);
    logic [8:0] outs;
    outs = {code, sdo, done};
    for (int k = 0; k < 9; k++)
      if (outs[k] !== 1'b0 && outs[k] !== 1'b1) begin
        unknown++;
        $display("dbg unknown output bit %0d %s", k, when);
      end
  endtask

  initial begin
    #10 rst_n = 1'b0;
    #10 check("in reset, no clock yet");
    repeat (3) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
    check("in reset, clock running");
    rst_n = 1'b1;
    test = 1'b0;
    start = 1'b0;
    sdi = 1'b0;
    repeat (3) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
    check("after reset, inputs low, comp unknown");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
