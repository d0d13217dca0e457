// -----------------------------------------------------------------------------
// tb_model.sv  LUZEM model runner, stops file to result words
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module tb_model;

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

  real period;

  // ---------------------------------------------------------------------------
  // Stops file
  // ---------------------------------------------------------------------------

  string       offset_text [$];
  string       amplitude_text [$];
  real         offset_ps [$];
  real         amplitude_mv [$];
  bit          has_stop [$];
  bit          replayed [$];
  logic [71:0] replay_word [$];
  real         replay_set_ps [$];

  function automatic real number(input string text, input string file, input int line_number);
    real value;
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "." || text[i] == "-" ||
            text[i] == "+" || text[i] == "e" || text[i] == "E"))
        $fatal(1, "%s:%0d: cannot read '%s' as a number", file, line_number, text);
    if ($sscanf(text, "%f", value) != 1)
      $fatal(1, "%s:%0d: cannot read '%s' as a number", file, line_number, text);
    return value;
  endfunction

  task automatic read_stops(input string file);
    int          fd, line_number, count;
    string       line, hex, first, second, third, fourth, fifth, fields [5];
    logic [71:0] word;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "tb_model: cannot open the stops file %s", file);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      first = "";
      count = $sscanf(line, "%s %s %s %s %s", first, second, third, fourth, fifth);
      fields = '{first, second, third, fourth, fifth};
      if (count <= 0 || fields[0] == "") continue;
      if (count != 2 && count != 4)
        $fatal(1, "%s:%0d: want 'offset_ps amplitude_mv [tap_hex set_ps]'", file, line_number);

      offset_text.push_back(fields[0]);
      amplitude_text.push_back(fields[1]);
      amplitude_mv.push_back(number(fields[1], file, line_number));
      if (fields[0] == "none") begin
        has_stop.push_back(1'b0);
        offset_ps.push_back(0.0);
      end else begin
        has_stop.push_back(1'b1);
        offset_ps.push_back(number(fields[0], file, line_number));
      end

      if (count == 4) begin
        hex = fields[2];
        for (int i = 0; i < hex.len(); i++)
          if (!((hex[i] >= "0" && hex[i] <= "9") || (hex[i] >= "a" && hex[i] <= "f") ||
                (hex[i] >= "A" && hex[i] <= "F")) || hex.len() > 18)
            $fatal(1, "%s:%0d: '%s' is not a 72-bit hex word", file, line_number, hex);
        void'($sscanf(hex, "%h", word));
        replayed.push_back(1'b1);
        replay_word.push_back(word);
        replay_set_ps.push_back(number(fields[3], file, line_number));
      end else begin
        replayed.push_back(1'b0);
        replay_word.push_back('0);
        replay_set_ps.push_back(0.0);
      end
    end
    $fclose(fd);
    if (offset_text.size() == 0) $fatal(1, "%s: no stops", file);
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
  // Stop pulses
  // ---------------------------------------------------------------------------

  int stop_token = 0;

  task automatic stop_pulse(input int index, input int token, input real at);
    #(at - $realtime);
    if (token != stop_token) return;
    dut.core.set_amplitude(amplitude_mv[index]);
    if (replayed[index]) dut.core.set_replay(replay_word[index], replay_set_ps[index]);
    stop = 1'b1;
    #(400.0);
    if (token == stop_token) stop = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Results and watchdog
  // ---------------------------------------------------------------------------

  int  out_file;
  int  written = 0;
  int  started = 0;
  real last_progress = 0.0;

  always @(posedge dut.clk_logic) if (valid === 1'b1) begin
    if (written >= started)
      $fatal(1, "tb_model: result %h with no conversion pending", result);
    $fdisplay(out_file, "%s %s %04h", offset_text[written], amplitude_text[written], result);
    written++;
    last_progress = $realtime;
    if (written == offset_text.size()) begin
      $fclose(out_file);
      $display("tb_model: %0d results", written);
      $finish;
    end
  end

  initial begin
    wait (dut.core.loaded);
    forever begin
      #(10.0 * dut.core.period_ps);
      if ($realtime - last_progress > 200.0 * dut.core.period_ps)
        $fatal(1, "tb_model: no VALID within 200 periods, %0d of %0d results", written,
               offset_text.size());
    end
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    string stops_name, out_name;
    int    delta, settings;
    real   e0, at;

    if (!$value$plusargs("stops=%s", stops_name)) $fatal(1, "tb_model: no +stops=FILE");
    if (!$value$plusargs("out=%s", out_name))     $fatal(1, "tb_model: no +out=FILE");
    delta = 15;
    void'($value$plusargs("delta=%d", delta));
    settings = 128 + delta;
    void'($value$plusargs("config=%d", settings));
    if (delta < 0 || delta > 63) $fatal(1, "tb_model: +delta=%0d lies outside 0 to 63", delta);
    if (settings < 128 || settings > 255) $fatal(1, "tb_model: +config=%0d needs CONFIG[7] set", settings);
    config_bits = 8'(settings);

    read_stops(stops_name);
    out_file = $fopen(out_name, "w");
    if (out_file == 0) $fatal(1, "tb_model: cannot write %s", out_name);

    wait (dut.core.loaded);
    period = dut.core.period_ps;
    #(5.3 * period);
    reset_n = 1'b1;
    #(3.1 * period);

    // one ARM starts continuous mode
    last_progress = $realtime;
    fork
      begin
        arm = 1'b1;
        #(4.0 * period);
        arm = 1'b0;
      end
    join_none

    // ENABLE rises four logic cycles after it falls, so E0 is known at the
    // fall and a stop may come during the flush.
    for (int i = 0; i < offset_text.size(); i++) begin
      @(negedge enable);
      stop_token++;
      stop = 1'b0;
      started++;
      if (i == offset_text.size() - 1) config_bits[7] = 1'b0;

      e0 = $realtime + 4.0 * period - dut.core.latency_ps + (config_bits[6] ? period / 2.0 : 0.0);
      e0 = period * $floor(e0 / period + 0.5);
      if (has_stop[i]) begin
        at = e0 + offset_ps[i];
        if (at < $realtime)
          $fatal(1, "tb_model: stop %0d at %s ps comes before its flush", i + 1, offset_text[i]);
        fork stop_pulse(i, stop_token, at); join_none
      end

      @(posedge enable);
      if ($realtime - dut.core.latency_ps + (config_bits[6] ? period / 2.0 : 0.0) - e0 > 1.0 ||
          $realtime - dut.core.latency_ps + (config_bits[6] ? period / 2.0 : 0.0) - e0 < -1.0)
        $fatal(1, "tb_model: ENABLE rose at %0.1f ps, away from E0 at %0.1f ps", $realtime, e0);
    end
  end

endmodule
