// Power-up sequencer

module eurus_seq #(
  parameter int SETTLE_CYCLES = 16,
  parameter int LEAD_CYCLES   = 2
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic PD,
  input  logic FOL,
  output logic EN,
  output logic MODE,
  output logic READY
);

  // Check the counts
  if (SETTLE_CYCLES < 3) begin : settle_check
    $error("SETTLE_CYCLES must be at least 3");
  end
  if (LEAD_CYCLES < 1 || LEAD_CYCLES > SETTLE_CYCLES) begin : lead_check
    $error("LEAD_CYCLES must be from 1 to SETTLE_CYCLES");
  end

  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES);

  logic                  gated_clock;
  logic                  run_meta;
  logic                  run;
  logic                  fol_meta;
  logic                  fol_sync;
  logic                  mode_reg;
  logic                  running;
  logic                  pending;
  logic                  handover;
  logic                  lead_done;
  logic                  restart;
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

  // Synchronise the release and FOL
  // EN clears these registers and also feeds the release, so that no tie cell is needed. The
  // release cannot disturb fol_sync, because its input is cleared with it.
  always_ff @(posedge gated_clock or negedge EN)
    if (!EN) begin
      run_meta <= 1'b0;
      run      <= 1'b0;
      fol_meta <= 1'b0;
      fol_sync <= 1'b0;
    end else begin
      run_meta <= EN;
      run      <= run_meta;
      fol_meta <= FOL;
      fol_sync <= fol_meta;
    end

  assign pending = fol_sync ^ mode_reg;

  // Hand over, drop READY, lead and settle
  // Before the handover MODE is FOL itself and mode_reg follows the synchronised FOL. The
  // handover comes two clocks after the release and restarts the count, because MODE moves there
  // if FOL changed in the last three clocks. Once running, a new FOL value first clears ready_reg
  // and is copied to mode_reg only LEAD_CYCLES clocks later, so that READY has been low that long
  // even when FOL has already returned. The count runs on and wraps while ready_reg holds.
  assign handover  = ~running & (count == 'd1);
  assign lead_done = count >= COUNT_BITS'(LEAD_CYCLES - 1);
  assign restart   = handover | (running & pending & (ready_reg | lead_done));

  always_ff @(posedge gated_clock or negedge run)
    if (!run) begin
      running   <= 1'b0;
      count     <= '0;
      ready_reg <= 1'b0;
    end else begin
      running   <= running | handover;
      ready_reg <= running & ~restart & (ready_reg | (count == COUNT_BITS'(SETTLE_CYCLES - 1)));
      count     <= restart ? '0 : count + 1'b1;
    end

  // Switch MODE
  // mode_reg has no reset, because clearing it while the multiplexer still selects it would
  // glitch MODE.
  always_ff @(posedge gated_clock)
    if (running ? ~ready_reg & lead_done : ~handover) mode_reg <= fol_sync;

  // Hold READY low while FOL differs from MODE
  // EN takes part, so that READY is low before the reset moves the multiplexer to FOL.
  assign READY = ready_reg & EN & ~(FOL ^ MODE);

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
