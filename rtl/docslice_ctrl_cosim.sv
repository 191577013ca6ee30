`timescale 1ns/1ps
// ============================================================================
// docslice_ctrl_cosim : docslice_ctrl as the top of an ngspice d_cosim model
// ============================================================================
// ngspice's Icarus shim (simulation = "ivlng") takes the one top-level module
// of the .vvp file, maps the d_cosim input list onto its input ports and its
// output list onto its output ports, in declaration order, MSB first. One
// input vector and one output vector keep the order plain:
//
//   d_cosim inputs  [clk rst_n test start sdi comp]           = in_v[5:0]
//   d_cosim outputs [code6 code5 .. code0 sdo done]           = out_v[8:0]
//
//   iverilog -g2012 -o build/logic/docslice_ctrl_cosim.vvp \
//            rtl/docslice_ctrl.sv rtl/docslice_ctrl_cosim.sv
//   .model mctrl d_cosim simulation="ivlng"
//   + sim_args=["$ROOT/build/logic/docslice_ctrl_cosim.vvp"]
//   actrl [clk rst_n test start sdi comp] [c6 c5 c4 c3 c2 c1 c0 sdo done] mctrl
//
// The shim drives every input to 0 when the simulation starts (rst_n = 0:
// reset) and advances Verilog time in steps of the 1 ps precision.
// ============================================================================
module docslice_ctrl_cosim #(
  parameter int SETTLE = 20
) (
  input  logic [5:0] in_v,                // {clk, rst_n, test, start, sdi, comp}
  output logic [8:0] out_v                // {code[6:0], sdo, done}
);

  logic [6:0] code;
  logic       sdo, done;

  docslice_ctrl #(.SETTLE(SETTLE)) u_ctrl (
    .clk   (in_v[5]),
    .rst_n (in_v[4]),
    .test  (in_v[3]),
    .start (in_v[2]),
    .sdi   (in_v[1]),
    .comp  (in_v[0]),
    .code  (code),
    .sdo   (sdo),
    .done  (done)
  );

  assign out_v = {code, sdo, done};

endmodule
