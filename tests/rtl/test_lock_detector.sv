`timescale 1ns/1ps

module test_lock_detector;

  localparam int W = 256;
  localparam int TIMEOUT = 32;

  logic reference = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b0;
  logic done = 1'b0;
  logic [13:0] count = '0;
  logic [13:0] early = '0;
  logic locked;
  logic raise;
  logic restart;

  int passed = 0;
  int failed = 0;

  lock_detector dut (
    .reference(reference), .rst_n(rst_n), .enable(enable),
    .done(done), .count(count), .early(early),
    .locked(locked), .raise(raise), .restart(restart)
  );

  always #2 reference = !reference;

  task automatic check(string name, bit ok, string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // pulses, sampled in the middle of each cycle
  int raises = 0;
  int restarts = 0;
  int long_pulses = 0;
  int unknown_cycles = 0;
  logic raise_before = 1'b0;
  logic restart_before = 1'b0;

  always @(negedge reference) begin
    if ($isunknown(locked) || $isunknown(raise) || $isunknown(restart))
      unknown_cycles++;
    if (raise)
      raises++;
    if (restart)
      restarts++;
    if ((raise && raise_before) || (restart && restart_before))
      long_pulses++;
    raise_before = raise;
    restart_before = restart;
  end

  // outputs in the cycle after the last window's done
  logic window_raise;
  logic window_restart;

  function automatic string share(int count_value, int early_value);
    return $sformatf("%0d/%0d = %.2f%%", early_value, count_value,
                     100.0 * early_value / (count_value == 0 ? 1 : count_value));
  endfunction

  task automatic window(int count_value, int early_value);
    @(negedge reference);
    count = 14'(count_value);
    early = 14'(early_value);
    done = 1'b1;
    @(negedge reference);
    done = 1'b0;
    window_raise = raise;
    window_restart = restart;
    @(negedge reference);
  endtask

  task automatic windows(int total, int count_value, int early_value);
    repeat (total)
      window(count_value, early_value);
  endtask

  // enable low for a cycle, then high
  task automatic reopen();
    @(negedge reference);
    enable = 1'b0;
    @(negedge reference);
    enable = 1'b1;
  endtask

  task automatic lock_up();
    reopen();
    window(W, W / 2);
    window(W, W / 2);
  endtask

  // two windows of one count and share from a fresh enable
  task automatic pair_test(string name, int count_value, int early_value, bit expect_lock);
    reopen();
    window(count_value, early_value);
    window(count_value, early_value);
    check(name, locked == expect_lock,
          $sformatf("two windows of %0d, share %s: locked %0b, expected %0b", count_value,
                    share(count_value, early_value), locked, expect_lock));
  endtask

  // up to three windows in order from a fresh enable, a negative count left out
  task automatic sequence_test(string name, int first_count, int first_early, int second_count,
                               int second_early, int third_count, int third_early, bit expect_lock);
    string listed;
    reopen();
    listed = share(first_count, first_early);
    window(first_count, first_early);
    if (second_count >= 0) begin
      listed = {listed, ", ", share(second_count, second_early)};
      window(second_count, second_early);
    end
    if (third_count >= 0) begin
      listed = {listed, ", ", share(third_count, third_early)};
      window(third_count, third_early);
    end
    check(name, locked == expect_lock,
          $sformatf("windows %s: locked %0b, expected %0b", listed, locked, expect_lock));
  endtask

  // two windows in a row while locked, each one-sided or not
  task automatic raise_test(string name, int first_count, int first_early, int second_count,
                            int second_early, bit expect_raise);
    int raises_before;
    lock_up();
    raises_before = raises;
    window(first_count, first_early);
    window(second_count, second_early);
    check(name, raises - raises_before == int'(expect_raise) && window_raise == expect_raise && locked,
          $sformatf("shares %s then %s: %0d raise, expected %0d, locked %0b", share(first_count, first_early),
                    share(second_count, second_early), raises - raises_before, expect_raise, locked));
  endtask

  // one window from a fresh enable, or from lock
  task automatic far_test(string name, int count_value, bit from_lock, bit expect_restart);
    int restarts_before;
    string locked_text = "while locked";
    string acquiring_text = "while acquiring";
    if (from_lock)
      lock_up();
    else
      reopen();
    restarts_before = restarts;
    window(count_value, count_value / 2);
    check(name, restarts - restarts_before == int'(expect_restart) && window_restart == expect_restart
          && locked == from_lock,
          $sformatf("one window of %0d %s: %0d restart, expected %0d, locked %0b", count_value,
                    from_lock ? locked_text : acquiring_text, restarts - restarts_before,
                    expect_restart, locked));
  endtask

  // windows until the first restart, at most `limit`
  task automatic windows_to_restart(int count_value, int early_value, int limit, output int taken);
    int restarts_before;
    restarts_before = restarts;
    taken = 0;
    while (restarts == restarts_before && taken < limit) begin
      window(count_value, early_value);
      taken++;
    end
    if (restarts == restarts_before)
      taken = -1;
  endtask

  initial begin
    int taken;
    int second;
    int raises_before;
    int restarts_before;
    bit kept;
    bit relocked;

    // reset
    #1 rst_n = 1'b0;
    @(negedge reference);
    check("reset", locked === 1'b0 && raise === 1'b0 && restart === 1'b0,
          $sformatf("locked %b, raise %b, restart %b in reset", locked, raise, restart));
    rst_n = 1'b1;

    // counts around W
    pair_test("two windows of W - 2", W - 2, (W - 2) / 2, 1'b0);
    pair_test("two windows of W - 1", W - 1, (W - 1) / 2, 1'b1);
    pair_test("two windows of W", W, W / 2, 1'b1);
    pair_test("two windows of W + 1", W + 1, (W + 1) / 2, 1'b1);
    pair_test("two windows of W + 2", W + 2, (W + 2) / 2, 1'b0);
    sequence_test("W - 1 then W + 2", W - 1, 128, W + 2, 128, -1, 0, 1'b0);
    sequence_test("W + 2 then W + 1", W + 2, 128, W + 1, 128, -1, 0, 1'b0);
    sequence_test("W - 1 then W + 1", W - 1, 128, W + 1, 128, -1, 0, 1'b1);
    sequence_test("a single window of W", W, 128, -1, 0, -1, 0, 1'b0);

    // the lock share on the last window only
    sequence_test("share 0% then 50%", W, 0, W, 128, -1, 0, 1'b1);
    sequence_test("share 50% then 0%", W, 128, W, 0, -1, 0, 1'b0);
    sequence_test("share 50%, 0% then 50%", W, 128, W, 0, W, 128, 1'b1);

    // share limits, 4 early >= count and 4 early <= 3 count
    pair_test("share 24.6% on 256", 256, 63, 1'b0);
    pair_test("share 25% on 256", 256, 64, 1'b1);
    pair_test("share 75% on 256", 256, 192, 1'b1);
    pair_test("share 75.4% on 256", 256, 193, 1'b0);
    pair_test("share 24.9% on 257", 257, 64, 1'b0);
    pair_test("share 25.3% on 257", 257, 65, 1'b1);
    pair_test("share 74.7% on 257", 257, 192, 1'b1);
    pair_test("share 75.1% on 257", 257, 193, 1'b0);
    pair_test("share 24.7% on 255", 255, 63, 1'b0);
    pair_test("share 25.1% on 255", 255, 64, 1'b1);
    pair_test("share 74.9% on 255", 255, 191, 1'b1);
    pair_test("share 75.3% on 255", 255, 192, 1'b0);

    // loss of lock
    lock_up();
    window(W - 3, 100);
    check("one window of W - 3 keeps lock", locked, $sformatf("locked %0b", locked));
    window(W, 128);
    window(W + 3, 100);
    check("off, in, off keeps lock", locked, $sformatf("windows W - 3, W, W + 3: locked %0b", locked));
    window(W + 3, 100);
    check("two windows of W + 3 clear lock", !locked, $sformatf("locked %0b", locked));

    lock_up();
    windows(2, W - 3, 100);
    check("two windows of W - 3 clear lock", !locked, $sformatf("locked %0b", locked));

    lock_up();
    kept = 1'b1;
    repeat (6) begin
      window(W + 2, 129);
      kept &= locked;
    end
    repeat (6) begin
      window(W - 2, 127);
      kept &= locked;
    end
    check("windows of W + 2 and W - 2 keep lock", kept,
          $sformatf("6 windows of W + 2 and 6 of W - 2: locked throughout %0b", kept));

    lock_up();
    window(W, 0);
    window(W, 256);
    window(W + 1, 257);
    check("only the count clears lock", locked,
          $sformatf("in-count windows of shares 0%%, 100%% and 100%%: locked %0b", locked));

    // slipping loop, W + 1 at a share of 70% in every other window.
    // it may lock only on two in-count windows in a row, and lose lock only on two off windows.
    reopen();
    relocked = 1'b0;
    repeat (6) begin
      window(W + 1, 180);
      window(W - 2, 127);
      relocked |= locked;
    end
    check("slipping by W - 2 while acquiring", !relocked,
          $sformatf("12 windows alternating W + 1 (share %s) and W - 2: locked at any point %0b",
                    share(W + 1, 180), relocked));
    window(W + 1, 180);
    window(W + 1, 180);
    check("slip stops", locked,
          $sformatf("two windows of W + 1 at share %s: locked %0b", share(W + 1, 180), locked));
    kept = 1'b1;
    repeat (6) begin
      window(W - 3, 127);
      kept &= locked;
      window(W + 1, 180);
      kept &= locked;
    end
    check("slipping by W - 3 while locked", kept,
          $sformatf("12 windows alternating W - 3 and W + 1: locked throughout %0b", kept));
    window(W - 3, 127);
    window(W + 3, 200);
    check("two slips in a row", !locked, $sformatf("W - 3 then W + 3: locked %0b", locked));
    restarts_before = restarts;
    relocked = 1'b0;
    for (int k = 0; k < TIMEOUT / 2 - 1; k++) begin
      window(W + 1, 180);
      window(W - 2, 127);
      relocked |= locked;
    end
    window(W + 1, 180);
    check("slipping after loss of lock", !relocked && restarts == restarts_before,
          $sformatf("31 slipping windows after the loss: locked %0b, %0d restarts", relocked,
                    restarts - restarts_before));
    window(W - 2, 127);
    check("slipping loop times out", window_restart && restarts == restarts_before + 1 && !locked,
          $sformatf("32nd window after the loss: %0d restart", restarts - restarts_before));

    // one-sided shares, 10 early < count or 10 early > 9 count
    raise_test("share 9.8% twice", W, 25, W, 25, 1'b1);
    raise_test("share 90.2% twice", W, 231, W, 231, 1'b1);
    raise_test("share 10.2% twice", W, 26, W, 26, 1'b0);
    raise_test("share 89.8% twice", W, 230, W, 230, 1'b0);
    raise_test("share 9.8% then 90.2%", W, 25, W, 231, 1'b1);
    raise_test("share 9.7% twice on W + 1", W + 1, 25, W + 1, 25, 1'b1);
    raise_test("share 10.1% twice on W + 1", W + 1, 26, W + 1, 26, 1'b0);
    raise_test("share 9.99% then 9.8%", 1001, 100, W, 25, 1'b1);
    raise_test("share 10.00% then 9.8%", 1000, 100, W, 25, 1'b0);
    raise_test("share 90.01% then 90.2%", 1001, 901, W, 231, 1'b1);
    raise_test("share 90.00% then 90.2%", 1000, 900, W, 231, 1'b0);

    lock_up();
    raises_before = raises;
    windows(4, W, 25);
    check("four one-sided windows", raises - raises_before == 2 && locked,
          $sformatf("four windows of share %s: %0d raises, locked %0b", share(W, 25), raises - raises_before,
                    locked));
    window(W, 25);
    check("a fifth one-sided window", raises - raises_before == 2,
          $sformatf("%0d raises after five windows", raises - raises_before));
    window(W, 25);
    check("a sixth one-sided window", raises - raises_before == 3 && locked,
          $sformatf("%0d raises after six windows, locked %0b", raises - raises_before, locked));

    lock_up();
    raises_before = raises;
    window(W, 25);
    window(W, 128);
    window(W, 231);
    check("one-sided windows apart", raises == raises_before,
          $sformatf("shares 9.8%%, 50%% and 90.2%%: %0d raises", raises - raises_before));

    reopen();
    raises_before = raises;
    window(W - 3, 20);
    window(W - 3, 20);
    window(W, 25);
    window(W, 25);
    check("no raise while acquiring", raises == raises_before && !locked,
          $sformatf("one-sided windows while acquiring: %0d raises, locked %0b", raises - raises_before, locked));

    lock_up();
    raises_before = raises;
    window(W - 3, 20);
    window(W + 3, 20);
    check("loss of lock before a raise", raises == raises_before && !locked,
          $sformatf("two one-sided windows off count: %0d raises, locked %0b", raises - raises_before, locked));

    // far windows
    far_test("W + 33 while acquiring", W + 33, 1'b0, 1'b1);
    far_test("W + 32 while acquiring", W + 32, 1'b0, 1'b0);
    far_test("W - 33 while acquiring", W - 33, 1'b0, 1'b1);
    far_test("W - 32 while acquiring", W - 32, 1'b0, 1'b0);
    far_test("W + 33 while locked", W + 33, 1'b1, 1'b0);
    far_test("W - 33 while locked", W - 33, 1'b1, 1'b0);
    far_test("zero count while acquiring", 0, 1'b0, 1'b1);

    // timeout
    reopen();
    windows_to_restart(W + 5, 130, 40, taken);
    windows_to_restart(W + 5, 130, 40, second);
    check("timeout", taken == TIMEOUT && second == TIMEOUT,
          $sformatf("windows of W + 5 from enable: restart at window %0d, again %0d windows later", taken, second));

    reopen();
    windows(10, W + 5, 130);
    window(W + 40, 150);
    windows_to_restart(W + 5, 130, 40, taken);
    check("timeout after a far restart", window_restart && taken == TIMEOUT,
          $sformatf("restart %0d windows after a far window's restart", taken));

    lock_up();
    windows(40, W, 128);
    restarts_before = restarts;
    window(W + 5, 130);
    window(W + 5, 130);
    windows_to_restart(W + 5, 130, 40, taken);
    check("timeout after loss of lock", restarts_before == restarts - 1 && taken == TIMEOUT,
          $sformatf("40 locked windows without restart, then restart %0d windows after the loss", taken));

    reopen();
    restarts_before = restarts;
    windows(TIMEOUT - 2, W + 5, 130);
    window(W, 128);
    window(W, 128);
    check("lock on the 32nd window", restarts == restarts_before && locked,
          $sformatf("lock on window %0d: %0d restarts, locked %0b", TIMEOUT, restarts - restarts_before, locked));

    reopen();
    windows(TIMEOUT - 1, W + 5, 130);
    enable = 1'b0;
    restarts_before = restarts;
    window(W + 5, 130);
    window(W + 40, 150);
    check("done ignored while enable is low", restarts == restarts_before && !locked,
          $sformatf("%0d restarts from windows with enable low", restarts - restarts_before));
    enable = 1'b1;
    windows_to_restart(W + 5, 130, 40, taken);
    check("enable low clears the timeout", taken == TIMEOUT,
          $sformatf("restart %0d windows after enable rose again", taken));

    // enable low
    lock_up();
    @(negedge reference);
    enable = 1'b0;
    @(negedge reference);
    check("enable low clears lock", !locked, $sformatf("locked %0b one cycle after enable fell", locked));
    enable = 1'b1;
    window(W, 128);
    check("enable low clears the in-count streak", !locked,
          $sformatf("one window of W after enable rose: locked %0b", locked));

    check("pulses one cycle", long_pulses == 0,
          $sformatf("%0d cycles of raise or restart high after a cycle high, of %0d raises and %0d restarts",
                    long_pulses, raises, restarts));
    check("outputs known", unknown_cycles == 0,
          $sformatf("%0d cycles with an unknown output", unknown_cycles));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
