// Sequencer testbench against a reference model

`timescale 1ns / 1ps

module eurus_seq_tb #(
  parameter int SETTLE_CYCLES = 16,
  parameter int LEAD_CYCLES   = 2
);

  localparam real   PERIOD_NS      = 50.0;
  localparam int    HANDOVER_EDGES = 4;
  localparam int    SYNC_EDGES     = 2;
  localparam int    RANDOM_CYCLES  = 4000;

  int seed = 7;

  logic CLK   = 1'b0;
  logic RST_N = 1'bx;
  logic PD    = 1'bx;
  logic FOL   = 1'bx;
  wire  EN, MODE, READY;

  // The gate netlist has the built counts and no parameters
`ifdef GATE_NETLIST
  eurus_seq dut (
`else
  eurus_seq #(
    .SETTLE_CYCLES (SETTLE_CYCLES),
    .LEAD_CYCLES   (LEAD_CYCLES)
  ) dut (
`endif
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
  // them. MODE is FOL itself until the handover edge, then the held value. Every edge compares
  // the FOL sampled SYNC_EDGES edges before with the held value. A difference first drops READY,
  // and the held value takes it once LEAD_CYCLES edges have passed since the last restart. READY
  // rises SETTLE_CYCLES edges after the last restart when no difference is left. Inputs change
  // only while CLK is low or stopped, so every edge sees settled inputs.
  int edges;
  bit fol_at[$];
  bit held_mode;
  bit settled;
  int restart_edge;

  function automatic bit model_en();
    return !PD && RST_N;
  endfunction

  function automatic bit model_running();
    return model_en() && edges >= HANDOVER_EDGES;
  endfunction

  function automatic bit model_mode();
    return model_running() ? held_mode : FOL;
  endfunction

  function automatic bit model_ready();
    return model_running() && settled && FOL == model_mode();
  endfunction

  always @(posedge CLK)
    if (model_en()) begin
      edges++;
      fol_at.push_back(FOL);
      if (edges == HANDOVER_EDGES) begin
        held_mode    = fol_at[1];
        restart_edge = edges;
      end else if (edges > HANDOVER_EDGES) begin
        if (fol_at[edges - SYNC_EDGES] != held_mode) begin
          if (settled) begin
            settled      = 1'b0;
            restart_edge = edges;
          end else if (edges - restart_edge >= LEAD_CYCLES) begin
            held_mode    = fol_at[edges - SYNC_EDGES];
            restart_edge = edges;
          end
        end else if (!settled && edges - restart_edge >= SETTLE_CYCLES) begin
          settled = 1'b1;
        end
      end
    end

  always @(PD or RST_N)
    if (!model_en()) begin
      edges   = 0;
      fol_at  = {};
      fol_at.push_back(1'b0);
      settled = 1'b0;
    end

  // Check the READY rules on their own
  // These hold for any correct sequencer whatever its exact edges: READY is never high while FOL
  // and MODE differ, MODE moves while running only after READY has been low for LEAD_CYCLES edges
  // and periods, and READY rises only SETTLE_CYCLES edges and periods after MODE last moved and
  // after EN rose. A MODE change at the instant FOL changes is FOL passed through before the
  // handover.
  int  rule_checks = 0;
  int  rule_failures = 0;
  int  ready_low_edges = 0;
  int  edges_since_mode = 0;
  int  edges_since_en = 0;
  real ready_fall_time = 0.0;
  real mode_time = 0.0;
  real fol_time = -1.0;

  task automatic rule_failure(input string text);
    rule_failures++;
    if (rule_failures <= 20) $display("rule broken at %0t: %s", $time, text);
  endtask

  always @(posedge CLK) begin
    if (READY !== 1'b0) ready_low_edges = 0;
    else                ready_low_edges++;
    edges_since_mode++;
    if (EN === 1'b1) edges_since_en++;
  end

  always @(FOL) fol_time = $realtime;

  always @(negedge EN) edges_since_en = 0;

  always @(negedge READY) begin
    ready_fall_time = $realtime;
    ready_low_edges = 0;
  end

  always @(MODE) begin
    if (EN === 1'b1 && $realtime != fol_time) begin
      rule_checks++;
      if (READY !== 1'b0 || ready_low_edges < LEAD_CYCLES ||
          $realtime - ready_fall_time < LEAD_CYCLES * PERIOD_NS - 1.0)
        rule_failure($sformatf("MODE moved %0d edges, %0.1f ns after READY fell",
                               ready_low_edges, $realtime - ready_fall_time));
    end
    edges_since_mode = 0;
    mode_time = $realtime;
  end

  always @(posedge READY) begin
    rule_checks++;
    if (edges_since_mode < SETTLE_CYCLES || $realtime - mode_time < SETTLE_CYCLES * PERIOD_NS - 1.0 ||
        edges_since_en < SETTLE_CYCLES)
      rule_failure($sformatf("READY rose %0d edges after MODE moved and %0d after EN rose",
                             edges_since_mode, edges_since_en));
  end

  task automatic check_ready_rule();
    rule_checks++;
    if (READY === 1'b1 && FOL !== MODE) rule_failure("READY high while FOL differs from MODE");
  endtask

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
    check_ready_rule();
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
    $display("sequencer testbench, settling count %0d, lead %0d, clock %0.1f ns", SETTLE_CYCLES,
             LEAD_CYCLES, PERIOD_NS);
    edges = 0;
    fol_at.push_back(1'b0);
    settled = 1'b0;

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
    wait_low(SETTLE_CYCLES + LEAD_CYCLES + 6);
    set_inputs(1'b0, 1'b1, 1'b0);
    wait_low(SETTLE_CYCLES / 2);
    set_inputs(1'b0, 1'b1, 1'b1);
    wait_low(SETTLE_CYCLES + LEAD_CYCLES + 6);

    // Pulse FOL, returning before and after MODE switches
    begin_phase("FOL pulses");
    for (int width = 1; width <= SYNC_EDGES + LEAD_CYCLES + 3; width++) begin
      set_inputs(1'b0, 1'b1, !FOL);
      wait_low(width);
      set_inputs(1'b0, 1'b1, !FOL);
      wait_low(SETTLE_CYCLES + LEAD_CYCLES + 6);
    end

    // Pulse FOL again while READY is low
    begin_phase("FOL pulses while settling");
    for (int width = 1; width <= 3; width++)
      for (int gap = 1; gap <= SYNC_EDGES + LEAD_CYCLES + 3; gap++) begin
        set_inputs(1'b0, 1'b1, !FOL);
        wait_low(width);
        set_inputs(1'b0, 1'b1, !FOL);
        wait_low(gap);
        set_inputs(1'b0, 1'b1, !FOL);
        wait_low(SETTLE_CYCLES + LEAD_CYCLES + 6);
      end

    // Change FOL near the handover
    begin_phase("FOL near the handover");
    for (int edge_count = 0; edge_count <= HANDOVER_EDGES + 3; edge_count++)
      for (int width = 0; width <= 2; width++) begin
        set_inputs(1'b1, 1'b1, FOL);
        wait_low(2);
        set_inputs(1'b0, 1'b1, FOL);
        wait_low(edge_count);
        set_inputs(1'b0, 1'b1, !FOL);
        if (width) begin
          wait_low(width);
          set_inputs(1'b0, 1'b1, !FOL);
        end
        wait_low(SETTLE_CYCLES + LEAD_CYCLES + 8);
      end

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
    checks += 2 + rule_checks;
    failures += rule_failures;
    $display("MODE transitions %0d, READY transitions %0d", mode_events, ready_events);
    $display("rule checks %0d, rule failures %0d", rule_checks, rule_failures);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
