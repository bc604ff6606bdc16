// Power-up sequencer

module eurus_seq #(
  parameter int SETTLE_CYCLES = 20
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic PD,
  input  logic FOL,
  output logic EN,
  output logic MODE,
  output logic READY
);

  localparam int COUNT_BITS = (SETTLE_CYCLES > 1) ? $clog2(SETTLE_CYCLES) : 1;

  logic                  gated_clock;
  logic                  run_meta;
  logic                  run;
  logic                  fol_meta;
  logic                  fol_sync;
  logic                  mode_reg;
  logic [1:0]            handover;
  logic                  running;
  logic                  mode_change;
  logic [COUNT_BITS-1:0] count;
  logic                  ready_reg;

  // Enable without the clock
  assign EN = ~PD & RST_N;

  // Gate the clock in power-down
  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clock),
    .CLK  (CLK),
    .GATE (EN)
  );

  // Synchronise the release
  always_ff @(posedge gated_clock or negedge EN)
    if (!EN) begin
      run_meta <= 1'b0;
      run      <= 1'b0;
    end else begin
      run_meta <= 1'b1;
      run      <= run_meta;
    end

  // Synchronise FOL
  // These registers have no reset, because none can hold FOL itself, and MODE does not use them
  // until two clocks after the release.
  always_ff @(posedge gated_clock) begin
    fol_meta <= FOL;
    fol_sync <= fol_meta;
    mode_reg <= fol_sync;
  end

  // Hand MODE over to the register
  // The select rises two clocks after the release, one clock after mode_reg first holds the
  // synchronised FOL, so that MODE does not move when FOL is steady.
  always_ff @(posedge gated_clock or negedge run)
    if (!run) handover <= 2'b00;
    else      handover <= {handover[0], 1'b1};

  assign running     = handover[1];
  assign mode_change = running & (fol_sync ^ mode_reg);

  // Count the settling time
  always_ff @(posedge gated_clock or negedge run)
    if (!run) begin
      count     <= '0;
      ready_reg <= 1'b0;
    end else if (mode_change) begin
      count     <= '0;
      ready_reg <= 1'b0;
    end else if (!ready_reg) begin
      if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) ready_reg <= 1'b1;
      else                                       count     <= count + 1'b1;
    end

  assign READY = ready_reg;

  // Select the mode source
  // The kit's multiplexer is placed by name because its tristate stages cannot glitch while both
  // inputs are equal, which a gate-level sum of products can.
  sg13g2_mux2_1 mode_select (
    .X  (MODE),
    .A0 (FOL),
    .A1 (mode_reg),
    .S  (running)
  );

endmodule
