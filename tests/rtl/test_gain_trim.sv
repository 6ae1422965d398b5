`timescale 1ns/1ps

module test_gain_trim;

  localparam int WIDTH = 20;
  localparam int TRIM_LATENCY = 15;
  localparam logic [WIDTH-1:0] ALL_ONES = '1;

  logic reference = 1'b0;
  logic rst_n;

  logic go = 1'b0;
  logic [13:0] gain = '0;
  logic done;
  logic [5:0] ip;

  logic start = 1'b0;
  logic [WIDTH-1:0] numerator = '0;
  logic [WIDTH-1:0] denominator = '0;
  logic busy;
  logic quotient_done;
  logic [WIDTH-1:0] value;

  int passed = 0;
  int failed = 0;

  always #2 reference = ~reference;

  gain_trim dut (
    .reference(reference), .rst_n(rst_n), .go(go), .gain(gain), .done(done), .ip(ip)
  );

  quotient #(.WIDTH(WIDTH)) divider (
    .clk(reference), .rst_n(rst_n), .start(start),
    .numerator(numerator), .denominator(denominator),
    .busy(busy), .done(quotient_done), .value(value)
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

  function automatic int ip_rule(int g);
    int q;
    if (g == 0)
      return 63;
    q = (6462 + g) / (2 * g);
    return q > 63 ? 63 : q < 1 ? 1 : q;
  endfunction

  // one go, with its latency, the width of done and ip at done and after
  task automatic trim(int g, output int latency, output int width, output int code, output int held);
    @(negedge reference);
    gain = 14'(g);
    go = 1'b1;
    @(negedge reference);
    go = 1'b0;
    gain = ~gain;
    latency = 1;
    while (!done && latency < 100) begin
      @(negedge reference);
      latency++;
    end
    code = ip;
    width = 0;
    while (done && width < 100) begin
      @(negedge reference);
      width++;
    end
    @(negedge reference);
    held = ip;
  endtask

  task automatic divide(logic [WIDTH-1:0] n, logic [WIDTH-1:0] d, output logic [WIDTH-1:0] result,
                        output int latency, output bit busy_ok);
    @(negedge reference);
    numerator = n;
    denominator = d;
    start = 1'b1;
    @(negedge reference);
    start = 1'b0;
    numerator = ~n;
    denominator = ~d;
    latency = 1;
    busy_ok = 1'b1;
    while (!quotient_done && latency < 100) begin
      busy_ok &= busy;
      @(negedge reference);
      latency++;
    end
    busy_ok &= !busy;
    result = value;
    @(negedge reference);
    busy_ok &= !quotient_done && value == result;
  endtask

  task automatic divide_check(string name, logic [WIDTH-1:0] n, logic [WIDTH-1:0] d);
    logic [WIDTH-1:0] result;
    logic [WIDTH-1:0] expected;
    int latency;
    bit busy_ok;
    divide(n, d, result, latency, busy_ok);
    expected = d == 0 ? ALL_ONES : n / d;
    check(name, result == expected && latency == WIDTH && busy_ok,
          $sformatf("%0d / %0d = %0d after %0d cycles, expected %0d after %0d, busy and done %s",
                    n, d, result, latency, expected, WIDTH, busy_ok ? "as expected" : "wrong"));
  endtask

  task automatic spot(int g, int expected);
    int latency;
    int width;
    int code;
    int held;
    trim(g, latency, width, code, held);
    check($sformatf("gain %0d", g), code == expected && held == expected && latency == TRIM_LATENCY && width == 1,
          $sformatf("ip %0d (%0d a cycle later) after %0d cycles, done high for %0d cycle, expected %0d after %0d",
                    code, held, latency, width, expected, TRIM_LATENCY));
  endtask

  initial begin
    int latency;
    int width;
    int code;
    int held;
    int wrong;
    int first_wrong;
    int bad_timing;
    int random_wrong;
    int random_count;
    logic [WIDTH-1:0] n;
    logic [WIDTH-1:0] d;
    logic [WIDTH-1:0] result;
    logic [WIDTH-1:0] earlier;
    bit busy_ok;
    int seed;

    rst_n = 1'b0;
    #1;
    check("reset", !done && !busy && !quotient_done && value == 0 && ip == 1,
          $sformatf("done %0d, ip %0d, quotient busy %0d, done %0d, value %0d", done, ip, busy, quotient_done, value));
    #10 rst_n = 1'b1;

    // hand values
    spot(408, 8);
    spot(204, 16);
    spot(51, 63);
    spot(52, 62);
    spot(6462, 1);
    spot(16383, 1);
    spot(102, 32);
    spot(103, 31);
    spot(1, 63);
    spot(0, 63);

    // every gain against the rule
    wrong = 0;
    first_wrong = -1;
    bad_timing = 0;
    for (int g = 1; g < 16384; g++) begin
      trim(g, latency, width, code, held);
      if (code != ip_rule(g) || held != code) begin
        if (first_wrong < 0)
          first_wrong = g;
        wrong++;
      end
      if (latency != TRIM_LATENCY || width != 1)
        bad_timing++;
    end
    check("gain sweep 1 to 16383", wrong == 0 && bad_timing == 0,
          $sformatf("%0d codes off the rule, first at gain %0d (-1 for none), %0d with done not after %0d cycles or not for one cycle",
                    wrong, first_wrong, bad_timing, TRIM_LATENCY));

    // ip held through the next division until its done
    @(negedge reference);
    gain = 14'd204;
    go = 1'b1;
    @(negedge reference);
    go = 1'b0;
    code = ip;
    held = 1;
    while (!done) begin
      if (ip != code)
        held = 0;
      @(negedge reference);
    end
    check("ip held until done", held == 1 && code == ip_rule(16383) && ip == 16,
          $sformatf("ip %0d through the division, %0d at done", code, ip));

    // quotient alone
    divide_check("quotient 1000 / 7", 20'd1000, 20'd7);
    divide_check("quotient zero denominator", 20'd12345, 20'd0);
    divide_check("quotient all ones over zero", ALL_ONES, 20'd0);
    divide_check("quotient zero over zero", 20'd0, 20'd0);
    divide_check("quotient all ones over one", ALL_ONES, 20'd1);
    divide_check("quotient all ones over all ones", ALL_ONES, ALL_ONES);
    divide_check("quotient all ones over all ones less one", ALL_ONES, ALL_ONES - 1);
    divide_check("quotient all ones less one over all ones", ALL_ONES - 1, ALL_ONES);
    divide_check("quotient zero over all ones", 20'd0, ALL_ONES);
    divide_check("quotient one over all ones", 20'd1, ALL_ONES);
    divide_check("quotient all ones over two", ALL_ONES, 20'd2);
    divide_check("quotient top bit over top bit plus one", 20'h80000, 20'h80001);
    divide_check("quotient all ones over top bit", ALL_ONES, 20'h80000);
    divide_check("quotient top bit over top bit", 20'h80000, 20'h80000);

    seed = 7;
    random_wrong = 0;
    random_count = 0;
    for (int k = 0; k < 4000; k++) begin
      n = WIDTH'($random(seed));
      d = WIDTH'($random(seed));
      // a quarter with a short divisor, for long quotients
      if (k % 4 == 1)
        d = d >> (d % 19);
      if (d == 0)
        d = 1;
      divide(n, d, result, latency, busy_ok);
      random_count++;
      if (result != n / d || latency != WIDTH || !busy_ok)
        random_wrong++;
    end
    check("quotient random pairs", random_wrong == 0,
          $sformatf("%0d of %0d random pairs wrong or late", random_wrong, random_count));

    // a start while busy drops the first division
    divide(20'd1000, 20'd7, result, latency, busy_ok);
    @(negedge reference);
    numerator = 20'd999999;
    denominator = 20'd3;
    start = 1'b1;
    @(negedge reference);
    start = 1'b0;
    repeat (7) @(negedge reference);
    earlier = value;
    divide(20'd700000, 20'd9, result, latency, busy_ok);
    check("quotient restart while busy", result == 700000 / 9 && latency == WIDTH && earlier == 1000 / 7,
          $sformatf("%0d after %0d cycles, expected %0d, value %0d held during the dropped division",
                    result, latency, 700000 / 9, earlier));

    // value held through the next division
    divide(20'd50000, 20'd7, result, latency, busy_ok);
    @(negedge reference);
    numerator = 20'd1;
    denominator = 20'd1;
    start = 1'b1;
    @(negedge reference);
    start = 1'b0;
    held = 1;
    while (!quotient_done) begin
      if (value != 50000 / 7)
        held = 0;
      @(negedge reference);
    end
    check("quotient value held until done", held == 1 && value == 1,
          $sformatf("value held at %0d through the division: %0d, then %0d at done", 50000 / 7, held, value));

    // reset in the middle of a division
    @(negedge reference);
    numerator = 20'd5000;
    denominator = 20'd3;
    start = 1'b1;
    @(negedge reference);
    start = 1'b0;
    repeat (5) @(negedge reference);
    rst_n = 1'b0;
    #1;
    check("quotient reset while busy", !busy && !quotient_done && value == 0,
          $sformatf("busy %0d, done %0d, value %0d", busy, quotient_done, value));
    rst_n = 1'b1;
    repeat (30) @(negedge reference);
    check("quotient idle after reset", !busy && !quotient_done && value == 0,
          $sformatf("busy %0d, done %0d, value %0d 30 cycles after release", busy, quotient_done, value));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
