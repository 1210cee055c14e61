// Self-checking bench of the trim controller around four behavioural offset amplifiers.
`timescale 1ns/1ps
module trim_calibrator_tb;

  localparam int AMPS = 4;
  localparam int BITS = 5;
  localparam int STEPS = 7;           // two reset synchroniser cycles and five decisions
  localparam real STEP_MV = 2.0;      // trim step, (2c - 31) units of 1 mV

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [AMPS-1:0] decision = '0;
  logic [AMPS*BITS-1:0] trim;
  logic cal, cal_done, cal_clk;

  real offset_mv [AMPS];
  int failures = 0;
  int checks = 0;

  // CASES
  // Six fixed sets (balanced, range edges, out of range, single steps, mixed, step boundaries), then six drawn with sigma 8 mV
  localparam int CASES = 12;
  localparam int FIXED = 6;
  real case_mv [CASES*AMPS];
  real fixed_mv [FIXED*AMPS] = '{
    0.0, 0.5, -0.5, 1.0,
    31.0, -31.0, 30.9, -30.9,
    45.0, -45.0, 100.0, -100.0,
    1.0, -1.0, 3.0, -3.0,
    7.3, -12.6, 18.1, -24.9,
    -8.0, 8.0, 16.0, -16.0};

  // CLOCK AND GATE
  // CAL_CLK is CLK gated by CAL, as the timing control makes it
  always #10 clk = ~clk;
  assign cal_clk = clk & cal;

  trim_calibrator dut (
    .cal_clk  (cal_clk),
    .rst_n    (rst_n),
    .decision (decision),
    .trim     (trim),
    .cal      (cal),
    .cal_done (cal_done)
  );

  // AMPLIFIER MODEL
  // Each amplifier decides on the rising edge and holds its decision while SAE is low.
  function automatic int code_of(int amp);
    return trim[amp*BITS +: BITS];
  endfunction

  function automatic real correction_mv(int code);
    return (2.0 * code - 31.0) * STEP_MV / 2.0;
  endfunction

  always @(posedge clk)
    for (int amp = 0; amp < AMPS; amp++)
      decision[amp] <= offset_mv[amp] > correction_mv(code_of(amp));

  // EXPECTED RESULT
  // The amplifier is monotonic in the code, so the search must land on the number of codes above 0 that it still leans to DL at.
  function automatic int expected_code(real offset);
    int count = 0;
    for (int code = 1; code < 32; code++)
      if (offset > correction_mv(code))
        count++;
    return count;
  endfunction

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // ONE CALIBRATION
  task automatic calibrate(input int index);
    int cycles;
    for (int amp = 0; amp < AMPS; amp++)
      offset_mv[amp] = case_mv[index*AMPS + amp];
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check(cal === 1'b1 && cal_done === 1'b0, "cal high and cal_done low in reset");
    for (int amp = 0; amp < AMPS; amp++)
      check(code_of(amp) === 5'b10000, $sformatf("amplifier %0d at mid code in reset", amp));

    @(posedge clk);
    #2 rst_n = 1'b1;
    cycles = 0;
    while (!cal_done && cycles < 40) begin
      @(posedge clk);
      cycles++;
      #1 check((^{trim, cal, cal_done}) !== 1'bx, "no unknown output during calibration");
    end
    check(cycles == STEPS, $sformatf("calibration took %0d cycles, expected %0d", cycles, STEPS));
    check(cal === 1'b0 && cal_done === 1'b1, "cal low and cal_done high at the end");

    for (int amp = 0; amp < AMPS; amp++) begin
      real residual;
      residual = offset_mv[amp] - correction_mv(code_of(amp));
      check(code_of(amp) == expected_code(offset_mv[amp]),
            $sformatf("amplifier %0d, offset %0.3f mV: code %0d, expected %0d", amp, offset_mv[amp],
                      code_of(amp), expected_code(offset_mv[amp])));
      if (offset_mv[amp] > correction_mv(0) && offset_mv[amp] <= correction_mv(31) + STEP_MV)
        check(residual > 0.0 && residual <= STEP_MV,
              $sformatf("amplifier %0d residual %0.3f mV outside one step", amp, residual));
    end
  endtask

  // HELD AFTER CALIBRATION
  // Decisions still arrive during reads, and must no longer move a trim.
  task automatic check_held();
    logic [AMPS*BITS-1:0] final_trim;
    final_trim = trim;
    for (int amp = 0; amp < AMPS; amp++)
      offset_mv[amp] = -offset_mv[amp];
    repeat (10) @(posedge clk);
    #1 check(trim === final_trim && cal === 1'b0 && cal_done === 1'b1, "trims held after calibration");
  endtask

  // RUN
  initial begin
    static int seed = 7;
    for (int index = 0; index < CASES*AMPS; index++)
      case_mv[index] = index < FIXED*AMPS ? fixed_mv[index] : $itor($dist_normal(seed, 0, 8000)) / 1000.0;

    for (int index = 0; index < CASES; index++) begin
      calibrate(index);
      check_held();
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
