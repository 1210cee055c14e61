// Successive-approximation search of the four sense amplifier trims at power-up.
`timescale 1ns/1ps
module trim_calibrator #(
  parameter int AMPS = 4,
  parameter int BITS = 5,
  parameter int SYNC = 2,     // reset synchroniser stages, at least 2
  parameter int SETTLE = 0    // further cycles with CAL high before the first decision
) (
  input  logic                 cal_clk,   // CLK gated by cal, acts on its falling edge
  input  logic                 rst_n,     // asynchronous; its release is synchronised
  input  logic [AMPS-1:0]      decision,  // latched amplifier outputs, 1 when DL > DLB
  output logic [AMPS*BITS-1:0] trim,      // bit k of amplifier b at b*BITS + k
  output logic                 cal,
  output logic                 cal_done
);

  localparam int STEPS = SETTLE + BITS;

  logic [$clog2(STEPS+1)-1:0] step;
  logic [BITS-1:0]            code [AMPS];
  logic [BITS-1:0]            test_bit;
  logic [SYNC-1:0]            rst_sync;
  logic                       reset_n;

  // RESET SYNCHRONISER
  // RST_N clears the controller at once, and its release reaches the registers SYNC falling
  // edges later, so a release near an edge can leave only the first stage metastable, with a
  // cycle to resolve. CAL is high in reset, so CAL_CLK runs through those cycles, and they are
  // also the amplifiers' two cycles with CAL high before the first decision.
  always_ff @(negedge cal_clk or negedge rst_n) begin
    if (!rst_n)
      rst_sync <= '0;
    else
      rst_sync <= {rst_sync[SYNC-2:0], 1'b1};
  end

  assign reset_n = rst_sync[SYNC-1];

  // STEP COUNTER
  always_ff @(negedge cal_clk or negedge reset_n) begin
    if (!reset_n) begin
      step     <= '0;
      cal      <= 1'b1;
      cal_done <= 1'b0;
    end else if (cal) begin
      step <= step + 1'b1;
      if (step == STEPS - 1) begin
        cal      <= 1'b0;
        cal_done <= 1'b1;
      end
    end
  end

  // Bit under test: BITS-1 at the first decision, down to 0 at the last
  always_comb begin
    test_bit = '0;
    if (step >= SETTLE)
      test_bit[BITS-1 - (step - SETTLE)] = 1'b1;
  end

  // SEARCH
  // A decision of 1 means the amplifier still leans to DL, so the bit stays set.
  for (genvar amp = 0; amp < AMPS; amp++) begin : search
    always_ff @(negedge cal_clk or negedge reset_n) begin
      if (!reset_n)
        code[amp] <= 1'b1 << (BITS - 1);
      else if (cal && step >= SETTLE) begin
        if (!decision[amp])
          code[amp] <= (code[amp] & ~test_bit) | (test_bit >> 1);
        else
          code[amp] <= code[amp] | (test_bit >> 1);
      end
    end

    assign trim[amp*BITS +: BITS] = code[amp];
  end

endmodule
