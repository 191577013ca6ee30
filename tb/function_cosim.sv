`timescale 1ns/1ps
// ============================================================================
// function_cosim : trim logic and tester as one d_cosim top
// ============================================================================
// The Icarus shim maps the d_cosim lists onto the ports in order, MSB first:
//   inputs  [clk comp]
//   outputs [code6 .. code0 test sar6 .. sar0 phase2 phase1 phase0]
module function_cosim (
  input  wire [1:0]  in_v,
  output wire [17:0] out_v
);

  logic       clk, comp;
  logic       rst_n, test, start, sdi, sdo, done;
  logic [6:0] code, sar_code;
  logic [2:0] phase;

  assign clk  = in_v[1];
  assign comp = in_v[0];

  docslice_ctrl #(.SETTLE(20)) u_ctrl (
    .clk, .rst_n, .test, .start, .sdi, .comp, .code, .sdo, .done
  );

  function_tester u_tester (
    .clk, .sdo, .done, .rst_n, .test, .start, .sdi, .sar_code, .phase
  );

  assign out_v = {code, test, sar_code, phase};

endmodule
