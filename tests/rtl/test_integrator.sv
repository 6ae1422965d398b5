`timescale 1ns/1ps

module test_integrator;

  localparam int ONE = 16384;
  localparam int TOP = 127 * ONE;
  localparam int ACQUIRE = 512;
  localparam int LOCK = 1;
  localparam int STRETCH = 64;
  localparam int LOCK_STAGE = 5;

  logic fb = 1'b0;
  logic rst_n;
  logic early = 1'b0;
  logic fine = 1'b0;
  logic [6:0] preset = 7'd37;
  logic [6:0] dac_code;
  logic [126:0] thermometer;

  logic hold_rst_n;
  logic hold_early = 1'b0;
  logic hold_fine = 1'b0;
  logic [6:0] hold_preset = 7'd10;
  logic [6:0] hold_code;
  logic [126:0] hold_thermometer;

  int passed = 0;
  int failed = 0;
  bit watching = 1'b0;
  int bad_outputs = 0;
  int watched = 0;
  logic [31:0] lfsr = 32'h1d2c3b4a;

  always #2 fb = ~fb;

  integrator dut (
    .fb(fb),
    .rst_n(rst_n),
    .early(early),
    .fine(fine),
    .preset(preset),
    .dac_code(dac_code),
    .thermometer(thermometer)
  );

  // step 1/4 LSB while acquiring and none at the last lock stage, so the accumulator can be parked
  integrator #(
    .ACQUIRE_STEP(4096),
    .LOCK_STEP(0)
  ) hold (
    .fb(fb),
    .rst_n(hold_rst_n),
    .early(hold_early),
    .fine(hold_fine),
    .preset(hold_preset),
    .dac_code(hold_code),
    .thermometer(hold_thermometer)
  );

  // lines below the code set and the rest clear
  function automatic bit outputs_ok(logic [6:0] code, logic [126:0] bits);
    if ($isunknown(code) || $isunknown(bits))
      return 1'b0;
    return bits === (127'(1) << code) - 127'(1);
  endfunction

  // output watch on every cycle
  always @(negedge fb)
    if (watching) begin
      watched++;
      if (!outputs_ok(dac_code, thermometer) || !outputs_ok(hold_code, hold_thermometer))
        bad_outputs++;
    end

  task automatic check(string name, bit ok, string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic cycle(bit up);
    @(negedge fb);
    early = up;
    @(posedge fb);
    #0.1;
  endtask

  task automatic cycles(int count, bit up);
    repeat (count) cycle(up);
  endtask

  task automatic alternate(int count, bit first);
    for (int k = 0; k < count; k++)
      cycle(k % 2 == 0 ? first : !first);
  endtask

  function automatic int stage_step(int stage);
    return (ACQUIRE >> (2 * stage)) <= LOCK ? LOCK : ACQUIRE >> (2 * stage);
  endfunction

  // One stretch of the lock gear, early decisions first, must move the
  // accumulator by exactly (2 early - 64) steps of the stage.
  task automatic stretch_check(string name, int early_cycles, int stage);
    int start;
    int expected;

    start = dut.accumulator;
    cycles(early_cycles, 1'b1);
    cycles(STRETCH - early_cycles, 1'b0);
    expected = (2 * early_cycles - STRETCH) * stage_step(stage);
    check(name, int'(dut.accumulator) - start == expected,
          $sformatf("%0d early in %0d: accumulator moved by %0d/%0d, expected %0d (stage %0d, step %0d)",
                    early_cycles, STRETCH, int'(dut.accumulator) - start, ONE, expected, stage,
                    stage_step(stage)));
  endtask

  // Sum the code over a window of alternating early and late cycles, after a
  // short settling, so the accumulator ends where it began. A window of a whole
  // number of modulator periods makes the sum exact.
  task automatic dither_sum(int window, output longint total);
    for (int k = 0; k < 4; k++)
      cycle(k % 2 == 0);
    total = 0;
    for (int k = 0; k < window; k++) begin
      @(negedge fb);
      total += dac_code;
      early = k % 2 == 0;
      @(posedge fb);
    end
  endtask

  task automatic reset_main(logic [6:0] code);
    @(negedge fb);
    preset = code;
    #0.5 rst_n = 1'b0;
    @(posedge fb);
    #0.5 rst_n = 1'b1;
  endtask

  task automatic gear_test(string name, bit lock_gear, int step, int window, int ramp);
    longint base_sum;
    longint raised_sum;
    longint lowered_sum;
    longint expected;
    int peak;

    fine = lock_gear;
    reset_main(7'd40);
    // balanced stretches down to the lock step
    if (lock_gear)
      alternate(LOCK_STAGE * STRETCH, 1'b1);
    early = 1'b0;
    dither_sum(window, base_sum);
    cycles(ramp, 1'b1);
    peak = dut.accumulator;
    dither_sum(window, raised_sum);
    cycles(ramp, 1'b0);
    dither_sum(window, lowered_sum);
    expected = longint'(window) * 40 + longint'(window) * step / (2 * ONE);
    check({name, " base"}, base_sum == expected,
          $sformatf("code sum %0d over %0d cycles, expected %0d", base_sum, window, expected));
    check({name, " up"}, peak == 41 * ONE && raised_sum - base_sum == window,
          $sformatf("%0d early cycles: accumulator %0d/16384, average code up by %0d/%0d",
                    ramp, peak, raised_sum - base_sum, window));
    check({name, " down"}, base_sum == lowered_sum,
          $sformatf("%0d late cycles: average code down by %0d/%0d", ramp, raised_sum - lowered_sum, window));
  endtask

  task automatic park_test(logic [6:0] base, int quarters);
    int codes[4];
    int high;
    longint total;
    int fraction;

    fraction = quarters * ONE / 4;
    @(negedge fb);
    hold_fine = 1'b0;
    hold_preset = base;
    hold_early = 1'b1;
    #0.5 hold_rst_n = 1'b0;
    #0.5 hold_rst_n = 1'b1;
    repeat (quarters) @(posedge fb);

    // balanced stretches until the step is zero, each ending where it began
    for (int k = 0; k < 7 * STRETCH; k++) begin
      @(negedge fb);
      hold_fine = 1'b1;
      hold_early = k % 2 == 0;
    end
    @(negedge fb);
    hold_early = 1'b1;
    repeat (8) @(posedge fb);

    high = 0;
    foreach (codes[k]) begin
      @(negedge fb);
      codes[k] = hold_code;
      if (hold_code == base + 1)
        high++;
      else if (hold_code != base)
        high = -100;
    end
    check($sformatf("delta-sigma %0d+%0d/4", base, quarters),
          high == quarters && hold.accumulator == base * ONE + fraction,
          $sformatf("accumulator %0d/16384, codes %0d %0d %0d %0d", hold.accumulator,
                    codes[0], codes[1], codes[2], codes[3]));

    total = 0;
    repeat (ONE) begin
      @(negedge fb);
      total += hold_code;
    end
    check($sformatf("delta-sigma %0d+%0d/4 mean", base, quarters),
          total == longint'(base) * ONE + fraction,
          $sformatf("code sum %0d over 16384 cycles, expected %0d", total,
                    longint'(base) * ONE + fraction));
  endtask

  // The code sum over any window equals the accumulator sum over the window one
  // cycle earlier, corrected by the residue at both ends.
  task automatic tracking_test(string name, bit lock_gear, int count);
    longint codes;
    longint states;
    int first_residue;
    int mismatches;

    fine = lock_gear;
    reset_main(7'd64);
    @(negedge fb);
    first_residue = dut.residue;
    codes = 0;
    states = 0;
    repeat (count) begin
      states += dut.accumulator;
      lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      early = lfsr[0];
      @(negedge fb);
      codes += dac_code;
    end
    check(name, codes * ONE == states + first_residue - dut.residue,
          $sformatf("%0d random cycles, code sum %0d, accumulator sum %0d/16384",
                    count, codes, states + first_residue - dut.residue));
  endtask

  task automatic rail_test();
    int held;
    int off_rail;

    fine = 1'b0;
    reset_main(7'd120);
    cycles(8 * 32 + 40, 1'b1);
    held = dut.accumulator;
    off_rail = 0;
    repeat (64) begin
      cycle(1'b1);
      if (dac_code != 127 || thermometer != '1 || dut.accumulator != TOP)
        off_rail++;
    end
    cycle(1'b0);
    check("top rail", held == TOP && off_rail == 0 && dut.accumulator == TOP - ACQUIRE,
          $sformatf("accumulator %0d/16384 held for 64 early cycles, %0d/16384 after one late",
                    held, dut.accumulator));

    reset_main(7'd5);
    cycles(5 * 32 + 40, 1'b0);
    held = dut.accumulator;
    off_rail = 0;
    repeat (64) begin
      cycle(1'b0);
      if (dac_code != 0 || thermometer != '0 || dut.accumulator != 0)
        off_rail++;
    end
    cycle(1'b1);
    check("bottom rail", held == 0 && off_rail == 0 && dut.accumulator == ACQUIRE,
          $sformatf("accumulator %0d held for 64 late cycles, %0d/16384 after one early",
                    held, dut.accumulator));

    fine = 1'b1;
    reset_main(7'd0);
    alternate(LOCK_STAGE * STRETCH, 1'b1);
    cycles(16, 1'b0);
    cycle(1'b1);
    check("bottom rail lock gear", dut.accumulator == LOCK,
          $sformatf("accumulator %0d/16384 after the stages, 16 late and one early", dut.accumulator));
  endtask

  // Asked for the lock gear during a limit cycle of rise and fall steps, the
  // integrator keeps acquiring for `keep` more cycles one way, and at the turning
  // point after them must land on the middle of the swing that ends there. With
  // no limit cycle to enter from (keep < 0), the lock gear starts at the request.
  // The first stage has the acquiring step, and its stretch counts from the entry,
  // of which `counted` cycles (`counted_early` early) have passed at the entry check.
  task automatic switch_test(string name, int rise, int fall, int stop_after, int keep, int expected,
                             int counted, int counted_early);
    bit way;
    int rest;
    int rest_early;
    int stretch_end;

    fine = 1'b0;
    reset_main(7'd40);
    repeat (3) begin
      cycles(rise, 1'b1);
      cycles(fall, 1'b0);
    end
    cycles(stop_after, 1'b1);
    way = stop_after > 0;
    @(negedge fb);
    fine = 1'b1;
    early = way;
    @(posedge fb);
    #0.1;
    if (keep >= 0) begin
      cycles(keep, way);
      cycle(!way);
    end
    check(name, dut.accumulator == expected,
          $sformatf("accumulator %0d/16384 on entering the lock gear, expected %0d/16384",
                    dut.accumulator, expected));
    cycle(1'b1);
    check({name, " then first stage steps"}, dut.accumulator == expected + ACQUIRE,
          $sformatf("accumulator %0d/16384 one early cycle later", dut.accumulator));

    // the rest of the first stretch, balanced, then one early step of the second stage
    rest = STRETCH - counted - 1;
    rest_early = rest / 2;
    alternate(rest, 1'b0);
    stretch_end = dut.accumulator;
    cycle(1'b1);
    check({name, " then the second stage"},
          stretch_end == expected + ACQUIRE + (2 * rest_early - rest) * ACQUIRE
          && dut.accumulator == stretch_end + ACQUIRE / 4,
          $sformatf("%0d of %0d early from the entry: accumulator %0d/16384 at the stretch's end, then step %0d",
                    counted_early + 1 + rest_early, STRETCH, stretch_end, int'(dut.accumulator) - stretch_end));
    fine = 1'b0;
  endtask

  // Stretches of the lock gear with their early counts: 16 to 48 divides the
  // step by 4, anything else keeps it, and the last stage keeps the lock step.
  task automatic stage_test();
    fine = 1'b1;
    reset_main(7'd64);
    stretch_check("stage 0, 16 early: shift", 16, 0);
    stretch_check("stage 1, 48 early: shift", 48, 1);
    stretch_check("stage 2, 15 early: no shift", 15, 2);
    stretch_check("stage 2, 49 early: no shift", 49, 2);
    stretch_check("stage 2, 32 early: shift", 32, 2);
    stretch_check("stage 3, none early: no shift", 0, 3);
    stretch_check("stage 3, 64 early: no shift", 64, 3);
    stretch_check("stage 3, 32 early: shift", 32, 3);
    stretch_check("stage 4, 40 early: shift to the lock step", 40, 4);
    stretch_check("stage 5, 32 early: lock step kept", 32, 5);
    stretch_check("stage 5, 16 early: lock step kept", 16, 5);
    fine = 1'b0;
  endtask

  // Dropping the request, or a reset, in the middle of a stretch at a later stage
  // must restart the lock gear at the first stage with an empty stretch: a first
  // stretch of 40 early would be unbalanced with the 20 early left from before.
  task automatic restart_test(string name, bit by_reset);
    int start;

    fine = 1'b1;
    reset_main(7'd64);
    stretch_check({name, ": stage 0"}, 40, 0);
    stretch_check({name, ": stage 1"}, 40, 1);
    stretch_check({name, ": stage 2"}, 40, 2);
    start = dut.accumulator;
    cycles(20, 1'b1);
    if (by_reset) begin
      reset_main(7'd64);
    end else begin
      fine = 1'b0;
      cycle(1'b0);
      check({name, ": acquiring step"}, dut.accumulator == start + 20 * stage_step(3) - ACQUIRE,
            $sformatf("accumulator moved by %0d/16384 with 20 early at stage 3 and one late acquiring",
                      int'(dut.accumulator) - start));
      fine = 1'b1;
    end
    stretch_check({name, ": restart at stage 0"}, 40, 0);
    stretch_check({name, ": then stage 1"}, 40, 1);
    fine = 1'b0;
  endtask

  task automatic reset_test(logic [6:0] code);
    bit ok;

    @(negedge fb);
    preset = code;
    #0.5 rst_n = 1'b0;
    #0.5;
    ok = outputs_ok(dac_code, thermometer) && dac_code == code
         && dut.accumulator == code * ONE && dut.residue == 0;
    check($sformatf("reset preset %0d", code), ok,
          $sformatf("code %0d, thermometer ones %0d, no unknown bits %0d", dac_code,
                    $countones(thermometer), !$isunknown(thermometer)));
    @(negedge fb);
    rst_n = 1'b1;
  endtask

  initial begin
    rst_n = 1'b0;
    hold_rst_n = 1'b0;
    #1;
    check("reset from power-up", outputs_ok(dac_code, thermometer) && dac_code == 37
          && outputs_ok(hold_code, hold_thermometer) && hold_code == 10,
          $sformatf("codes %0d and %0d before any clock edge", dac_code, hold_code));
    rst_n = 1'b1;
    hold_rst_n = 1'b1;
    watching = 1'b1;

    // reset mid-run, between clock edges
    cycles(50, 1'b1);
    reset_test(7'd99);
    cycles(50, 1'b0);
    reset_test(7'd0);
    reset_test(7'd127);

    gear_test("acquire gear", 1'b0, ACQUIRE, 1024, 32);
    gear_test("lock gear", 1'b1, LOCK, 2 * ONE / LOCK, ONE / LOCK);

    park_test(7'd10, 1);
    park_test(7'd10, 3);
    park_test(7'd126, 3);
    park_test(7'd0, 2);

    tracking_test("tracking acquire gear", 1'b0, 3000);
    tracking_test("tracking lock gear", 1'b1, 3000);

    rail_test();

    // swing from 40 up 6 steps and back; asked 6 steps up, 3 more up, then a peak at 40 + 9 steps
    // over the trough at 40: middle at 40 + 4.5 steps
    switch_test("lock gear entry at the next peak", 6, 6, 6, 2, 40 * ONE + 9 * ACQUIRE / 2, 0, 0);
    // asked at the trough at 40, 4 more down, then a trough at 40 - 4 steps under the peak at
    // 40 + 6: middle at 40 + 1 step
    switch_test("lock gear entry at the next trough", 6, 6, 0, 3, 40 * ONE + ACQUIRE, 0, 0);
    // drifting swing: asked at 40 + 9 steps after the trough at 40 + 6, peak at 40 + 10: middle at 40 + 8
    switch_test("lock gear entry on a drift", 7, 5, 3, 0, 40 * ONE + 8 * ACQUIRE, 0, 0);
    // no turning point within 64 cycles of the last: 66 acquiring steps up from the trough, no move,
    // then 11 first-stage steps up and the closing one down, 12 cycles into the stretch
    switch_test("lock gear entry with no turning point", 6, 6, 6, 70, 40 * ONE + 76 * ACQUIRE, 12, 11);
    // a swing of 70 steps, wider than 2 LSB, is a slew, so the accumulator is left where it is and
    // the request's own cycle is the stretch's first
    switch_test("lock gear entry on a slew", 80, 70, 2, -1, 40 * ONE + 33 * ACQUIRE, 1, 1);
    // turning points older than 64 cycles are forgotten, so a swing followed by a rise of 70 is not used
    switch_test("lock gear entry after a long rise", 6, 6, 70, -1, 40 * ONE + 71 * ACQUIRE, 1, 1);

    stage_test();
    restart_test("restart on a dropped request", 1'b0);
    restart_test("restart on reset", 1'b1);

    watching = 1'b0;
    check("thermometer monotonic", bad_outputs == 0 && watched > 0,
          $sformatf("%0d of %0d cycles with a bad or unknown output", bad_outputs, watched));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
