// -----------------------------------------------------------------------------
// luzem_core_model.sv  LUZEM analog core, real-number model
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module luzem_core_model (
  input  logic        CLK,
  input  logic        STOP,
  input  logic        ENABLE,
  output logic        STOPPED,
  output logic [71:0] TAP
);

  localparam int TAPS    = 72;
  localparam int HISTORY = 64;

  // ---------------------------------------------------------------------------
  // Parameters, ps and mV
  // ---------------------------------------------------------------------------

  real period_ps;
  real rise_ps [TAPS];
  real fall_ps [TAPS];
  real entry_stages;
  real cell_jitter_ps;
  real comparator_jitter_ps;
  real walk_mv [$];
  real comparator_ps [$];
  real run_ps;
  real stopped_ps;
  real hold_ps;
  real arming_ps;
  real clear_ps;
  real aperture_ps;
  real latency_ps;
  real capture_ps;
  int  seed;
  bit  loaded = 1'b0;

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  string required [17] = '{"period_ps", "rise_ps", "fall_ps", "entry_stages", "cell_jitter_ps",
                           "comparator_jitter_ps", "walk_mv", "comparator_ps", "run_ps",
                           "stopped_ps", "hold_ps", "arming_ps", "clear_ps", "aperture_ps",
                           "latency_ps", "capture_ps", "seed"};

  string file_name;
  string tokens [$];
  real   values [$];
  string keys_seen [$];

  task automatic split(input string line);
    string token;
    byte   c;
    tokens.delete();
    token = "";
    for (int i = 0; i < line.len(); i++) begin
      c = line[i];
      if (c == "#") break;
      if (c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
        if (token.len() > 0) tokens.push_back(token);
        token = "";
      end else begin
        token = {token, string'(c)};
      end
    end
    if (token.len() > 0) tokens.push_back(token);
  endtask

  function automatic bit is_number(input string token);
    real value;
    for (int i = 0; i < token.len(); i++)
      if (!((token[i] >= "0" && token[i] <= "9") || token[i] == "." || token[i] == "-" ||
            token[i] == "+" || token[i] == "e" || token[i] == "E"))
        return 1'b0;
    return $sscanf(token, "%f", value) == 1;
  endfunction

  function automatic real only(input string key, input int line_number);
    if (values.size() != 1)
      $fatal(1, "%s:%0d: %s takes one value, %0d given", file_name, line_number, key, values.size());
    return values[0];
  endfunction

  task automatic load(input string name);
    int    fd, line_number;
    string line, key;
    real   value;

    file_name = name;
    fd = $fopen(name, "r");
    if (fd == 0) $fatal(1, "luzem_core_model: cannot open the parameter file %s", name);

    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      split(line);
      if (tokens.size() == 0) continue;
      key = tokens.pop_front();

      foreach (keys_seen[i])
        if (keys_seen[i] == key) $fatal(1, "%s:%0d: %s given twice", name, line_number, key);
      keys_seen.push_back(key);

      values.delete();
      foreach (tokens[i]) begin
        if (!is_number(tokens[i]))
          $fatal(1, "%s:%0d: cannot read '%s' as a number", name, line_number, tokens[i]);
        void'($sscanf(tokens[i], "%f", value));
        values.push_back(value);
      end

      if (key == "rise_ps" || key == "fall_ps") begin
        if (values.size() != TAPS)
          $fatal(1, "%s:%0d: %s takes %0d values, %0d given", name, line_number, key, TAPS,
                 values.size());
        for (int k = 0; k < TAPS; k++)
          if (key == "rise_ps") rise_ps[k] = values[k];
          else                  fall_ps[k] = values[k];
      end else if (key == "walk_mv" || key == "comparator_ps") begin
        if (values.size() < 2)
          $fatal(1, "%s:%0d: %s takes at least two values", name, line_number, key);
        if (key == "walk_mv") walk_mv       = values;
        else                  comparator_ps = values;
      end else begin
        value = only(key, line_number);
        if      (key == "period_ps")            period_ps            = value;
        else if (key == "entry_stages")         entry_stages         = value;
        else if (key == "cell_jitter_ps")       cell_jitter_ps       = value;
        else if (key == "comparator_jitter_ps") comparator_jitter_ps = value;
        else if (key == "run_ps")               run_ps               = value;
        else if (key == "stopped_ps")           stopped_ps           = value;
        else if (key == "hold_ps")              hold_ps              = value;
        else if (key == "arming_ps")            arming_ps            = value;
        else if (key == "clear_ps")             clear_ps             = value;
        else if (key == "aperture_ps")          aperture_ps          = value;
        else if (key == "latency_ps")           latency_ps           = value;
        else if (key == "capture_ps")           capture_ps           = value;
        else if (key == "seed")                 seed                 = $rtoi(value);
        else $fatal(1, "%s:%0d: unknown key '%s'", name, line_number, key);
      end
    end
    $fclose(fd);

    foreach (required[i]) begin
      bit found;
      found = 1'b0;
      foreach (keys_seen[j]) if (keys_seen[j] == required[i]) found = 1'b1;
      if (!found) $fatal(1, "%s: no %s", name, required[i]);
    end

    // checks the event scheme relies on
    if (comparator_ps.size() != walk_mv.size())
      $fatal(1, "%s: walk_mv has %0d values and comparator_ps %0d", name, walk_mv.size(),
             comparator_ps.size());
    for (int k = 1; k < TAPS; k++)
      if (rise_ps[k] <= rise_ps[k-1] || fall_ps[k] <= fall_ps[k-1])
        $fatal(1, "%s: rise_ps and fall_ps must ascend along the line", name);
    for (int i = 1; i < walk_mv.size(); i++)
      if (walk_mv[i] <= walk_mv[i-1]) $fatal(1, "%s: walk_mv must be ascending", name);
    if (period_ps <= 0.0) $fatal(1, "%s: period_ps must be positive", name);
    if (hold_ps < run_ps + (aperture_ps > 0.0 ? aperture_ps : 0.0) + 0.01)
      $fatal(1, "%s: hold_ps must come after run_ps + aperture_ps", name);
    if (rise_ps[TAPS-1] + aperture_ps > HISTORY * period_ps / 4.0)
      $fatal(1, "%s: the line is longer than the edge history", name);
  endtask

  int seed_state;

  initial begin
    STOPPED = 1'b0;
    TAP     = '0;
    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "luzem_core_model: no +params=FILE");
    load(file_name);
    if ($test$plusargs("nojitter")) begin
      cell_jitter_ps       = 0.0;
      comparator_jitter_ps = 0.0;
    end
    seed_state = seed;
    loaded     = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  function automatic real gauss(input real sigma);
    if (sigma <= 0.0) return 0.0;
    return sigma * $dist_normal(seed_state, 0, 1000000) / 1.0e6;
  endfunction

  // comparator delay over the stop amplitude, clamped at the ends of the table
  function automatic real comparator_delay(input real mv);
    int last;
    last = walk_mv.size() - 1;
    if (mv <= walk_mv[0])    return comparator_ps[0];
    if (mv >= walk_mv[last]) return comparator_ps[last];
    for (int i = 1; i <= last; i++)
      if (mv <= walk_mv[i])
        return comparator_ps[i-1] + (comparator_ps[i] - comparator_ps[i-1]) *
               (mv - walk_mv[i-1]) / (walk_mv[i] - walk_mv[i-1]);
    return comparator_ps[last];
  endfunction

  // ---------------------------------------------------------------------------
  // Clock edges at the CLK pin
  // ---------------------------------------------------------------------------

  real edge_time  [HISTORY];
  bit  edge_level [HISTORY];
  int  edge_count = 0;

  always @(CLK)
    if (CLK === 1'b0 || CLK === 1'b1) begin
      edge_time[edge_count & (HISTORY - 1)]  = $realtime;
      edge_level[edge_count & (HISTORY - 1)] = CLK;
      edge_count++;
    end

  // Every tap takes the level of the newest edge that reached it by the
  // freeze. The delays rise along the line, so that edge can only get older
  // from one tap to the next, and a single pointer walks the edge history.
  // Jitter is drawn only for edges within 8 sigma of the decision, to keep
  // long runs fast.
  real tap_sigma [TAPS];
  real frozen_limit, frozen_arrival;
  int  frozen_edge, frozen_oldest, frozen_slot;

  initial begin
    wait (loaded);
    foreach (tap_sigma[k]) tap_sigma[k] = cell_jitter_ps * $sqrt(entry_stages + k + 1);
  end

  function logic [71:0] frozen_word(input real freeze);
    frozen_limit  = freeze + aperture_ps;
    frozen_edge   = edge_count - 1;
    frozen_oldest = edge_count > HISTORY ? edge_count - HISTORY : 0;
    frozen_word   = '0;

    for (int k = 0; k < TAPS; k++) begin
      while (frozen_edge >= frozen_oldest) begin
        frozen_slot    = frozen_edge & (HISTORY - 1);
        frozen_arrival = edge_time[frozen_slot] +
                         (edge_level[frozen_slot] ? rise_ps[k] : fall_ps[k]);
        if (frozen_arrival <= frozen_limit - 8.0 * tap_sigma[k]) break;
        if (frozen_arrival <= frozen_limit + 8.0 * tap_sigma[k] &&
            frozen_arrival + gauss(tap_sigma[k]) <= frozen_limit) break;
        frozen_edge--;
      end
      if (frozen_edge < frozen_oldest) break;
      frozen_word[k] = edge_level[frozen_slot];
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Stop path and stop latch
  // ---------------------------------------------------------------------------

  real         amplitude_mv = 250.0;
  bit          replay_pending = 1'b0;
  logic [71:0] replay_word;
  real         replay_set_ps;

  bit          armed = 1'b0;
  bit          latched = 1'b0;
  bit          stop_at_latch = 1'b0;
  bit          stop_replayed = 1'b0;
  logic [71:0] stop_word;
  int          arm_token = 0;
  int          latch_token = 0;

  // for testbenches: the last set of the latch
  real         set_time = 0.0;
  real         freeze_time = 0.0;
  bit          set_at_arming = 1'b0;
  int          set_count = 0;

  task automatic set_amplitude(input real mv);
    amplitude_mv = mv;
  endtask

  // the next stop edge takes this frozen word and latch set time
  task automatic set_replay(input logic [71:0] word, input real set_after_stop_ps);
    replay_pending = 1'b1;
    replay_word    = word;
    replay_set_ps  = set_after_stop_ps;
  endtask

  task automatic set_latch(input bit at_arming);
    int          token;
    bit          from_replay;
    logic [71:0] word;
    real         freeze;

    token         = latch_token;
    from_replay   = stop_replayed;
    word          = stop_word;
    latched       = 1'b1;
    set_time      = $realtime;
    freeze        = $realtime + run_ps;
    freeze_time   = freeze;
    set_at_arming = at_arming;
    set_count++;

    fork
      begin
        #(stopped_ps);
        if (token == latch_token) STOPPED = 1'b1;
      end
      begin
        // the word is read 10 fs after the freeze, once every clock edge up
        // to it has been recorded
        #(run_ps + (aperture_ps > 0.0 ? aperture_ps : 0.0) + 0.01);
        if (!from_replay) word = frozen_word(freeze);
        #(hold_ps - run_ps - (aperture_ps > 0.0 ? aperture_ps : 0.0) - 0.01);
        if (token == latch_token) TAP = word;
      end
    join_none
  endtask

  // Stop edges are pipelined through the comparator, so that a stop clock
  // faster than the comparator delay still reaches the latch edge by edge.
  task automatic stop_arrives(input real delay, input bit replayed, input logic [71:0] word);
    #(delay);
    stop_at_latch = 1'b1;
    stop_replayed = replayed;
    stop_word     = word;
    if (armed && !latched) set_latch(1'b0);
  endtask

  task automatic stop_leaves(input real delay);
    #(delay);
    stop_at_latch = 1'b0;
  endtask

  // the falling edge follows its rising edge through the same delay
  real stop_delay = 0.0;

  always @(posedge STOP) begin
    if (replay_pending) begin
      stop_delay     = replay_set_ps > 0.0 ? replay_set_ps : 0.0;
      replay_pending = 1'b0;
      fork stop_arrives(stop_delay, 1'b1, replay_word); join_none
    end else begin
      stop_delay = comparator_delay(amplitude_mv) + gauss(comparator_jitter_ps);
      if (stop_delay < 0.0) stop_delay = 0.0;
      fork stop_arrives(stop_delay, 1'b0, '0); join_none
    end
  end

  always @(negedge STOP)
    fork stop_leaves(stop_delay); join_none

  // ---------------------------------------------------------------------------
  // Arming and clearing by ENABLE
  // ---------------------------------------------------------------------------

  task automatic arm_after(input int token);
    #(arming_ps);
    if (token != arm_token) return;
    armed = 1'b1;
    if (stop_at_latch && !latched) set_latch(1'b1);
  endtask

  task automatic clear_after;
    #(clear_ps);
    latch_token++;
    latched       = 1'b0;
    set_at_arming = 1'b0;
    STOPPED       = 1'b0;
    TAP           = '0;
  endtask

  always @(posedge ENABLE) begin
    arm_token++;
    fork arm_after(arm_token); join_none
  end

  always @(negedge ENABLE) begin
    arm_token++;
    armed = 1'b0;
    fork clear_after; join_none
  end

endmodule
