// Reset test of the trim controller, which counts every output bit found unknown from the first reset on.
`timescale 1ns/1ps
module trim_calibrator_reset_tb;

  localparam int AMPS = 4;
  localparam int BITS = 5;
  localparam int OUTPUTS = AMPS*BITS + 2;
  localparam int HALF_PS = 10000;     // 50 MHz, as in the macro bench
  localparam int LONGEST = 20;        // cycles allowed for one search, seven needed

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic armed = 1'b0;                 // set at the first reset assertion
  logic [AMPS-1:0] decision = '0;
  logic [AMPS*BITS-1:0] trim;
  logic cal, cal_done, cal_clk;

  int seed = 11;
  int sample_times = 0;
  int unknown_outputs = 0;
  int cases = 0;
  int calibrations = 0;

  // Release and assertion offsets from a clock edge, in ps
  int near_ps [11] = '{-9000, -2000, -100, -10, -1, 0, 1, 10, 100, 2000, 9000};
  int edge_ps [5] = '{-1, 0, 1, 10, 100};

  // Start of a reset pulse after a falling edge (just after it, low phase, high phase), and its width, in ps
  int start_ps [3] = '{1, 5000, 15000};
  int width_ps [4] = '{1, 3000, 25000, 45000};

  // CLOCK AND GATE
  // CAL_CLK is CLK gated by CAL, as the timing control makes it.
  always #(HALF_PS / 1000.0) clk = ~clk;
  assign cal_clk = clk & cal;

  trim_calibrator dut (
    .cal_clk  (cal_clk),
    .rst_n    (rst_n),
    .decision (decision),
    .trim     (trim),
    .cal      (cal),
    .cal_done (cal_done)
  );

  // DECISIONS
  // Seeded random decisions, so that the search takes a new path in every case
  always @(posedge clk)
    decision <= $random(seed);

  // SAMPLING
  // Every output bit is read 1 ps after each clock and reset edge, once the nonblocking updates
  // of that edge have landed. Each edge has its own process, so that a 1 ps reset pulse is not
  // missed while another sample waits.
  task automatic sample(input string edge_name);
    logic [OUTPUTS-1:0] outputs;
    if (!armed)
      return;
    outputs = {cal_done, cal, trim};
    sample_times++;
    for (int index = 0; index < OUTPUTS; index++)
      if ($isunknown(outputs[index])) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("unknown %s at %0t ps after %s", output_name(index), $realtime, edge_name);
      end
  endtask

  function automatic string output_name(int index);
    if (index == AMPS*BITS + 1)
      return "cal_done";
    if (index == AMPS*BITS)
      return "cal";
    return $sformatf("trim[%0d]", index);
  endfunction

  always @(posedge clk) #0.001 sample("CLK rising");
  always @(negedge clk) #0.001 sample("CLK falling");
  always @(posedge rst_n) #0.001 sample("release");
  always @(negedge rst_n) #0.001 sample("reset");

  // STEPS
  task automatic wait_ps(input int delay_ps);
    #(delay_ps / 1000.0);
  endtask

  // Release just before, at or just after a falling edge of CLK, which CAL_CLK follows in reset
  task automatic release_near_fall(input int offset_ps);
    @(posedge clk);
    wait_ps(HALF_PS + offset_ps);
    rst_n = 1'b1;
  endtask

  task automatic assert_near(input bit falling, input int offset_ps);
    if (falling)
      @(posedge clk);
    else
      @(negedge clk);
    wait_ps(HALF_PS + offset_ps);
    rst_n = 1'b0;
  endtask

  // The search must end within LONGEST cycles, or the case did not reach its checkpoints
  task automatic finish_case();
    for (int cycle = 0; cycle < LONGEST && cal_done !== 1'b1; cycle++) begin
      @(negedge clk);
      #0.5;
    end
    cases++;
    if (cal_done === 1'b1)
      calibrations++;
    repeat (2) @(negedge clk);
  endtask

  task automatic reset_and_hold(input int cycles);
    @(negedge clk);
    #3 rst_n = 1'b0;
    repeat (cycles) @(posedge clk);
  endtask

  // RUN
  initial begin
    // Power-up without reset, where unknown outputs do not count
    repeat (2) @(posedge clk);
    #5;

    // First reset, held five cycles
    armed = 1'b1;
    rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #2 rst_n = 1'b1;
    finish_case();

    // Release near a falling edge of CAL_CLK
    foreach (near_ps[index]) begin
      reset_and_hold(2);
      release_near_fall(near_ps[index]);
      finish_case();
    end

    // Reset pulsed in mid-calibration, after each step of the search
    for (int step = 0; step < 7; step++)
      foreach (start_ps[start])
        foreach (width_ps[width]) begin
          reset_and_hold(2);
          #2 rst_n = 1'b1;
          repeat (step) @(negedge clk);
          wait_ps(start_ps[start]);
          rst_n = 1'b0;
          wait_ps(width_ps[width]);
          rst_n = 1'b1;
          finish_case();
        end

    // Reset asserted near either clock edge, in mid-calibration and after the search
    for (int settled = 0; settled < 2; settled++)
      for (int falling = 0; falling < 2; falling++)
        foreach (edge_ps[index]) begin
          reset_and_hold(2);
          #2 rst_n = 1'b1;
          if (settled)
            repeat (10) @(negedge clk);
          else
            repeat (3) @(negedge clk);
          assert_near(falling, edge_ps[index]);
          repeat (2) @(posedge clk);
          #2 rst_n = 1'b1;
          finish_case();
        end

    $display("cases = %0d", cases);
    $display("sample_times = %0d", sample_times);
    $display("output_samples = %0d", sample_times * OUTPUTS);
    $display("unknown_outputs = %0d", unknown_outputs);

    // A search that never ended leaves the cases above unchecked, unless unknowns explain it.
    if (unknown_outputs == 0 && calibrations != cases)
      $fatal(1, "%0d of %0d cases never finished the search, so they were not checked", cases - calibrations, cases);
    $finish;
  end

endmodule
