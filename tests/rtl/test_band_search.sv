`timescale 1ns/1ps

module test_band_search;

  localparam int TRIM_BITS = 3;
  localparam int SETTINGS = 1 << TRIM_BITS;
  localparam int SETTLE_CYCLES = 64;
  localparam int W = 256;
  localparam int SHORT = 256;
  localparam int LONG = 1024;
  localparam int CODE_TOP = 1488;
  localparam int CODE_MIDDLE = 736;
  localparam int LOG_SIZE = 256;
  localparam int OVERRIDES = 8;
  localparam int TIMEOUT = 100000;

  logic reference = 1'b0;
  logic rst_n;
  logic go = 1'b0;
  logic [2:0] m = '0;
  logic trim_override = 1'b0;
  logic [TRIM_BITS-1:0] trim_value = '0;
  logic band_override = 1'b0;
  logic [4:0] band_value = '0;
  logic counter_start;
  logic counter_long;
  logic counter_done;
  logic [13:0] counter_count;
  logic [TRIM_BITS-1:0] command_trim;
  logic [4:0] command_band;
  logic [10:0] command_code;
  logic command_apply;
  logic busy;
  logic finished;
  logic failed;
  logic [TRIM_BITS-1:0] trim;
  logic [4:0] band;
  logic [13:0] gain;
  logic [10:0] band_up;
  logic [10:0] band_down;
  logic [10:0] trim_up;
  logic [10:0] trim_down;

  int passed = 0;
  int failed_checks = 0;

  always #2 reference = ~reference;

  band_search #(.TRIM_BITS(TRIM_BITS), .SETTLE_CYCLES(SETTLE_CYCLES)) dut (
    .reference(reference), .rst_n(rst_n), .go(go), .m(m),
    .trim_override(trim_override), .trim_value(trim_value),
    .band_override(band_override), .band_value(band_value),
    .counter_start(counter_start), .counter_long(counter_long),
    .counter_done(counter_done), .counter_count(counter_count),
    .command_trim(command_trim), .command_band(command_band), .command_code(command_code),
    .command_apply(command_apply),
    .busy(busy), .finished(finished), .failed(failed),
    .trim(trim), .band(band), .gain(gain),
    .band_up(band_up), .band_down(band_down), .trim_up(trim_up), .trim_down(trim_down)
  );

  task automatic check(string name, bit ok, string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed_checks++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // ring model in GHz, or a table entry
  real base_frequency[SETTINGS];
  real band_ratio = 0.045;
  real code_ratio = 0.22;
  int override_setting[OVERRIDES];
  int override_band[OVERRIDES];
  int override_code[OVERRIDES];
  real override_value[OVERRIDES];
  int overrides = 0;
  int ratio = 30;

  function automatic real frequency(int setting, int band_number, int code);
    for (int k = 0; k < overrides; k++)
      if (override_setting[k] == setting && override_band[k] == band_number && override_code[k] == code)
        return override_value[k];
    return base_frequency[setting] * (1.0 + band_ratio * band_number) * (1.0 + code_ratio * code / CODE_TOP);
  endfunction

  function automatic int count_of(int setting, int band_number, int code, int length);
    real edges;
    edges = $floor(frequency(setting, band_number, code) * length * 4.0 / ratio);
    return edges > 16383.0 ? 16383 : int'(edges);
  endfunction

  task automatic model(real base, real step);
    for (int s = 0; s < SETTINGS; s++)
      base_frequency[s] = base * step ** s;
    band_ratio = 0.045;
    code_ratio = 0.22;
    overrides = 0;
  endtask

  task automatic set_frequency(int setting, int band_number, int code, real value);
    override_setting[overrides] = setting;
    override_band[overrides] = band_number;
    override_code[overrides] = code;
    override_value[overrides] = value;
    overrides++;
  endtask

  // a frequency in the middle of one count of a short window
  task automatic set_count(int setting, int band_number, int code, int count);
    set_frequency(setting, band_number, code, (count + 0.5) * ratio / (4.0 * SHORT));
  endtask

  task automatic set_long_count(int setting, int band_number, int code, int count);
    set_frequency(setting, band_number, code, (count + 0.5) * ratio / (4.0 * LONG));
  endtask

  // behavioural frequency counter, with the ring taking each applied word
  longint cycle = 0;
  int ring_trim = 0;
  int ring_band = 0;
  int ring_code = CODE_MIDDLE;
  int window_trim;
  int window_band;
  int window_code;
  int window_length = SHORT;
  int window_left = SHORT;
  bit window_open = 1'b0;
  longint last_apply = -1;
  longint last_done = -1;
  int applies = 0;
  int starts = 0;
  int settle_wrong = 0;
  int apply_in_window = 0;

  int log_size = 0;
  int log_trim[LOG_SIZE];
  int log_band[LOG_SIZE];
  int log_code[LOG_SIZE];
  bit log_long[LOG_SIZE];
  real log_frequency[LOG_SIZE];

  always @(posedge reference or negedge rst_n) begin
    if (!rst_n) begin
      counter_done <= 1'b0;
      counter_count <= '0;
      ring_trim = 0;
      ring_band = 0;
      ring_code = CODE_MIDDLE;
      window_length = SHORT;
      window_left = SHORT;
      window_open = 1'b0;
    end else begin
      cycle++;
      counter_done <= 1'b0;
      // a go drops the window in progress
      if (go)
        window_open = 1'b0;
      if (command_apply) begin
        if (window_open)
          apply_in_window++;
        ring_trim = command_trim;
        ring_band = command_band;
        ring_code = command_code;
        last_apply = cycle;
        applies++;
      end
      if (counter_start) begin
        // the start's own cycle is the window's first, and a done due now is dropped
        if (cycle - last_apply != SETTLE_CYCLES)
          settle_wrong++;
        starts++;
        window_length = counter_long ? LONG : SHORT;
        window_left = window_length - 1;
        window_trim = ring_trim;
        window_band = ring_band;
        window_code = ring_code;
        window_open = 1'b1;
        if (log_size < LOG_SIZE) begin
          log_trim[log_size] = ring_trim;
          log_band[log_size] = ring_band;
          log_code[log_size] = ring_code;
          log_long[log_size] = counter_long;
          log_frequency[log_size] = frequency(ring_trim, ring_band, ring_code);
        end
        log_size++;
      end else begin
        window_left--;
        if (window_left == 0) begin
          counter_done <= 1'b1;
          counter_count <= 14'(count_of(window_trim, window_band, window_code, window_length));
          if (window_open)
            last_done = cycle;
          window_open = 1'b0;
          window_left = window_length;
          window_trim = ring_trim;
          window_band = ring_band;
          window_code = ring_code;
        end
      end
    end
  end

  // expected search, from plain loops over the table
  int target_table[8] = '{487, 433, 390, 354, 325, 300, 279, 260};
  int expected_trim;
  int expected_band;
  int expected_gain;
  int expected_up;
  int expected_down;
  int expected_trim_up;
  int expected_trim_down;
  bit expected_failed;
  int searched_band;

  int expected_size;
  int expected_log_trim[LOG_SIZE];
  int expected_log_band[LOG_SIZE];
  int expected_log_code[LOG_SIZE];
  bit expected_log_long[LOG_SIZE];

  // rail count x difference x 1488 / (G x neighbour's count), rounded and limited to 1488
  function automatic int step_rule(int difference, int g, int rail, int neighbour);
    longint rounded;
    if (difference <= 0 || g <= 0 || neighbour <= 0)
      return 0;
    rounded = (2 * longint'(difference) * CODE_TOP * rail + longint'(g) * neighbour) / (2 * longint'(g) * neighbour);
    return rounded > CODE_TOP ? CODE_TOP : int'(rounded);
  endfunction

  function automatic int distance(int count);
    return count > W ? count - W : W - count;
  endfunction

  task automatic expect_count(int setting, int band_number, int code, bit long_window);
    expected_log_trim[expected_size] = setting;
    expected_log_band[expected_size] = band_number;
    expected_log_code[expected_size] = code;
    expected_log_long[expected_size] = long_window;
    expected_size++;
  endtask

  task automatic expect_search(int m_value, bit trim_forced, int trim_forced_value, bit band_forced,
                               int band_forced_value);
    int s;
    int b;
    int top;
    int middle;
    int low;
    int high;

    expected_size = 0;
    expected_failed = 1'b0;
    expected_gain = 0;
    expected_up = 0;
    expected_down = 0;
    expected_trim_up = 0;
    expected_trim_down = 0;
    searched_band = -1;

    // setting
    if (trim_forced) begin
      s = trim_forced_value;
    end else begin
      s = SETTINGS - 1;
      for (int k = SETTINGS - 1; k >= 0; k--)
        if (count_of(k, 31, CODE_TOP, SHORT) >= target_table[m_value])
          s = k;
      for (int k = 0; k <= s; k++)
        expect_count(k, 31, CODE_TOP, 1'b0);
      top = count_of(s, 31, CODE_TOP, SHORT);
      if (top < W - 1) begin
        expected_failed = 1'b1;
      end else begin
        expect_count(s, 0, 0, 1'b0);
        expected_failed = count_of(s, 0, 0, SHORT) > W + 1;
      end
    end
    expected_trim = s;

    // band
    if (band_forced) begin
      b = band_forced_value;
    end else begin
      b = 0;
      for (int k = 1; k < 32; k++)
        if (distance(count_of(s, k, CODE_MIDDLE, SHORT)) < distance(count_of(s, b, CODE_MIDDLE, SHORT)))
          b = k;
      searched_band = 0;
      for (int k = 0; k < 32; k++)
        if (count_of(s, k, CODE_MIDDLE, SHORT) <= W)
          searched_band = k;
      if (!expected_failed) begin
        repeat (5)
          expect_count(s, -1, CODE_MIDDLE, 1'b0);
        for (int k = searched_band - 1; k <= searched_band + 2; k++)
          if (k >= 0 && k < 32)
            expect_count(s, k, CODE_MIDDLE, 1'b0);
      end
    end
    expected_band = expected_failed && !band_forced ? 0 : b;
    if (expected_failed)
      return;

    // gain and steps
    low = count_of(s, b, 0, LONG);
    high = count_of(s, b, CODE_TOP, LONG);
    middle = count_of(s, b, CODE_MIDDLE, LONG);
    expected_gain = high > low ? high - low : 0;
    expect_count(s, b, 0, 1'b1);
    expect_count(s, b, CODE_TOP, 1'b1);
    expect_count(s, b, CODE_MIDDLE, 1'b1);
    if (b < 31) begin
      expected_up = step_rule(count_of(s, b + 1, CODE_MIDDLE, LONG) - middle, expected_gain, high,
                              count_of(s, b + 1, CODE_MIDDLE, LONG));
      expect_count(s, b + 1, CODE_MIDDLE, 1'b1);
    end
    if (b > 0) begin
      expected_down = step_rule(middle - count_of(s, b - 1, CODE_MIDDLE, LONG), expected_gain, low,
                                count_of(s, b - 1, CODE_MIDDLE, LONG));
      expect_count(s, b - 1, CODE_MIDDLE, 1'b1);
    end
    if (s < SETTINGS - 1) begin
      expected_trim_up = step_rule(count_of(s + 1, b, CODE_MIDDLE, LONG) - middle, expected_gain, high,
                                   count_of(s + 1, b, CODE_MIDDLE, LONG));
      expect_count(s + 1, b, CODE_MIDDLE, 1'b1);
    end
    if (s > 0) begin
      expected_trim_down = step_rule(middle - count_of(s - 1, b, CODE_MIDDLE, LONG), expected_gain, low,
                                     count_of(s - 1, b, CODE_MIDDLE, LONG));
      expect_count(s - 1, b, CODE_MIDDLE, 1'b1);
    end
  endtask

  int normal_cycles[8];

  // Aligned, the go comes 66 edges before the free-running window's done, so
  // the done falls in the cycle of the first counter_start.
  task automatic start_search(int m_value, bit trim_forced, int trim_forced_value, bit band_forced,
                              int band_forced_value, bit aligned = 1'b0);
    @(negedge reference);
    while (aligned && window_left != 66)
      @(negedge reference);
    m = 3'(m_value);
    ratio = 2 * (m_value + 8);
    trim_override = trim_forced;
    trim_value = TRIM_BITS'(trim_forced_value);
    band_override = band_forced;
    band_value = 5'(band_forced_value);
    log_size = 0;
    go = 1'b1;
    @(negedge reference);
    go = 1'b0;
    // inputs other than at go must not matter
    m = ~m;
    trim_override = !trim_forced;
    trim_value = ~trim_value;
    band_override = !band_forced;
    band_value = ~band_value;
  endtask

  task automatic search(string name, int m_value, bit trim_forced = 1'b0, int trim_forced_value = 0,
                        bit band_forced = 1'b0, int band_forced_value = 0, bit restarted = 1'b0,
                        bit aligned = 1'b0);
    longint go_cycle;
    longint finish_cycle;
    int settle_before;
    int window_before;
    int applies_at_finish;
    int starts_at_finish;
    int busy_low;
    int finished_width;
    bit cleared;
    bit results_ok;
    bit log_ok;
    int log_wrong_at;
    int highest_trim;
    real highest;
    int highest_at;
    bit excluded_ok;
    bit word_ok;

    settle_before = settle_wrong;
    window_before = apply_in_window;
    if (!restarted)
      start_search(m_value, trim_forced, trim_forced_value, band_forced, band_forced_value, aligned);
    go_cycle = cycle;
    cleared = !failed && busy && !finished;

    busy_low = 0;
    while (!finished && cycle - go_cycle < TIMEOUT) begin
      if (!busy)
        busy_low++;
      @(negedge reference);
    end
    finish_cycle = cycle;
    finished_width = 0;
    while (finished && finished_width < 10) begin
      @(negedge reference);
      finished_width++;
    end
    applies_at_finish = applies;
    starts_at_finish = starts;

    expect_search(m_value, trim_forced, trim_forced_value, band_forced, band_forced_value);
    if (m_value == 7 || m_value == 0)
      if (!trim_forced && !band_forced && !expected_failed && normal_cycles[m_value] == 0)
        normal_cycles[m_value] = int'(finish_cycle - go_cycle + 1);

    results_ok = failed == expected_failed && trim == expected_trim && band == expected_band
                 && gain == expected_gain && band_up == expected_up && band_down == expected_down
                 && trim_up == expected_trim_up && trim_down == expected_trim_down;
    check({name, ": result"}, results_ok,
          $sformatf("failed %0d trim %0d band %0d gain %0d steps %0d %0d %0d %0d, expected %0d, %0d %0d %0d, %0d %0d %0d %0d",
                    failed, trim, band, gain, band_up, band_down, trim_up, trim_down, expected_failed,
                    expected_trim, expected_band, expected_gain, expected_up, expected_down, expected_trim_up,
                    expected_trim_down));

    // counts against the expected order, the binary search's five left open
    log_ok = log_size == expected_size;
    log_wrong_at = -1;
    for (int k = 0; k < log_size && k < expected_size; k++)
      if (log_trim[k] != expected_log_trim[k] || log_code[k] != expected_log_code[k]
          || log_long[k] != expected_log_long[k]
          || (expected_log_band[k] >= 0 && log_band[k] != expected_log_band[k])) begin
        if (log_wrong_at < 0)
          log_wrong_at = k;
        log_ok = 1'b0;
      end
    highest = 0.0;
    highest_at = 0;
    highest_trim = 0;
    excluded_ok = 1'b1;
    for (int k = 0; k < log_size; k++) begin
      if (log_frequency[k] > highest) begin
        highest = log_frequency[k];
        highest_at = k;
      end
      highest_trim = log_trim[k] > highest_trim ? log_trim[k] : highest_trim;
      if (trim_forced && !log_long[k] && log_code[k] != CODE_MIDDLE)
        excluded_ok = 1'b0;
      if (band_forced && !log_long[k] && log_code[k] == CODE_MIDDLE)
        excluded_ok = 1'b0;
    end
    check({name, ": counts"}, log_ok && excluded_ok && highest_trim <= expected_trim + 1,
          $sformatf("%0d counts, expected %0d, first wrong %0d (-1 for none), overridden parts uncounted %0d, highest setting %0d, highest %.3f GHz at (%0d, %0d, %0d)",
                    log_size, expected_size, log_wrong_at, excluded_ok, highest_trim, highest, log_trim[highest_at],
                    log_band[highest_at], log_code[highest_at]));

    // word left on the ring, handshake
    word_ok = expected_failed
              || (ring_trim == expected_trim && ring_band == expected_band && ring_code == CODE_MIDDLE
                  && command_trim == expected_trim && command_band == expected_band
                  && command_code == CODE_MIDDLE && last_apply > last_done);
    repeat (20) @(negedge reference);
    check({name, ": handshake"}, cleared && busy_low == 0 && finished_width == 1 && !busy
          && failed == expected_failed && word_ok && settle_wrong == settle_before
          && apply_in_window == window_before && applies == applies_at_finish && starts == starts_at_finish,
          $sformatf("%0d cycles from go to finished, busy low %0d times, finished %0d cycles, cleared at go %0d, word (%0d, %0d, %0d), %0d starts off %0d cycles from their apply, %0d applies in a window",
                    int'(finish_cycle - go_cycle + 1), busy_low, finished_width, cleared, ring_trim, ring_band,
                    ring_code, settle_wrong - settle_before, SETTLE_CYCLES, apply_in_window - window_before));
  endtask

  initial begin
    bit reset_ok;

    model(2.18, 1.18);
    rst_n = 1'b0;
    #1;
    check("reset", !counter_start && !counter_long && !command_apply && command_trim == 0 && command_band == 0
          && command_code == CODE_MIDDLE && !busy && !finished && !failed && trim == 0 && band == 0 && gain == 0
          && band_up == 0 && band_down == 0 && trim_up == 0 && trim_down == 0,
          $sformatf("command (%0d, %0d, %0d), busy %0d, failed %0d", command_trim, command_band, command_code,
                    busy, failed));
    #9 rst_n = 1'b1;
    repeat (600) @(negedge reference);
    check("idle after reset", applies == 0 && starts == 0 && !busy && !finished,
          $sformatf("%0d applies and %0d starts in 600 cycles without go", applies, starts));

    // normal searches, settings 18% apart
    search("normal N = 30", 7);
    search("normal N = 16", 0);
    search("normal N = 22", 3);

    // no setting reaches W - 1 at band 31 full code
    model(1.0, 1.1);
    search("above every setting", 7);
    model(2.582 / 1.1 ** 7, 1.1);
    ratio = 30;
    set_count(7, 31, CODE_TOP, W - 2);
    search("just above the highest setting", 7);

    // band 0 at code 0 above W + 1 in setting 0
    model(4.5, 1.1);
    search("below setting 0", 0);
    model(3.992, 1.1);
    ratio = 16;
    set_count(0, 0, 0, W + 2);
    search("just below setting 0", 0);

    // the rule's targets missed, the target held
    model(2.582 / 1.1 ** 7, 1.1);
    ratio = 30;
    set_count(7, 31, CODE_TOP, W - 1);
    search("highest setting short of the rule, band 31", 7);
    model(3.992, 1.1);
    ratio = 16;
    set_count(0, 0, 0, W + 1);
    search("band 0 code 0 over the rule, band 0 in setting 0", 0);

    // band edges at (2, 27), counts of neighbours 249 and 259
    model(2.18, 1.18);
    ratio = 30;
    set_count(2, 27, CODE_MIDDLE, W);
    search("band count at W", 7);
    model(2.18, 1.18);
    set_count(2, 27, CODE_MIDDLE, W + 1);
    search("band count at W + 1", 7);
    model(2.18, 1.18);
    set_count(2, 27, CODE_MIDDLE, W - 6);
    set_count(2, 28, CODE_MIDDLE, W + 6);
    search("tie between bands 27 and 28", 7);
    model(2.18, 1.18);
    set_count(2, 27, CODE_MIDDLE, W - 6);
    set_count(2, 28, CODE_MIDDLE, W + 5);
    search("upper band nearer", 7);

    // band choices at the ends
    model(2.669 / 1.03 ** 3, 1.03);
    search("band 31 in setting 3", 7);
    model(1.0, 1.0);
    base_frequency = '{1.5, 1.9, 2.4, 3.7, 4.3, 5.0, 5.8, 6.7};
    search("band 0 in setting 3, trim down saturated", 0);

    // overrides
    model(1.7, 1.35);
    search("trim override, trim steps saturated", 7, 1'b1, 4);
    model(2.18, 1.18);
    ratio = 16;
    set_frequency(2, 11, CODE_MIDDLE, 0.99 * frequency(2, 10, CODE_MIDDLE));
    search("band override, band 11 slower", 0, 1'b0, 0, 1'b1, 10);
    model(2.18, 1.18);
    set_frequency(1, 5, CODE_TOP, 0.98 * frequency(1, 5, 0));
    search("both overrides, no gain", 5, 1'b1, 1, 1'b1, 5);

    // G = 192: 2 x 1488 x 1092 / (192 x 1002) = 16.89, 6 x 1488 x 900 / (192 x 994) = 42.10,
    // 10 x 1488 x 1092 / (192 x 1010) = 83.79, and 192 x 1488 x 900 / (192 x 808) = 1657 saturates
    model(2.18, 1.18);
    ratio = 30;
    set_long_count(3, 12, 0, 900);
    set_long_count(3, 12, CODE_TOP, 1092);
    set_long_count(3, 12, CODE_MIDDLE, 1000);
    set_long_count(3, 13, CODE_MIDDLE, 1002);
    set_long_count(3, 11, CODE_MIDDLE, 994);
    set_long_count(4, 12, CODE_MIDDLE, 1010);
    set_long_count(2, 12, CODE_MIDDLE, 808);
    search("step codes by hand", 7, 1'b1, 3, 1'b1, 12);
    check("step codes by hand: hand values", gain == 192 && band_up == 17 && band_down == 42 && trim_up == 84
          && trim_down == 1488,
          $sformatf("gain %0d, steps %0d %0d %0d %0d, expected 192, 17 42 84 1488", gain, band_up, band_down,
                    trim_up, trim_down));

    // a done of the free-running window in the first start's own cycle must not be taken
    model(2.18, 1.18);
    search("done in the start's cycle", 7, 1'b0, 0, 1'b0, 0, 1'b0, 1'b1);

    // go during a search starts it again
    model(2.18, 1.18);
    start_search(7, 1'b0, 0, 1'b0, 0);
    repeat (3000) @(negedge reference);
    start_search(0, 1'b0, 0, 1'b0, 0);
    search("go during a search", 0, 1'b0, 0, 1'b0, 0, 1'b1);

    // reset during a search
    start_search(7, 1'b0, 0, 1'b0, 0);
    repeat (4000) @(negedge reference);
    #1 rst_n = 1'b0;
    #0.5;
    reset_ok = !counter_start && !counter_long && !command_apply && command_trim == 0 && command_band == 0
               && command_code == CODE_MIDDLE && !busy && !finished && !failed && trim == 0 && band == 0
               && gain == 0 && band_up == 0 && band_down == 0 && trim_up == 0 && trim_down == 0;
    @(negedge reference);
    rst_n = 1'b1;
    starts = 0;
    applies = 0;
    repeat (2000) @(negedge reference);
    check("reset during a search", reset_ok && starts == 0 && applies == 0 && !busy && !finished,
          $sformatf("reset values %0d, then %0d starts and %0d applies in 2000 cycles", reset_ok, starts, applies));
    search("search after a reset", 7);

    check("settle before every count", settle_wrong == 0 && apply_in_window == 0,
          $sformatf("%0d starts not %0d cycles after their apply, %0d applies inside a window, over all cases",
                    settle_wrong, SETTLE_CYCLES, apply_in_window));
    $display("normal search: %0d ref cycles at N = 30, %0d at N = 16", normal_cycles[7], normal_cycles[0]);

    $display("%0d passed, %0d failed", passed, failed_checks);
    if (failed_checks != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
