// -----------------------------------------------------------------------------
// tb_logic.sv  luzem_control inside the real-number core model
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module tb_logic;

  logic        clk = 1'b0, reset_n = 1'b0, arm = 1'b0, stop = 1'b0;
  logic [7:0]  config_bits = '0;
  wire         enable, sclk, sdo, frame, valid;
  wire  [15:0] result;

  luzem_model dut (
    .CLK     (clk),
    .RESET_N (reset_n),
    .ARM     (arm),
    .CONFIG  (config_bits),
    .STOP    (stop),
    .ENABLE  (enable),
    .SCLK    (sclk),
    .SDO     (sdo),
    .FRAME   (frame),
    .RESULT  (result),
    .VALID   (valid)
  );

  // ---------------------------------------------------------------------------
  // Case settings and tallies
  // ---------------------------------------------------------------------------

  string case_name;
  real   period;
  int    delta        = 15;
  bit    inside_limit = 1'b1;    // latency within the specification's limit
  real   phase_error  = 0.0;
  int    failures     = 0;
  int    wrong_codes  = 0;
  int    printed      = 0;
  int    arming_sets  = 0;

  task automatic fail(input string message);
    failures++;
    if (printed < 20) $display("FAIL %s", message);
    printed++;
  endtask

  // ---------------------------------------------------------------------------
  // Clock at the pin, rising edges at whole periods
  // ---------------------------------------------------------------------------

  initial begin
    longint edge_number;
    wait (dut.core.loaded);
    period = dut.core.period_ps;
    edge_number = 1;
    forever begin
      #(edge_number * period - $realtime);
      clk = 1'b1;
      #(edge_number * period + period / 2.0 - $realtime);
      clk = 1'b0;
      edge_number++;
    end
  end

  // ---------------------------------------------------------------------------
  // Known answers from the line's own delays
  // ---------------------------------------------------------------------------

  function automatic real stop_delay(input real mv);
    return dut.core.comparator_delay(mv);
  endfunction

  // STOP offset from E0 at the pin that freezes the line AFTER ps after E0
  // reaches tap 0
  function automatic real offset_for(input real after, input real mv);
    return after + dut.core.rise_ps[0] - stop_delay(mv) - dut.core.run_ps;
  endfunction

  // freeze time after E0 reached tap 0, as NEAR_START judges it
  function automatic real after_e0(input real freeze, input real e0);
    return freeze + dut.core.aperture_ps - e0 - dut.core.rise_ps[0] +
           (config_bits[6] ? period / 2.0 : 0.0);
  endfunction

  function automatic logic [15:0] known_answer(input real freeze, input real e0);
    real limit;
    int  edge_number, coarse, fine;
    limit       = freeze + dut.core.aperture_ps;
    edge_number = $rtoi($floor((limit - dut.core.rise_ps[0]) / period));
    fine        = 0;
    while (fine < 72 && edge_number * period + dut.core.rise_ps[fine] <= limit) fine++;
    coarse = edge_number - $rtoi($floor(e0 / period + 0.5)) + 1;
    if (coarse > 63) return {3'b100, 6'd63, 7'(fine)};
    if (coarse < 1)  return {3'b000, 6'd0, 7'(fine)};
    return {3'b000, 6'(coarse), 7'(fine)};
  endfunction

  // ---------------------------------------------------------------------------
  // Conversions, from ENABLE to the capture
  // ---------------------------------------------------------------------------

  real         e0_pin = 0.0, e0_logic = 0.0, arm_edge = -1.0;
  real         previous_e0_logic = -1.0, previous_stopped = -1.0;
  int          rises = 0, results = 0, finishes = 0;
  real         last_progress = 0.0;
  real         stopped_at = -1.0;
  logic [15:0] expected [$];
  real         expected_after [$];
  bit          expected_arming [$];
  real         expected_freeze [$];

  always @(posedge dut.stopped_logic) stopped_at = $realtime;

  always @(posedge enable) if (reset_n) begin
    real spacing;
    int  cycles;
    rises++;
    last_progress = $realtime;
    e0_logic = $realtime + (config_bits[6] ? period / 2.0 : 0.0);
    e0_pin   = period * $floor((e0_logic - dut.core.latency_ps) / period + 0.5);

    if (arm_edge >= 0.0) begin
      if (e0_logic - arm_edge - 7.0 * period > 1.0 || e0_logic - arm_edge - 7.0 * period < -1.0)
        fail($sformatf("E0 at %0.1f ps, want ARM edge + 7 cycles (%0.1f ps)", e0_logic,
                       arm_edge + 7.0 * period));
      arm_edge = -1.0;
    end else if (previous_stopped >= 0.0) begin
      // next E0 after 7 cycles and the STOPPED delay in whole cycles
      cycles  = $rtoi($ceil((previous_stopped - previous_e0_logic) / period));
      spacing = e0_logic - previous_e0_logic;
      if (spacing - (7 + cycles) * period > 1.0 || spacing - (7 + cycles) * period < -1.0)
        fail($sformatf("E0 %0.1f ps after the last one, want %0d cycles (STOPPED %0.1f ps after it)",
                       spacing, 7 + cycles, previous_stopped - previous_e0_logic));
    end
    previous_e0_logic = e0_logic;
    previous_stopped  = -1.0;
    stopped_at        = -1.0;
  end

  always @(posedge dut.clk_logic) if (dut.control.finish === 1'b1) begin
    real edge_distance;
    finishes++;
    if (dut.control.stop_seen === 1'b1) begin
      expected.push_back(known_answer(dut.core.freeze_time, e0_pin));
      expected_after.push_back(after_e0(dut.core.freeze_time, e0_pin));
      expected_arming.push_back(dut.core.set_at_arming);
      expected_freeze.push_back(dut.core.freeze_time - e0_pin);

      // a STOPPED edge within 2 ps of a logic clock edge may go either way
      edge_distance = (stopped_at - e0_logic) / period;
      edge_distance = (edge_distance - $floor(edge_distance + 0.5)) * period;
      if (config_bits[7] && stopped_at >= 0.0 && (edge_distance > 2.0 || edge_distance < -2.0))
        previous_stopped = stopped_at;
    end else begin
      expected.push_back(16'hbf80);
      expected_after.push_back(1.0e9);
      expected_arming.push_back(1'b0);
      expected_freeze.push_back(-1.0);
      if (dut.core.latched && dut.core.set_time < $realtime - 4.0 * period)
        fail($sformatf("latch set at %0.1f ps but the conversion ended without a stop",
                       dut.core.set_time));
    end
  end

  // ---------------------------------------------------------------------------
  // Result words against the known answers
  // ---------------------------------------------------------------------------

  logic [15:0] words [$];

  always @(posedge dut.clk_logic) if (valid === 1'b1) begin
    logic [15:0] want;
    real         after, freeze;
    bit          arming, wrong;
    string       why;

    results++;
    last_progress = $realtime;
    words.push_back(result);
    if (expected.size() == 0) begin
      fail($sformatf("result %h with no conversion ended", result));
    end else begin
      want   = expected.pop_front();
      after  = expected_after.pop_front();
      arming = expected_arming.pop_front();
      freeze = expected_freeze.pop_front();
      wrong  = 1'b0;
      if (arming) arming_sets++;
      why    = "";

      if (want == 16'hbf80 && freeze < 0.0) begin
        wrong = result !== 16'hbf80;
      end else if (want[15]) begin
        wrong = result[15] !== 1'b1 || result[13] !== 1'b0 || result[12:7] !== 6'd63 ||
                result[6:0] !== want[6:0];
      end else begin
        wrong = result[15] !== 1'b0 || result[13] !== 1'b0 || result[12:0] !== want[12:0];
        if (after > period * 9.0 / 8.0 + 60.0 && result[14] !== 1'b0) begin
          wrong = 1'b1;
          why   = " (NEAR_START late)";
        end
        if ((after < period * 9.0 / 8.0 - 60.0 || arming) && result[14] !== 1'b1) begin
          wrong = 1'b1;
          why   = arming ? " (arming freeze not flagged)" : " (NEAR_START missing)";
        end
      end

      if (wrong) begin
        wrong_codes++;
        if (inside_limit)
          fail($sformatf("freeze %0.1f ps after E0: want %b COARSE %0d FINE %0d, got %b COARSE %0d FINE %0d%s",
                         freeze, want[15:13], want[12:7], want[6:0], result[15:13], result[12:7],
                         result[6:0], why));
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Serial frames against the parallel words
  // ---------------------------------------------------------------------------

  logic [15:0] frame_bits;
  int          frame_length = 0;
  int          frames = 0;
  int          markers = 0;
  int          word_index = 0;

  always @(posedge sclk) begin
    if (frame) begin
      frame_bits = {frame_bits[14:0], sdo};
      frame_length++;
      if (frame_length == 16) begin
        frames++;
        if (frame_bits[15:13] == 3'b111 && frame_bits[6:0] == 7'h7f) begin
          markers++;
          word_index += frame_bits[12:7];
        end else begin
          if (word_index >= words.size() || frame_bits !== words[word_index])
            fail($sformatf("frame %0d is %h, want %h", frames, frame_bits,
                           word_index < words.size() ? words[word_index] : 16'hxxxx));
          word_index++;
        end
      end
    end else begin
      if (frame_length != 0 && frame_length != 16)
        fail($sformatf("frame of %0d bits", frame_length));
      frame_length = 0;
    end
  end

  // ---------------------------------------------------------------------------
  // Watchdog
  // ---------------------------------------------------------------------------

  bit watching = 1'b0;

  initial begin
    wait (dut.core.loaded);
    forever begin
      #(10.0 * dut.core.period_ps);
      if (watching && $realtime - last_progress > 200.0 * period) begin
        fail($sformatf("hung sequencer: no VALID or ENABLE within 200 periods, %0d of %0d results",
                       results, rises));
        finish_case();
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // stops of each conversion, offsets from E0 at the pin, taken at the flush
  int  plan_size [$];
  real plan_offset [$];
  real plan_width [$];
  real plan_mv [$];
  int  flushes = 0;
  int  conversions = 0;
  int  stop_token = 0;

  task automatic plan(input int size);
    plan_size.push_back(size);
  endtask

  task automatic plan_pulse(input real offset, input real width, input real mv);
    plan_offset.push_back(offset);
    plan_width.push_back(width);
    plan_mv.push_back(mv);
  endtask

  task automatic planned_stop(input real offset, input real mv);
    plan(1);
    plan_pulse(offset, 400.0, mv);
  endtask

  task automatic pulse(input int token, input real at, input real width, input real mv);
    if (at < $realtime) begin
      fail($sformatf("stop planned %0.1f ps in the past", $realtime - at));
      return;
    end
    #(at - $realtime);
    if (token != stop_token) return;
    dut.core.set_amplitude(mv);
    stop = 1'b1;
    #(width);
    if (token == stop_token) stop = 1'b0;
  endtask

  always @(negedge enable) if (reset_n) begin
    real e0;
    int  size;
    flushes++;
    if (flushes == conversions) config_bits[7] = 1'b0;
    if (plan_size.size() > 0) begin
      stop_token++;
      stop = 1'b0;
      e0 = $realtime + 4.0 * period - dut.core.latency_ps + (config_bits[6] ? period / 2.0 : 0.0);
      e0 = period * $floor(e0 / period + 0.5);
      size = plan_size.pop_front();
      for (int i = 0; i < size; i++)
        fork pulse(stop_token, e0 + plan_offset[i], plan_width[i], plan_mv[i]); join_none
      for (int i = 0; i < size; i++) begin
        void'(plan_offset.pop_front());
        void'(plan_width.pop_front());
        void'(plan_mv.pop_front());
      end
    end
  end

  // free-running stop clock, first rising edge at FIRST
  task automatic stop_clock(input real clock_period, input real first);
    #(first - $realtime);
    forever begin
      stop = 1'b1;
      #(clock_period / 2.0);
      stop = 1'b0;
      #(clock_period / 2.0);
    end
  endtask

  task automatic arm_pulse(input bit checked);
    @(posedge dut.clk_logic);
    #(period * 0.3);
    arm = 1'b1;
    @(posedge dut.clk_logic);
    if (checked) arm_edge = $realtime;
    repeat (3) @(posedge dut.clk_logic);
    #(period * 0.3);
    arm = 1'b0;
  endtask

  task automatic wait_results(input int count);
    last_progress = $realtime;
    watching = 1'b1;
    while (results < count) @(posedge dut.clk_logic);
  endtask

  // arming instant after E0 at the pin, and its phase in CLK
  function automatic real arming_instant;
    return dut.core.latency_ps + dut.core.arming_ps + (config_bits[6] ? -period / 2.0 : 0.0);
  endfunction

  function automatic real arming_phase;
    return arming_instant() - period * $floor(arming_instant() / period);
  endfunction

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  task automatic start(input bit continuous, input int count);
    conversions = count;
    config_bits = {continuous, 1'b0, 6'(delta)};
    #(5.3 * period);
    reset_n = 1'b1;
    #(3.1 * period);
    if (continuous) fork arm_pulse(1'b1); join_none
  endtask

  task automatic stops_sweep(input int count, input real first, input real step, input int stride);
    real mv [3] = '{150.0, 250.0, 400.0};
    for (int i = 0; i < count; i++)
      planned_stop(offset_for(first + ((i * stride) % count) * step, mv[i % 3]), mv[i % 3]);
    start(1'b1, count);
    wait_results(count);
  endtask

  task automatic clock_case(input int count, input real clock_period, input real first);
    dut.core.set_amplitude(250.0);
    start(1'b1, count);
    fork stop_clock(clock_period, first); join_none
    wait_results(count);
  endtask

  task automatic run_case;
    real first, step, arrival;

    if (case_name == "sweep") begin
      // 64 stops over three periods, continuous
      stops_sweep(64, 1300.0, 47.0, 7);

    end else if (case_name == "back_to_back") begin
      // short conversions one after another
      stops_sweep(200, 1150.0, 4.9, 13);

    end else if (case_name == "locked") begin
      // a stop clock at CLK whose edge reaches the latch 150 ps before it is armed
      arrival = arming_phase() - 150.0 - stop_delay(250.0);
      clock_case(100, period, 20.0 * period + arrival - period * $floor(arrival / period));

    end else if (case_name == "offset_clock") begin
      clock_case(250, 1.001 * period, 20.0 * period + 137.0);
    end else if (case_name == "fast_clock") begin
      clock_case(200, 0.731 * period, 20.0 * period + 411.0);
    end else if (case_name == "slow_clock") begin
      clock_case(150, 2.373 * period, 20.0 * period + 58.0);

    end else if (case_name == "stuck_stop") begin
      // STOP held high: every conversion sets the latch at arming
      stop = 1'b1;
      start(1'b1, 20);
      wait_results(20);

    end else if (case_name == "flush_stop") begin
      // a 400 ps pulse from the start of the flush to 200 ps past arming at
      // the latch, then a stop 2.5 periods after E0
      first = dut.core.latency_ps - 4.0 * period + 20.0;
      step  = (arming_instant() + 200.0 - stop_delay(250.0) - first) / 120.0;
      for (int i = 0; i < 120; i++) begin
        plan(2);
        plan_pulse(first + i * step, 400.0, 250.0);
        plan_pulse(offset_for(2500.0, 250.0), 400.0, 250.0);
      end
      start(1'b1, 120);
      wait_results(120);

    end else if (case_name == "runt_stop") begin
      // a single pulse of 10 ps, and STOP pulses of 2 ps every 130 ps
      for (int i = 0; i < 30; i++) begin
        plan(1);
        plan_pulse(offset_for(1400.0 + i * 97.0, 250.0), 10.0, 250.0);
      end
      for (int i = 0; i < 30; i++) begin
        plan(40);
        for (int j = 0; j < 40; j++) plan_pulse(offset_for(900.0 + i * 11.0 + j * 130.0, 250.0), 2.0, 250.0);
      end
      start(1'b1, 60);
      wait_results(60);

    end else if (case_name == "no_stop_arm") begin
      start(1'b0, 3);
      for (int i = 0; i < 3; i++) begin
        plan(0);
        arm_pulse(1'b1);
        wait_results(i + 1);
        repeat (10) @(posedge dut.clk_logic);
      end

    end else if (case_name == "no_stop_continuous") begin
      for (int i = 0; i < 3; i++) plan(0);
      start(1'b1, 3);
      wait_results(3);

    end else if (case_name == "overflow") begin
      // stops from 62 to 69.6 periods after E0, read as OVERFLOW from 63 on
      stops_sweep(16, 62300.0, 470.0, 5);

    end else if (case_name == "overrun") begin
      // conversions every 9 or 10 cycles fill the FIFO, which empties every 68
      stops_sweep(150, 1200.0, 2.0, 7);

    end else if (case_name == "arm_frame") begin
      // ARM mode, each ARM while a frame is shifted out and a second one while
      // the conversion is busy, which must be ignored
      start(1'b0, 40);
      for (int i = 0; i < 40; i++) begin
        planned_stop(offset_for(2300.0 + i * 113.0, 250.0), 250.0);
        fork arm_pulse(1'b1); join_none
        @(posedge enable);
        arm_pulse(1'b0);
        wait_results(i + 1);
        wait (frame === 1'b1);
        repeat (5) @(posedge dut.clk_logic);
      end
      if (rises != 40) fail($sformatf("%0d conversions for 40 ARM edges taken", rises));

    end else if (case_name == "serial") begin
      // ARM mode, one word at a time through the serial port
      start(1'b0, 30);
      for (int i = 0; i < 30; i++) begin
        planned_stop(offset_for(1250.0 + i * 171.0, 250.0), 250.0);
        arm_pulse(1'b1);
        wait_results(i + 1);
        repeat (90) @(posedge dut.clk_logic);
      end
      if (markers != 0) fail($sformatf("%0d overrun markers with one word at a time", markers));

    end else begin
      $display("tb_logic: unknown case '%s'", case_name);
      failures++;
    end
  endtask

  task automatic finish_case;
    int    latency;
    string limit;
    latency = $rtoi(dut.core.latency_ps + 0.5);
    limit   = "inside the limit";
    if (!inside_limit) limit = "outside the limit";
    if (case_name == "overrun" && markers == 0) fail("no overrun marker with a full FIFO");
    $display("note = latency %0d ps, phase error %0.0f ps %s, %0d conversions, %0d wrong, %0d set at arming, %0d frames, %0d markers",
             latency, phase_error, limit, results, wrong_codes, arming_sets, frames, markers);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    real latency, phase;

    if (!$value$plusargs("case=%s", case_name)) begin
      $display("tb_logic: no +case=NAME");
      $display("failures = 1");
      $finish;
    end
    wait (dut.core.loaded);
    period = dut.core.period_ps;
    if ($value$plusargs("latency=%f", latency)) dut.core.latency_ps = latency;
    void'($value$plusargs("delta=%d", delta));

    // phase at which A changes, seen from the freeze, against delta_0
    phase = dut.core.latency_ps - dut.core.rise_ps[0] - dut.core.stopped_ps - dut.core.capture_ps
            + dut.core.run_ps + dut.core.aperture_ps;
    phase_error  = phase - delta * period / 64.0;
    inside_limit = phase_error <= 200.0 && phase_error >= -200.0;

    run_case();

    // drain the FIFO through the serial port
    watching = 1'b0;
    config_bits[7] = 1'b0;
    repeat (100) @(posedge dut.clk_logic);
    for (int i = 0; i < 2000 && !(dut.control.readout.empty && !frame); i++)
      @(posedge dut.clk_logic);
    repeat (20) @(posedge dut.clk_logic);
    if (!(dut.control.readout.empty && !frame)) fail("the FIFO did not drain");
    if (results != rises) fail($sformatf("%0d results for %0d conversions", results, rises));
    if (word_index != words.size())
      fail($sformatf("frames account for %0d of %0d words", word_index, words.size()));
    if (frames == 0) fail("no serial frame");
    finish_case();
  end

endmodule
