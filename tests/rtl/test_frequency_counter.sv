`timescale 1ps/1ps

module test_frequency_counter;

  localparam realtime REFERENCE_PERIOD = 4000.0;
  localparam int SHORT = 256;
  localparam int LONG = 1024;

  // early patterns
  localparam int NEVER = 0;
  localparam int EVERY_OTHER = 2;
  localparam int EVERY_FOURTH = 4;

  logic reference = 1'b0;
  logic fb = 1'b0;
  logic rst_n = 1'b1;
  logic early = 1'b0;
  logic start = 1'b0;
  logic long_window = 1'b0;
  logic [11:0] edges_gray;
  logic [11:0] early_gray;
  logic [13:0] count;
  logic [13:0] early_count;
  logic done;

  logic solo_clk = 1'b0;
  logic solo_rst_n = 1'b1;
  logic solo_enable = 1'b0;
  logic [11:0] solo_gray;

  int passed = 0;
  int failed = 0;

  gray_counter #(.WIDTH(12)) edge_counter (.clk(fb), .rst_n(rst_n), .enable(1'b1), .gray(edges_gray));
  gray_counter #(.WIDTH(12)) early_counter (.clk(fb), .rst_n(rst_n), .enable(early), .gray(early_gray));
  gray_counter #(.WIDTH(12)) solo (.clk(solo_clk), .rst_n(solo_rst_n), .enable(solo_enable), .gray(solo_gray));

  frequency_counter dut (
    .reference(reference), .rst_n(rst_n),
    .edges_gray(edges_gray), .early_gray(early_gray),
    .start(start), .long_window(long_window),
    .count(count), .early(early_count), .done(done)
  );

  task automatic check(string name, bit ok, string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic logic [11:0] gray_to_binary(logic [11:0] gray);
    logic [11:0] binary;
    binary[11] = gray[11];
    for (int i = 10; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic int bits_set(logic [11:0] word);
    int total = 0;
    for (int i = 0; i < 12; i++)
      total += word[i];
    return total;
  endfunction

  // reference, rising at 2 ns + 4 ns k
  always #(REFERENCE_PERIOD / 2) reference = !reference;

  // fb edges at exact times from the segment's origin, so a period that is not
  // a whole number of picoseconds is rounded on each edge and never accumulates
  realtime fb_period = REFERENCE_PERIOD;
  realtime fb_origin = 0.0;
  event fb_retimed;

  always begin
    fork
      begin : edges
        longint k;
        k = 0;
        forever begin
          k++;
          #(fb_origin + k * fb_period / 2.0 - $realtime);
          fb = !fb;
        end
      end
      @(fb_retimed);
    join_any
    disable fork;
  end

  // new fb period from a falling edge, the next rising edge `offset` after the reference's
  task automatic fb_set(realtime period, realtime offset);
    realtime rise;
    @(negedge fb);
    rise = REFERENCE_PERIOD / 2.0 + offset;
    while (rise < $realtime + period / 2.0)
      rise += REFERENCE_PERIOD;
    fb_origin = rise - period / 2.0;
    fb_period = period;
    -> fb_retimed;
  endtask

  // fb edges, early edges and the early pattern for the next edge
  int fb_edges = 0;
  int early_edges = 0;
  int pattern = NEVER;

  function automatic bit early_at(int edge_number);
    return pattern != NEVER && edge_number % pattern == 0;
  endfunction

  always @(posedge fb) begin
    fb_edges += 1;
    if (early)
      early_edges += 1;
    early <= early_at(fb_edges + 1);
  end

  // gray steps of the fb counters
  logic [11:0] edges_seen = '0;
  logic [11:0] early_seen = '0;
  int gray_steps = 0;
  int gray_bad = 0;

  always @(negedge fb)
    if (rst_n) begin
      gray_steps++;
      if ($isunknown(edges_gray) || $isunknown(early_gray) || bits_set(edges_gray ^ edges_seen) != 1
          || bits_set(early_gray ^ early_seen) > 1
          || gray_to_binary(edges_gray) != 12'(gray_to_binary(edges_seen) + 1))
        gray_bad++;
      edges_seen = edges_gray;
      early_seen = early_gray;
    end

  // windows, read in the middle of each reference cycle
  int cycle = 0;
  int done_cycle = 0;
  int windows = 0;
  int fb_at_done = 0;
  int early_at_done = 0;
  event window_done;
  event cycle_seen;

  always @(negedge reference) begin
    cycle++;
    if (done) begin
      windows++;
      done_cycle = cycle;
      fb_at_done = fb_edges;
      early_at_done = early_edges;
      -> window_done;
    end
    -> cycle_seen;
  end

  task automatic wait_cycles(int total);
    repeat (total) @(cycle_seen);
  endtask

  task automatic next_window(output int value, output int early_value);
    @(window_done);
    value = count;
    early_value = early_count;
  endtask

  // start for the next reference cycle, driven just after its rising edge as a register would
  task automatic pulse_start(bit long_value);
    @(posedge reference);
    #1 start = 1'b1;
    long_window = long_value;
    @(posedge reference);
    #1 start = 1'b0;
    long_window = 1'b0;
  endtask

  // drop the window in progress so the next one sees only the new settings
  task automatic settle();
    int value;
    int early_value;
    next_window(value, early_value);
  endtask

  function automatic bit within_one(int value, real expected);
    return value >= expected - 1.0 && value <= expected + 1.0;
  endfunction

  // `total` windows within one of `expected`, each `length` cycles after the last
  task automatic rate_test(string name, real expected, int length, int total);
    int value;
    int early_value;
    int low;
    int high;
    int gaps_wrong;
    bit all_in;
    int previous_done;

    settle();
    low = 1 << 20;
    high = -1;
    gaps_wrong = 0;
    all_in = 1'b1;
    repeat (total) begin
      previous_done = done_cycle;
      next_window(value, early_value);
      if (done_cycle - previous_done != length)
        gaps_wrong++;
      if (!within_one(value, expected))
        all_in = 1'b0;
      low = value < low ? value : low;
      high = value > high ? value : high;
    end
    check(name, all_in && gaps_wrong == 0,
          $sformatf("%0d windows of %0d cycles read %0d to %0d, expected %.2f within one (%0d windows of another length)",
                    total, length, low, high, expected, gaps_wrong));
  endtask

  // n edges with one in `every` early hold floor(n / every) or ceil(n / every) early edges
  task automatic early_test(string name, int every, int total);
    int value;
    int early_value;
    int wrong;
    int first_value;
    int first_early;

    pattern = every;
    settle();
    wrong = 0;
    for (int k = 0; k < total; k++) begin
      next_window(value, early_value);
      if (k == 0) begin
        first_value = value;
        first_early = early_value;
      end
      if (every == NEVER ? early_value != 0
          : early_value < value / every || early_value > (value + every - 1) / every)
        wrong++;
    end
    check(name, wrong == 0,
          $sformatf("%0d of %0d windows outside the pattern's share (first window %0d early of %0d)",
                    wrong, total, first_early, first_value));
  endtask

  // consecutive windows against the fb edges between their done cycles, within one at the ends
  task automatic join_test(string name, int total);
    int value;
    int early_value;
    int sum;
    int early_sum;
    int fb_first;
    int early_first;
    int fb_total;
    int early_total;

    settle();
    fb_first = fb_at_done;
    early_first = early_at_done;
    sum = 0;
    early_sum = 0;
    repeat (total) begin
      next_window(value, early_value);
      sum += value;
      early_sum += early_value;
    end
    fb_total = fb_at_done - fb_first;
    early_total = early_at_done - early_first;
    check(name, sum - fb_total >= -1 && sum - fb_total <= 1
          && early_sum - early_total >= -1 && early_sum - early_total <= 1,
          $sformatf("%0d windows sum to %0d fb edges and %0d early, against %0d and %0d between their done cycles",
                    total, sum, early_sum, fb_total, early_total));
  endtask

  // start `delay` cycles after a done, then one done exactly a window after the start
  task automatic start_test(string name, int delay, bit long_value, real expected);
    int value;
    int early_value;
    int windows_before;
    int start_cycle;
    int length;

    settle();
    wait_cycles(delay - 1);
    start_cycle = cycle + 1;
    windows_before = windows;
    pulse_start(long_value);
    next_window(value, early_value);
    length = long_value ? LONG : SHORT;
    check(name, done_cycle - start_cycle == length && windows == windows_before + 1
          && within_one(value, expected),
          $sformatf("start %0d cycles after a done, next done %0d cycles after the start (expected %0d) with %0d between, count %0d (expected %.2f within one)",
                    delay, done_cycle - start_cycle, length, windows - windows_before - 1, value, expected));
  endtask

  task automatic solo_edge();
    #500 solo_clk = 1'b1;
    #500 solo_clk = 1'b0;
  endtask

  task automatic gray_alone_test();
    logic [11:0] last;
    int steps_bad;
    int order_bad;
    logic [11:0] at_wrap;
    logic [11:0] held;

    #100 solo_rst_n = 1'b0;
    #100 solo_rst_n = 1'b1;
    check("gray counter reset", solo_gray === 0, $sformatf("gray %03h after reset", solo_gray));

    solo_enable = 1'b1;
    last = solo_gray;
    steps_bad = 0;
    order_bad = 0;
    for (int k = 1; k <= 4096 + 5; k++) begin
      solo_edge();
      if ($isunknown(solo_gray) || bits_set(solo_gray ^ last) != 1)
        steps_bad++;
      if (gray_to_binary(solo_gray) !== 12'(k))
        order_bad++;
      if (k == 4096)
        at_wrap = solo_gray;
      last = solo_gray;
    end
    check("gray counter one bit a step", steps_bad == 0,
          $sformatf("%0d of 4101 steps changed other than one bit", steps_bad));
    check("gray counter order", order_bad == 0,
          $sformatf("%0d of 4101 steps decode to other than the edge count modulo 4096", order_bad));
    check("gray counter wrap", at_wrap === 0 && gray_to_binary(solo_gray) === 5,
          $sformatf("gray %03h after 4096 edges, %0d after 4101", at_wrap, gray_to_binary(solo_gray)));

    solo_enable = 1'b0;
    held = solo_gray;
    repeat (10)
      solo_edge();
    check("gray counter enable low", !$isunknown(held) && solo_gray === held,
          $sformatf("gray %03h before 10 disabled edges, %03h after", held, solo_gray));
  endtask

  initial begin
    int value;
    int early_value;
    int release_cycle;

    #1 rst_n = 1'b0;
    gray_alone_test();

    // reset, then fb in phase with the reference
    @(negedge reference);
    #100 rst_n = 1'b1;
    release_cycle = cycle;
    next_window(value, early_value);
    check("first window after reset", done_cycle - release_cycle == SHORT,
          $sformatf("done %0d cycles after the reset's release, expected %0d", done_cycle - release_cycle, SHORT));

    rate_test("reference rate in phase", 256.0, SHORT, 4);
    fb_set(REFERENCE_PERIOD, 1000.0);
    rate_test("reference rate a quarter cycle late", 256.0, SHORT, 4);
    fb_set(REFERENCE_PERIOD, 3999.0);
    rate_test("reference rate 1 ps early", 256.0, SHORT, 4);

    fb_set(REFERENCE_PERIOD * 256.0 / 300.0, 0.0);
    rate_test("300 a window", 300.0, SHORT, 4);
    fb_set(REFERENCE_PERIOD * 256.0 / 130.0, 0.0);
    rate_test("130 a window", 130.0, SHORT, 4);
    fb_set(1600.0, 0.0);
    rate_test("fast fb at 1.6 ns", 640.0, SHORT, 4);
    fb_set(REFERENCE_PERIOD * 256.0 / 257.5, 0.0);
    rate_test("257.5 a window", 257.5, SHORT, 6);
    fb_set(1.0e6 / 620.0, 0.0);
    rate_test("fb at 620 MHz", 634.88, SHORT, 4);
    fb_set(1.0e6 / 60.0, 0.0);
    rate_test("fb at 60 MHz", 61.44, SHORT, 4);

    // long windows
    fb_set(REFERENCE_PERIOD * 256.0 / 300.0, 0.0);
    @(window_done);
    pulse_start(1'b1);
    rate_test("long windows at 300", 1200.0, LONG, 3);
    fb_set(REFERENCE_PERIOD * 256.0 / 130.0, 0.0);
    rate_test("long windows at 130", 520.0, LONG, 3);
    fb_set(1600.0, 0.0);
    rate_test("long windows at 1.6 ns", 2560.0, LONG, 3);
    fb_set(1.0e6 / 60.0, 0.0);
    rate_test("long windows at 60 MHz", 245.76, LONG, 3);
    fb_set(REFERENCE_PERIOD, 1000.0);
    rate_test("long windows at the reference rate", 1024.0, LONG, 3);
    @(window_done);
    pulse_start(1'b0);
    rate_test("short windows after a start", 256.0, SHORT, 3);

    // early patterns
    fb_set(REFERENCE_PERIOD * 256.0 / 300.0, 0.0);
    early_test("early every other edge", EVERY_OTHER, 4);
    early_test("early every fourth edge", EVERY_FOURTH, 4);
    early_test("early never", NEVER, 4);
    fb_set(1600.0, 0.0);
    early_test("early every other edge, fast fb", EVERY_OTHER, 4);
    early_test("early every fourth edge, fast fb", EVERY_FOURTH, 4);
    fb_set(REFERENCE_PERIOD * 256.0 / 130.0, 0.0);
    early_test("early every other edge, slow fb", EVERY_OTHER, 4);
    early_test("early every fourth edge, slow fb", EVERY_FOURTH, 4);

    // starts
    fb_set(REFERENCE_PERIOD * 256.0 / 300.0, 0.0);
    pattern = EVERY_OTHER;
    start_test("start in mid-window", 100, 1'b0, 300.0);
    start_test("start in mid-window for a long window", 77, 1'b1, 1200.0);
    start_test("short start in a long window", 600, 1'b0, 300.0);
    start_test("start in the cycle after a done", 1, 1'b0, 300.0);
    start_test("start in a window's last cycle", SHORT - 1, 1'b0, 300.0);
    start_test("start in the cycle a done is due", SHORT, 1'b0, 300.0);
    start_test("long start in the cycle a done is due", SHORT, 1'b1, 1200.0);
    start_test("start in the cycle a long window's done is due", LONG, 1'b0, 300.0);

    // consecutive windows
    fb_set(REFERENCE_PERIOD * 256.0 / 300.0, 0.0);
    join_test("20 windows at 300 join", 20);
    fb_set(1600.0, 0.0);
    join_test("20 windows at 1.6 ns join", 20);
    fb_set(REFERENCE_PERIOD * 256.0 / 130.0, 0.0);
    join_test("20 windows at 130 join", 20);
    fb_set(REFERENCE_PERIOD * 256.0 / 257.5, 0.0);
    join_test("20 windows at 257.5 join", 20);
    fb_set(1.0e6 / 620.0, 0.0);
    join_test("20 windows at 620 MHz join", 20);
    fb_set(1.0e6 / 60.0, 0.0);
    join_test("20 windows at 60 MHz join", 20);
    fb_set(REFERENCE_PERIOD, 0.0);
    join_test("20 windows at the reference rate in phase join", 20);
    fb_set(REFERENCE_PERIOD * 256.0 / 300.0, 0.0);
    @(window_done);
    pulse_start(1'b1);
    join_test("20 long windows at 300 join", 20);

    check("gray steps of the fb counters", gray_bad == 0 && gray_steps > 0,
          $sformatf("%0d of %0d fb edges with a step other than one edge count and one bit",
                    gray_bad, gray_steps));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
