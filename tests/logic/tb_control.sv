// -----------------------------------------------------------------------------
// tb_control.sv  luzem_control against a behavioural line and latch
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module tb_control;

  // ---------------------------------------------------------------------------
  // Settings, all in ps unless named otherwise
  // ---------------------------------------------------------------------------

  real period     = 1000.0;
  real duty       = 0.5;
  real bin        = 45.0;
  real line_delay = 200.0;   // CLK pin to tap 0
  real latency    = 450.0;   // CLK pin to the counters
  real capture    = 100.0;   // freeze to capture
  real hold_delay = 300.0;   // freeze to TAP valid
  real first      = 300.0;   // first stop after E0 reaches tap 0
  real step       = 37.0;
  int  count      = 20;
  int  stride     = 1;       // visits offsets in the order i*stride mod count
  int  settings   = 0;       // CONFIG
  int  delta      = -1;      // CONFIG[5:0], or -1 to compute it from the delays
  int  no_stop    = 0;       // conversions without a stop edge
  int  serial     = 0;       // also check every SDO frame

  // ---------------------------------------------------------------------------
  // Design under test
  // ---------------------------------------------------------------------------

  logic        clk_pin = 1'b0, clk_logic = 1'b0;
  logic        reset_n = 1'b0, arm = 1'b0, stopped = 1'b0;
  logic [71:0] tap = '0;
  logic [7:0]  config_bits = '0;
  wire         enable, sclk, sdo, frame, valid;
  wire  [15:0] result;

  luzem_control dut (
    .CLK     (clk_logic),
    .RESET_N (reset_n),
    .ARM     (arm),
    .CONFIG  (config_bits),
    .STOPPED (stopped),
    .TAP     (tap),
    .ENABLE  (enable),
    .SCLK    (sclk),
    .SDO     (sdo),
    .FRAME   (frame),
    .RESULT  (result),
    .VALID   (valid)
  );

  // ---------------------------------------------------------------------------
  // Clock at the pin and at the counters
  // ---------------------------------------------------------------------------

  initial begin
    #(period);
    forever begin
      clk_pin = 1'b1;
      #(duty * period);
      clk_pin = 1'b0;
      #((1.0 - duty) * period);
    end
  end

  always @(clk_pin) clk_logic <= #(latency) clk_pin;

  // ---------------------------------------------------------------------------
  // Line and stop latch
  // ---------------------------------------------------------------------------

  // clock level at the pin at time T, rising edges at whole periods
  function automatic logic level(input real t);
    real phase;
    phase = t / period - $floor(t / period);
    return phase < duty;
  endfunction

  task automatic freeze;
    logic [71:0] frozen;
    real now;
    now = $realtime;
    for (int k = 0; k < 72; k++) frozen[k] = level(now - line_delay - k * bin);
    fork
      begin #(capture);    stopped = 1'b1; end
      begin #(hold_delay); tap     = frozen; end
    join_none
  endtask

  always @(negedge enable) begin
    #(200.0);
    stopped = 1'b0;
    tap     = '0;
  end

  // ---------------------------------------------------------------------------
  // Expected results
  // ---------------------------------------------------------------------------

  logic [15:0] expected [$];
  real         expected_offset [$];
  real         e0_offset [$];
  int          failures  = 0;
  int          checked   = 0;
  logic [15:0] words [$];

  function automatic logic [15:0] known_answer(input real offset);
    int coarse, fine;
    coarse = $rtoi($floor(offset / period)) + 1;
    fine   = $rtoi($floor((offset - (coarse - 1) * period) / bin)) + 1;
    if (coarse > 63) return {3'b100, 6'd63, 7'(fine)};
    return {3'b000, 6'(coarse), 7'(fine)};
  endfunction

  always @(posedge clk_logic) if (valid && expected.size() == 0) begin
    failures++;
    $display("FAIL result %h with no conversion pending", result);
  end else if (valid) begin
    logic [15:0] want;
    real offset, after_e0;
    want         = expected.pop_front();
    offset       = expected_offset.pop_front();
    after_e0 = e0_offset.pop_front();
    words.push_back(result);
    checked++;
    if (want[15]) begin
      if (result[15] !== 1'b1) begin
        failures++;
        $display("FAIL offset %8.1f ps: want OVERFLOW, got %b %b %b %0d %0d", offset,
                 result[15], result[14], result[13], result[12:7], result[6:0]);
      end
    end else begin
      if (result[15] !== 1'b0 || result[13] !== 1'b0 || result[12:7] !== want[12:7] || result[6:0] !== want[6:0]) begin
        failures++;
        $display("FAIL offset %8.1f ps: want COARSE %0d FINE %0d, got flags %b COARSE %0d FINE %0d",
                 offset, want[12:7], want[6:0], result[15:13], result[12:7], result[6:0]);
      end
      if (after_e0 > period * 9.0 / 8.0 + 60.0 && result[14] !== 1'b0) begin
        failures++;
        $display("FAIL offset %8.1f ps: NEAR_START at %0.1f ps after E0", offset, after_e0);
      end
      if (after_e0 < period * 9.0 / 8.0 - 60.0 && result[14] !== 1'b1) begin
        failures++;
        $display("FAIL offset %8.1f ps: no NEAR_START at %0.1f ps after E0", offset, after_e0);
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Serial frames against the parallel words
  // ---------------------------------------------------------------------------

  logic [15:0] frame_bits;
  int          frame_length = 0;
  int          frames = 0;
  int          word_index = 0;

  always @(posedge sclk) begin
    if (frame) begin
      frame_bits = {frame_bits[14:0], sdo};
      frame_length++;
      if (frame_length == 16) begin
        frames++;
        if (frame_bits[15:13] == 3'b111 && frame_bits[6:0] == 7'h7f) begin
          word_index += frame_bits[12:7];
        end else if (word_index >= words.size() || frame_bits !== words[word_index]) begin
          failures++;
          $display("FAIL frame %0d: %h, want %h", frames, frame_bits,
                   word_index < words.size() ? words[word_index] : 16'hxxxx);
          word_index++;
        end else begin
          word_index++;
        end
      end
    end else begin
      if (frame_length != 0 && frame_length != 16) begin
        failures++;
        $display("FAIL frame of %0d bits", frame_length);
      end
      frame_length = 0;
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  real arm_edge;

  task automatic arm_pulse;
    @(posedge clk_logic);
    #(period * 0.3);
    arm = 1'b1;
    @(posedge clk_logic);
    arm_edge = $realtime;
    repeat (3) @(posedge clk_logic);
    #(period * 0.3);
    arm = 1'b0;
  endtask

  initial begin
    real enable_time, e0_logic, e0_pin, offset, after_e0, stop_time;
    int  continuous, slot;

    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("duty=%f", duty));
    void'($value$plusargs("bin=%f", bin));
    void'($value$plusargs("line_delay=%f", line_delay));
    void'($value$plusargs("latency=%f", latency));
    void'($value$plusargs("capture=%f", capture));
    void'($value$plusargs("first=%f", first));
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("count=%d", count));
    void'($value$plusargs("stride=%d", stride));
    void'($value$plusargs("config=%d", settings));
    void'($value$plusargs("delta=%d", delta));
    void'($value$plusargs("no_stop=%d", no_stop));
    void'($value$plusargs("serial=%d", serial));

    // latency of the counters after the clock edge reaches tap 0, seen at capture
    if (delta < 0)
      delta = $rtoi($floor(64.0 * (latency - line_delay - capture) / period + 0.5)) % 64;
    config_bits = 8'(settings) | 8'(delta);
    continuous  = config_bits[7];
    $display("period %0.1f duty %0.3f bin %0.1f latency %0.1f line %0.1f capture %0.1f CONFIG %b",
             period, duty, bin, latency, line_delay, capture, config_bits);

    #(5.3 * period);
    reset_n = 1'b1;
    #(3.1 * period);

    for (int i = 0; i < count; i++) begin
      slot   = (i * stride) % count;
      offset = first + slot * step;

      if (!continuous || i == 0) begin
        fork arm_pulse; join_none
      end
      @(posedge enable);
      enable_time = $realtime;

      // E0 at the counters, then at the pin
      if (config_bits[6]) e0_logic = enable_time + (1.0 - duty) * period;
      else                e0_logic = enable_time;
      e0_pin = e0_logic - latency;

      if (!continuous || i == 0) begin
        real want_e0;
        want_e0 = arm_edge + 7.0 * period;
        if (e0_logic < want_e0 - 1.0 || e0_logic > want_e0 + 1.0) begin
          failures++;
          $display("FAIL E0 at %0.1f ps, want ARM edge + 7 cycles (%0.1f ps)", e0_logic, want_e0);
        end
      end

      // NEAR_START is judged from the freeze time after E0
      after_e0 = offset + (config_bits[6] ? period / 2.0 : 0.0);

      if (no_stop) begin
        expected.push_back({3'b101, 6'd63, 7'd0});
        expected_offset.push_back(-1.0);
        e0_offset.push_back(1.0e9);
        if (i == count - 1) config_bits[7] = 1'b0;
        if (continuous && i != count - 1) @(negedge enable);
        else repeat (80) @(posedge clk_logic);
      end else begin
        stop_time = e0_pin + line_delay + offset;
        if (stop_time < $realtime) begin
          failures++;
          $display("FAIL stop at %0.1f ps comes before ENABLE", offset);
        end else begin
          #(stop_time - $realtime);
        end
        if (enable !== 1'b1) begin
          failures++;
          $display("FAIL stop at %0.1f ps with ENABLE low", offset);
        end
        freeze;
        if (i == count - 1) config_bits[7] = 1'b0;
        expected.push_back(known_answer(offset));
        expected_offset.push_back(offset);
        e0_offset.push_back(after_e0);
        if (continuous && i != count - 1) @(negedge enable);
        else repeat (6) @(posedge clk_logic);
      end
    end

    repeat (40) @(posedge clk_logic);
    if (serial) repeat (800) @(posedge clk_logic);

    if (checked != count) begin
      failures += count - checked;
      $display("FAIL %0d results for %0d conversions", checked, count);
    end
    if (serial && frames == 0) begin
      failures++;
      $display("FAIL no serial frame");
    end
    if (serial && word_index != words.size()) begin
      failures++;
      $display("FAIL frames account for %0d of %0d words", word_index, words.size());
    end
    $display("conversions = %0d", checked);
    $display("frames = %0d", frames);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
