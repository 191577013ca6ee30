`timescale 1ns/1ps
// ============================================================================
// function_cosim : d_cosim top of the function bench (bench side)
// ============================================================================
// docslice_ctrl (SETTLE = 20) and the tester of tb/function_tester.sv, which
// drives the product's rst_n, test, start and sdi pins and reads sdo and done.
// ngspice's Icarus shim maps d_cosim lists MSB first onto one input vector
// and one output vector:
//
//   inputs  [clk comp]                                          = in_v[1:0]
//   outputs [code6..code0 test sar6..sar0 ph2 ph1 ph0]          = out_v[17:0]
//     out_v[17:11] code[6:0]  to the DAC (through dac_bridge and hd buffers)
//     out_v[10]    test       to the test switches
//     out_v[9:3]   sar_code   code shifted out on sdo after the search
//     out_v[2:0]   phase      0 reset, 1 search, 2 captured, 3+k window k,
//                             6 past the last window
//
//   iverilog -g2012 -o build/logic/function_cosim.vvp rtl/docslice_ctrl.sv \
//            tb/function_tester.sv tb/function_cosim.sv
//   .model mfun d_cosim simulation="ivlng"
//   + sim_args=["$ROOT/build/logic/function_cosim.vvp"]
//   afun [clk comp] [c6 c5 c4 c3 c2 c1 c0 test s6 s5 s4 s3 s2 s1 s0 p2 p1 p0] mfun
// ============================================================================
module function_cosim (
  input  logic [1:0]  in_v,               // {clk, comp}
  output logic [17:0] out_v               // {code[6:0], test, sar_code[6:0], phase[2:0]}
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
