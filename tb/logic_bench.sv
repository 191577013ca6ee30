`timescale 1ns/1ps
// ============================================================================
// logic_bench : self-checking tester-mode bench at three corners
// ============================================================================
// One logic_tester a corner, each on its own table (PARAMS_DIR/CORNER.txt)
// and seed, run side by side. Each prints its summary; the bench prints the
// total as failures = N. A missing table stops the run with an error.
module logic_bench #(
  parameter     PARAMS_DIR = "model/params",
  parameter int CASES      = 300
) ();

  int   failures_tt, failures_ss, failures_ff;
  logic finished_tt, finished_ss, finished_ff;

  logic_tester #(.CORNER("tt"), .PARAMS({PARAMS_DIR, "/tt.txt"}), .CASES(CASES), .SEED(1001))
    corner_tt (.failures(failures_tt), .finished(finished_tt));

  logic_tester #(.CORNER("ss"), .PARAMS({PARAMS_DIR, "/ss.txt"}), .CASES(CASES), .SEED(2002))
    corner_ss (.failures(failures_ss), .finished(finished_ss));

  logic_tester #(.CORNER("ff"), .PARAMS({PARAMS_DIR, "/ff.txt"}), .CASES(CASES), .SEED(3003))
    corner_ff (.failures(failures_ff), .finished(finished_ff));

  initial begin
    wait (finished_tt === 1'b1 && finished_ss === 1'b1 && finished_ff === 1'b1);
    $display("failures = %0d", failures_tt + failures_ss + failures_ff);
    $finish;
  end

endmodule
