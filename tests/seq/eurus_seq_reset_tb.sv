// Sequencer reset test

`timescale 1ns / 1ps

module eurus_seq_reset_tb;

  localparam real PERIOD_NS     = 50.0;
  localparam int  RESET_CYCLES  = 4;
  localparam int  WATCH_CYCLES  = 40;

  logic CLK   = 1'b0;
  logic RST_N = 1'bx;
  logic PD    = 1'bx;
  logic FOL   = 1'bx;
  wire  EN, MODE, READY;

  eurus_seq dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .PD    (PD),
    .FOL   (FOL),
    .EN    (EN),
    .MODE  (MODE),
    .READY (READY)
  );

  int  checks          = 0;
  int  unknown_outputs = 0;
  bit  clock_on        = 1'b0;
  bit  fol_level;

  always begin
    #(PERIOD_NS / 2);
    if (clock_on) CLK = ~CLK;
  end

  // Sample every output
  // Each output is tested alone, because Icarus flags a concatenation of known wires as unknown.
  task automatic sample(input string where);
    int unknown;
    unknown = $isunknown(EN) + $isunknown(MODE) + $isunknown(READY);
    checks += 3;
    if (unknown) begin
      unknown_outputs += unknown;
      if (unknown_outputs <= 10)
        $display("unknown output at %0t (%s): EN %b MODE %b READY %b", $time, where, EN, MODE,
                 READY);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 1);
    fol_level = !$test$plusargs("fol_low");
    $display("sequencer reset test, FOL %b, every register unknown", fol_level);

    // Assert reset with the clock stopped
    #10 RST_N = 1'b0;
    PD  = 1'b0;
    FOL = fol_level;
    #10 sample("reset, clock stopped");

    // Run the clock in reset
    clock_on = 1'b1;
    repeat (RESET_CYCLES) begin
      @(negedge CLK) #1 sample("reset, clock running");
    end

    // Release reset and watch the power-up
    #(PERIOD_NS / 4) RST_N = 1'b1;
    #1 sample("release");
    repeat (WATCH_CYCLES) begin
      @(posedge CLK) #1 sample("power-up, clock high");
      @(negedge CLK) #1 sample("power-up, clock low");
    end
    if (READY !== 1'b1) $display("note: READY is %b at the end of the watch", READY);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
