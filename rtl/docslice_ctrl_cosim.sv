`timescale 1ns/1ps
// ============================================================================
// docslice_ctrl_cosim : docslice_ctrl wrapped for ngspice d_cosim
// ============================================================================
// The Icarus shim maps the d_cosim lists onto the top's ports in order, MSB
// first, so one input and one output vector keep the mapping plain:
//   inputs  [clk rst_n test start sdi comp]
//   outputs [code6 .. code0 sdo done]
module docslice_ctrl_cosim #(
  parameter int SETTLE = 20
) (
  input  wire [5:0] in_v,
  output wire [8:0] out_v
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
