// -----------------------------------------------------------------------------
// luzem_control.sv  LUZEM conversion control
// -----------------------------------------------------------------------------

module luzem_control (
  input  logic        CLK,
  input  logic        RESET_N,
  input  logic        ARM,
  input  logic [7:0]  CONFIG,
  input  logic        STOPPED,
  input  logic [71:0] TAP,
  output logic        ENABLE,
  output logic        SCLK,
  output logic        SDO,
  output logic        FRAME,
  output logic [15:0] RESULT,
  output logic        VALID
);

  localparam int STAGES = 64;

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  // RESET_N is applied at once and released on CLK
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) reset_sync <= '0;
    else          reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  logic [2:0] arm_sync;
  logic [1:0] stop_sync;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      arm_sync  <= '0;
      stop_sync <= '0;
    end else begin
      arm_sync  <= {arm_sync[1:0], ARM};
      stop_sync <= {stop_sync[0], STOPPED};
    end

  logic arm_rise, stop_seen;
  assign arm_rise  = arm_sync[1] & ~arm_sync[2];
  assign stop_seen = stop_sync[1];

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  typedef enum logic [1:0] {IDLE, FLUSH, WAIT} state_t;

  state_t     state;
  logic [1:0] flush_count;
  logic       enable_early;
  logic       run_a;
  logic       a_limit;
  logic       finish;

  assign finish = (state == WAIT) && (stop_seen || a_limit);

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      flush_count  <= '0;
      enable_early <= 1'b1;
      run_a        <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (arm_rise) begin
            state        <= FLUSH;
            flush_count  <= '0;
            enable_early <= 1'b0;
          end
        FLUSH: begin
          flush_count <= flush_count + 2'd1;
          if (flush_count == 2'd3) begin
            state        <= WAIT;
            enable_early <= 1'b1;
            run_a        <= 1'b1;
          end
        end
        default:
          if (finish) begin
            run_a <= 1'b0;
            if (CONFIG[7]) begin
              state        <= FLUSH;
              flush_count  <= '0;
              enable_early <= 1'b0;
            end else begin
              state <= IDLE;
            end
          end
      endcase
    end

  // ENABLE is retimed on either edge so that CONFIG[6] moves only the latch,
  // never the release of the counters.
  logic enable_rise, enable_fall;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) enable_rise <= 1'b1;
    else          enable_rise <= enable_early;

  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) enable_fall <= 1'b1;
    else          enable_fall <= enable_early;

  assign ENABLE = CONFIG[6] ? enable_fall : enable_rise;

  // ---------------------------------------------------------------------------
  // Counters A and B
  // ---------------------------------------------------------------------------

  // Johnson sequences: one bit changes per edge and every flip-flop sees one
  // gate, so an asynchronous capture reads one of two neighbouring counts.
  logic [STAGES-1:0] count_a, count_b;
  logic              run_b;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      count_a <= '0;
      a_limit <= 1'b0;
    end else begin
      count_a <= run_a ? {count_a[STAGES-2:0], ~count_a[STAGES-1]} : '0;

      // A = 70 with no stop ends the conversion
      a_limit <= count_a[6] & ~count_a[5];
    end

  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) begin
      run_b   <= 1'b0;
      count_b <= '0;
    end else begin
      run_b   <= run_a;
      count_b <= run_b ? {count_b[STAGES-2:0], ~count_b[STAGES-1]} : '0;
    end

  // ---------------------------------------------------------------------------
  // Capture and hand-off
  // ---------------------------------------------------------------------------

  logic [STAGES-1:0] capture_a, capture_b;

  always_ff @(posedge STOPPED or negedge RESET_N)
    if (!RESET_N) begin
      capture_a <= '0;
      capture_b <= '0;
    end else begin
      capture_a <= count_a;
      capture_b <= count_b;
    end

  logic [71:0]       tap_hold;
  logic [STAGES-1:0] a_hold, b_hold;
  logic              no_stop_hold;
  logic              handoff_toggle;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      tap_hold       <= '0;
      a_hold         <= '0;
      b_hold         <= '0;
      no_stop_hold   <= 1'b0;
      handoff_toggle <= 1'b0;
    end else if (finish) begin
      tap_hold       <= TAP;
      a_hold         <= capture_a;
      b_hold         <= capture_b;
      no_stop_hold   <= ~stop_seen;
      handoff_toggle <= ~handoff_toggle;
    end

  // ---------------------------------------------------------------------------
  // CLK/4 tick and SCLK
  // ---------------------------------------------------------------------------

  logic [1:0] divide;
  logic       tick;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) divide <= '0;
    else          divide <= divide + 2'd1;

  assign tick = (divide == 2'd3);
  assign SCLK = divide[1];

  // ---------------------------------------------------------------------------
  // Encoder and readout
  // ---------------------------------------------------------------------------

  logic [15:0] word;
  logic        word_valid;

  luzem_encoder encoder (
    .CLK        (CLK),
    .RESET_N    (reset_n),
    .TICK       (tick),
    .CONFIG     (CONFIG[6:0]),
    .TOGGLE     (handoff_toggle),
    .TAPS       (tap_hold),
    .COUNT_A    (a_hold),
    .COUNT_B    (b_hold),
    .NO_STOP    (no_stop_hold),
    .WORD       (word),
    .WORD_VALID (word_valid)
  );

  luzem_readout readout (
    .CLK        (CLK),
    .RESET_N    (reset_n),
    .TICK       (tick),
    .WORD       (word),
    .WORD_VALID (word_valid),
    .SDO        (SDO),
    .FRAME      (FRAME),
    .RESULT     (RESULT),
    .VALID      (VALID)
  );

endmodule
