// Sequencer testbench against a reference model

`timescale 1ns / 1ps

module eurus_seq_tb;

  localparam int    SETTLE_CYCLES  = 20;
  localparam real   PERIOD_NS      = 50.0;
  localparam int    RELEASE_EDGES  = 2;
  localparam int    HANDOVER_EDGES = 4;
  localparam int    MODE_LAG_EDGES = 2;
  localparam int    RANDOM_CYCLES  = 4000;

  int seed = 7;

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

  // Clock with a stop
  bit clock_on = 1'b1;
  always begin
    #(PERIOD_NS / 2);
    if (clock_on) CLK = ~CLK;
  end

  // Reference model
  // The model counts CLK rising edges since EN last rose and keeps the FOL sampled at each of
  // them. Once running, MODE shows the FOL sampled two edges before, and every change of that
  // value restarts the count. Inputs change only while CLK is low or stopped, so every edge sees
  // settled inputs.
  int edges;
  bit fol_at[$];
  int settle_start;

  function automatic bit model_en();
    return !PD && RST_N;
  endfunction

  function automatic bit model_mode();
    if (!model_en() || edges < HANDOVER_EDGES) return FOL;
    return fol_at[edges - MODE_LAG_EDGES];
  endfunction

  function automatic bit model_ready();
    return model_en() && edges >= RELEASE_EDGES && edges - settle_start >= SETTLE_CYCLES;
  endfunction

  always @(posedge CLK)
    if (model_en()) begin
      edges++;
      fol_at.push_back(FOL);
      if (edges > HANDOVER_EDGES && fol_at[edges - MODE_LAG_EDGES] != fol_at[edges - MODE_LAG_EDGES - 1])
        settle_start = edges;
    end

  always @(PD or RST_N)
    if (!model_en()) begin
      edges = 0;
      fol_at = {};
      fol_at.push_back(1'b0);
      settle_start = RELEASE_EDGES;
    end

  // Compare with the model
  int checks   = 0;
  int failures = 0;
  string phase = "start";

  task automatic begin_phase(input string name);
    phase = name;
    $display("testbench: %s at %0t, %0d failures so far", name, $time, failures);
  endtask

  task automatic check(input string where);
    bit expected_en, expected_mode, expected_ready;
    expected_en    = model_en();
    expected_mode  = model_mode();
    expected_ready = model_ready();
    checks++;
    if (EN !== expected_en || MODE !== expected_mode || READY !== expected_ready) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at %0t (%s, %s, edge %0d): EN %b/%b MODE %b/%b READY %b/%b",
                 $time, phase, where, edges, EN, expected_en, MODE, expected_mode,
                 READY, expected_ready);
    end
  endtask

  always @(negedge CLK) check("clock low");

  // Count transitions against the model
  // A glitch on MODE or READY shows as more transitions than the model makes.
  bit counting = 1'b0;
  int mode_events = 0, ready_events = 0, expected_mode_events = 0, expected_ready_events = 0;
  bit expected_mode_last, expected_ready_last;

  always @(MODE)  if (counting) mode_events++;
  always @(READY) if (counting) ready_events++;

  always @(CLK or PD or RST_N or FOL) begin
    #0.5;
    if (counting) begin
      if (model_mode() != expected_mode_last) expected_mode_events++;
      if (model_ready() != expected_ready_last) expected_ready_events++;
    end
    expected_mode_last  = model_mode();
    expected_ready_last = model_ready();
  end

  // Stimulus helpers
  task automatic wait_low(input int cycles);
    repeat (cycles) @(negedge CLK);
    #(PERIOD_NS / 4);
  endtask

  task automatic set_inputs(input bit pd, input bit rst_n, input bit fol);
    PD    = pd;
    RST_N = rst_n;
    FOL   = fol;
    #1 check("after input change");
  endtask

  task automatic power_up(input bit fol);
    set_inputs(1'b0, 1'b1, fol);
    wait_low(SETTLE_CYCLES + 8);
  endtask

  // Scenarios
  initial begin
    $timeformat(-9, 1, " ns", 1);
    $display("sequencer testbench, settling count %0d, clock %0.1f ns", SETTLE_CYCLES, PERIOD_NS);
    edges = 0;
    fol_at.push_back(1'b0);
    settle_start = RELEASE_EDGES;

    // Start from reset
    // The inputs start unknown and reset is asserted after time zero, because a level held from
    // time zero gives an edge-triggered reset no edge.
    begin_phase("reset");
    #(PERIOD_NS / 4) set_inputs(1'b1, 1'b0, 1'b0);
    wait_low(3);

    // Power up in both modes
    begin_phase("power-up");
    counting = 1'b1;
    power_up(1'b0);
    set_inputs(1'b1, 1'b1, 1'b0);
    wait_low(3);
    power_up(1'b1);

    // Power down and back up
    begin_phase("power-down");
    set_inputs(1'b1, 1'b1, 1'b1);
    wait_low(5);
    set_inputs(1'b1, 1'b1, 1'b0);
    wait_low(2);
    power_up(1'b0);

    // Change the mode while running
    begin_phase("mode change");
    set_inputs(1'b0, 1'b1, 1'b1);
    wait_low(SETTLE_CYCLES + 6);
    set_inputs(1'b0, 1'b1, 1'b0);
    wait_low(SETTLE_CYCLES / 2);
    set_inputs(1'b0, 1'b1, 1'b1);
    wait_low(SETTLE_CYCLES + 6);

    // Toggle PD faster than the count
    begin_phase("fast toggle");
    for (int low = 1; low <= SETTLE_CYCLES + 3; low++) begin
      set_inputs(1'b1, 1'b1, FOL);
      wait_low(1 + low % 3);
      set_inputs(1'b0, 1'b1, FOL);
      wait_low(low);
    end
    wait_low(SETTLE_CYCLES + 4);

    // Stop the clock
    begin_phase("clock stopped");
    for (int level = 0; level < 2; level++) begin
      @(negedge CLK);
      if (level) @(posedge CLK);
      #(PERIOD_NS / 4) clock_on = 1'b0;
      #100 set_inputs(1'b1, 1'b1, FOL);
      #100 set_inputs(1'b1, 1'b1, !FOL);
      #100 set_inputs(1'b0, 1'b1, FOL);
      #100 set_inputs(1'b0, 1'b1, !FOL);
      #100 set_inputs(1'b0, 1'b0, FOL);
      #100 set_inputs(1'b0, 1'b1, !FOL);
      #100 clock_on = 1'b1;
      wait_low(SETTLE_CYCLES + 8);
      #(PERIOD_NS / 4) clock_on = 1'b0;
      #100 set_inputs(1'b0, 1'b1, !FOL);
      #100 set_inputs(1'b1, 1'b1, FOL);
      #100 set_inputs(1'b0, 1'b1, FOL);
      #100 clock_on = 1'b1;
      wait_low(SETTLE_CYCLES + 8);
    end

    // Assert reset in every state
    begin_phase("reset in every state");
    for (int edge_count = 0; edge_count <= SETTLE_CYCLES + HANDOVER_EDGES + 2; edge_count++) begin
      set_inputs(1'b0, 1'b0, FOL);
      wait_low(2);
      set_inputs(1'b0, 1'b1, FOL);
      wait_low(edge_count);
    end
    wait_low(SETTLE_CYCLES + 4);
    for (int edge_count = 0; edge_count <= SETTLE_CYCLES + 2; edge_count++) begin
      set_inputs(1'b0, 1'b1, !FOL);
      wait_low(edge_count);
      set_inputs(1'b0, 1'b0, FOL);
      wait_low(2);
      set_inputs(1'b0, 1'b1, FOL);
      wait_low(SETTLE_CYCLES + 4);
    end

    // Drive random inputs
    begin_phase("random");
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      int dice;
      dice = {$random(seed)} % 100;
      if (dice < 3)       set_inputs(!PD, RST_N, FOL);
      else if (dice < 4)  set_inputs(PD, !RST_N, FOL);
      else if (dice < 10) set_inputs(PD, RST_N, !FOL);
      else if (dice < 12) set_inputs(1'b0, 1'b1, FOL);
      wait_low(1);
    end

    // Report
    if (mode_events != expected_mode_events) begin
      failures++;
      $display("MODE made %0d transitions against %0d expected", mode_events, expected_mode_events);
    end
    if (ready_events != expected_ready_events) begin
      failures++;
      $display("READY made %0d transitions against %0d expected", ready_events,
               expected_ready_events);
    end
    checks += 2;
    $display("MODE transitions %0d, READY transitions %0d", mode_events, ready_events);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
