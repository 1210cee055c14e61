// Bench stand-in for the trim controller once calibration has ended, for ngspice's d_cosim: every
// trim holds CODE, CAL is low and CAL_DONE high, whatever its inputs do. The temperature drift
// bench (secalis/temperature_drift.py) compiles it with the code that a calibration at another
// temperature ended on.
`timescale 1ps/1ps
module trim_hold_cosim #(
  parameter int CODE = 16
) (
  input  logic [5:0]  inputs,   // {decision[3:0], rst_n, cal_clk}, as trim_calibrator_cosim
  output logic [21:0] outputs   // {cal_done, cal, trim[19:0]}
);

  localparam logic [4:0] TRIM = CODE[4:0];

  // Set at the start, and again at each falling clock edge, as the controller's registers act
  initial outputs = {1'b1, 1'b0, {4{TRIM}}};
  always @(negedge inputs[0])
    outputs <= {1'b1, 1'b0, {4{TRIM}}};

endmodule
