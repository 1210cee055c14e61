// The controller behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ps/1ps
module trim_calibrator_cosim (
  input  logic [5:0]  inputs,   // {decision[3:0], rst_n, cal_clk}
  output logic [21:0] outputs   // {cal_done, cal, trim[19:0]}
);

  trim_calibrator controller (
    .cal_clk  (inputs[0]),
    .rst_n    (inputs[1]),
    .decision (inputs[5:2]),
    .trim     (outputs[19:0]),
    .cal      (outputs[20]),
    .cal_done (outputs[21])
  );

endmodule
