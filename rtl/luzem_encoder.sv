// -----------------------------------------------------------------------------
// luzem_encoder.sv  LUZEM tap encoder and counter selection
// -----------------------------------------------------------------------------

// Every register below loads on TICK alone and reads only registers that load
// on TICK, so the paths between them are four-cycle paths. Only the first stage
// reads the CLK-rate hand-off registers, and it copies them without logic.

module luzem_encoder (
  input  logic        CLK,
  input  logic        RESET_N,
  input  logic        TICK,
  input  logic [6:0]  CONFIG,
  input  logic        TOGGLE,
  input  logic [71:0] TAPS,
  input  logic [63:0] COUNT_A,
  input  logic [63:0] COUNT_B,
  input  logic        NO_STOP,
  output logic [15:0] WORD,
  output logic        WORD_VALID
);

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  // three-tap majority, one bubble
  function automatic logic [71:0] majority(input logic [71:0] taps);
    logic [73:0] x;
    x = {taps[71], taps, taps[0]};
    for (int k = 0; k < 72; k++)
      majority[k] = (x[k] & x[k+1]) | (x[k] & x[k+2]) | (x[k+1] & x[k+2]);
  endfunction

  // Edge k has taps k-2, k-1 at LEVEL and taps k, k+1 at the other level. Tap 0
  // is repeated below the line, so the first rising edge is found at k = 1.
  function automatic logic [71:0] edges(input logic [71:0] taps, input logic level);
    logic [73:0] x;
    x = {taps, taps[0], taps[0]};
    edges = '0;
    for (int k = 0; k < 71; k++)
      edges[k] = (x[k] == level) && (x[k+1] == level) && (x[k+2] != level) && (x[k+3] != level);
  endfunction

  // {found, index} of the lowest set bit above ABOVE (all bits for ABOVE = -1)
  function automatic logic [7:0] first_above(input logic [71:0] flags, input int above);
    first_above = '0;
    for (int k = 71; k >= 0; k--)
      if (flags[k] && k > above) first_above = {1'b1, 7'(k)};
  endfunction

  function automatic logic [6:0] johnson(input logic [63:0] stages);
    logic [7:0] ones;
    ones = '0;
    for (int k = 0; k < 64; k++) ones = ones + {7'd0, stages[k]};
    johnson = stages[63] ? 7'(8'd128 - ones) : ones[6:0];
  endfunction

  // ---------------------------------------------------------------------------
  // Stage 1, copy
  // ---------------------------------------------------------------------------

  logic        seen, s1_valid, s1_no_stop;
  logic [71:0] s1_taps;
  logic [63:0] s1_a, s1_b;

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      seen       <= 1'b0;
      s1_valid   <= 1'b0;
      s1_no_stop <= 1'b0;
      s1_taps    <= '0;
      s1_a       <= '0;
      s1_b       <= '0;
    end else if (TICK) begin
      seen     <= TOGGLE;
      s1_valid <= TOGGLE != seen;
      if (TOGGLE != seen) begin
        s1_no_stop <= NO_STOP;
        s1_taps    <= TAPS;
        s1_a       <= COUNT_A;
        s1_b       <= COUNT_B;
      end
    end

  // ---------------------------------------------------------------------------
  // Stage 2, edges and counts
  // ---------------------------------------------------------------------------

  logic [71:0] filtered, rising, falling;
  logic [7:0]  rise_first, rise_second, fall_first, fall_second;

  always_comb begin
    filtered    = majority(s1_taps);
    rising      = edges(filtered, 1'b1);
    falling     = edges(filtered, 1'b0);
    rise_first  = first_above(rising, -1);
    fall_first  = first_above(falling, -1);
    rise_second = first_above(rising, int'(rise_first[6:0]));
    fall_second = first_above(falling, int'(fall_first[6:0]));
  end

  logic       s2_valid, s2_no_stop;
  logic [7:0] s2_rise, s2_rise2, s2_fall, s2_fall2;
  logic [6:0] s2_a, s2_b;

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      s2_valid   <= 1'b0;
      s2_no_stop <= 1'b0;
      s2_rise    <= '0;
      s2_rise2   <= '0;
      s2_fall    <= '0;
      s2_fall2   <= '0;
      s2_a       <= '0;
      s2_b       <= '0;
    end else if (TICK) begin
      s2_valid   <= s1_valid;
      s2_no_stop <= s1_no_stop;
      s2_rise    <= rise_first;
      s2_rise2   <= rise_second;
      s2_fall    <= fall_first;
      s2_fall2   <= fall_second;
      s2_a       <= johnson(s1_a);
      s2_b       <= johnson(s1_b);
    end

  // ---------------------------------------------------------------------------
  // Stage 3, period and latency in taps
  // ---------------------------------------------------------------------------

  // Times are kept in 1/128 tap. two_periods comes from full periods where the
  // line holds one. Otherwise the last full-period figure is used, and only
  // before the first one the half period between the newest edges, which
  // carries the duty error of CLK.
  logic [9:0]  period_rise, period_fall, half_period, two_periods;
  logic [9:0]  learned_periods;
  logic        learned;
  logic [16:0] latency;

  always_comb begin
    period_rise = 10'(s2_rise2[6:0]) - 10'(s2_rise[6:0]);
    period_fall = 10'(s2_fall2[6:0]) - 10'(s2_fall[6:0]);
    half_period = (s2_rise[6:0] > s2_fall[6:0]) ? 10'(s2_rise[6:0]) - 10'(s2_fall[6:0])
                                                : 10'(s2_fall[6:0]) - 10'(s2_rise[6:0]);
    case ({s2_rise2[7], s2_fall2[7]})
      2'b11:   two_periods = period_rise + period_fall;
      2'b10:   two_periods = period_rise << 1;
      2'b01:   two_periods = period_fall << 1;
      default: two_periods = learned ? learned_periods : half_period << 2;
    endcase
    latency = 17'(CONFIG[5:0]) * 17'(two_periods);
  end

  logic        s3_valid, s3_no_stop, s3_edges;
  logic [6:0]  s3_rise, s3_fall, s3_a, s3_b;
  logic [16:0] s3_period, s3_latency;

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      s3_valid   <= 1'b0;
      s3_no_stop <= 1'b0;
      s3_edges   <= 1'b0;
      s3_rise    <= '0;
      s3_fall    <= '0;
      s3_a       <= '0;
      s3_b       <= '0;
      s3_period  <= '0;
      s3_latency <= '0;
      learned         <= 1'b0;
      learned_periods <= '0;
    end else if (TICK) begin
      if (s2_valid && (s2_rise2[7] || s2_fall2[7])) begin
        learned         <= 1'b1;
        learned_periods <= two_periods;
      end
      s3_valid   <= s2_valid;
      s3_no_stop <= s2_no_stop;
      s3_edges   <= s2_rise[7] & s2_fall[7];
      s3_rise    <= s2_rise[6:0];
      s3_fall    <= s2_fall[6:0];
      s3_a       <= s2_a;
      s3_b       <= s2_b;
      s3_period  <= 17'(two_periods) << 6;
      s3_latency <= latency;
    end

  // ---------------------------------------------------------------------------
  // Stage 4, counter choice and result word
  // ---------------------------------------------------------------------------

  // A changes one latency after a rising edge reaches tap 0 and B one latency
  // after a falling edge. The counter whose change lies farther from the stop,
  // modulo the period, is read and corrected to the count of the FINE edge.
  logic [15:0] word_next;

  always_comb begin
    int  period, since_rise, since_fall, from_a, from_b, distance_a, distance_b;
    int  coarse_a, coarse_b, coarse, after_e0;
    logic overflow, near_start;

    period     = int'(s3_period);

    // an edge at tap k passed tap 0 between k - 1 and k bins ago, so take k - 0.5
    since_rise = int'(s3_rise) * 128 - 64;
    since_fall = int'(s3_fall) * 128 - 64;

    from_a = since_rise - int'(s3_latency);
    from_b = since_fall - int'(s3_latency);
    if (from_a < 0)       from_a = from_a + period;
    if (from_a >= period) from_a = from_a - period;
    if (from_b < 0)       from_b = from_b + period;
    if (from_b >= period) from_b = from_b - period;
    distance_a = (from_a < period - from_a) ? from_a : period - from_a;
    distance_b = (from_b < period - from_b) ? from_b : period - from_b;

    coarse_a = int'(s3_a) + ((since_rise < int'(s3_latency)) ? 1 : 0);
    coarse_b = int'(s3_b) + ((since_fall < int'(s3_latency)) ? 1 : 0)
                          + ((s3_fall > s3_rise) ? 1 : 0);
    coarse   = (distance_a >= distance_b) ? coarse_a : coarse_b;

    // freeze time after E0, in 1/128 tap
    after_e0 = (coarse - 1) * period + since_rise + (CONFIG[6] ? period / 2 : 0);

    // A stop already at the stop latch when ENABLE arms it freezes the line one
    // latch-to-RUN delay after arming, up to 0.93 T after E0 in the arming
    // bench, so the window reaches 9T/8. That holds only while ENABLE reaches
    // the stop tree in time, a limit on the implementation.
    overflow   = coarse > 63;
    near_start = !overflow && coarse <= 2 && after_e0 < period * 9 / 8;

    if (s3_no_stop)
      word_next = {3'b101, 6'd63, 7'd0};
    else if (!s3_edges)
      word_next = {s3_a > 7'd63, 2'b01, (s3_a > 7'd63) ? 6'd63 : s3_a[5:0], s3_rise};
    else
      word_next = {overflow, near_start, 1'b0, overflow ? 6'd63 : 6'(coarse), s3_rise};
  end

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      WORD       <= '0;
      WORD_VALID <= 1'b0;
    end else if (TICK) begin
      WORD       <= word_next;
      WORD_VALID <= s3_valid;
    end

endmodule
