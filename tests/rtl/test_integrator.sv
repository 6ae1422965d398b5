`timescale 1ns/1ps

module segment_watch (
  input logic        fb,
  input logic        rst_n,
  input logic        watching,
  input logic [10:0] dac_code,
  input logic [6:0]  coarse_code,
  input logic [5:0]  fine_code,
  input logic [90:0] coarse_sink,
  input logic [31:0] fine_sink
);

  int watched = 0;
  int bad = 0;
  int bad_moves = 0;
  logic consistent;
  logic [6:0] last_coarse;
  bit fresh = 1'b1;

  // Each argument is tested for unknown bits apart, because Icarus 13 finds
  // unknown bits in a concatenation of automatic arguments that has none.
  function automatic logic segments_ok(logic [10:0] code, logic [6:0] coarse, logic [5:0] fine,
                                       logic [90:0] coarse_lines, logic [31:0] fine_lines);
    if ($isunknown(code) || $isunknown(coarse) || $isunknown(fine) || $isunknown(coarse_lines)
        || $isunknown(fine_lines))
      return 1'b0;
    if (coarse > 91 || fine > 32 || code != 16 * coarse + fine)
      return 1'b0;
    for (int i = 0; i < 91; i++)
      if (coarse_lines[i] != (coarse <= i))
        return 1'b0;
    for (int j = 0; j < 32; j++)
      if (fine_lines[j] != (fine <= j))
        return 1'b0;
    return 1'b1;
  endfunction

  // coarse code after the last one, moved only as far as the fine range needs
  function automatic int coarse_rule(int last, int code);
    if (code > 16 * last + 32)
      return (code - 17) / 16;
    if (code < 16 * last)
      return code / 16;
    return last;
  endfunction

  assign consistent = segments_ok(dac_code, coarse_code, fine_code, coarse_sink, fine_sink);

  always @(negedge rst_n)
    fresh = 1'b1;

  always @(negedge fb)
    if (watching) begin
      watched++;
      if (!consistent)
        bad++;
      if (!fresh && rst_n && !$isunknown(coarse_code)
          && int'(coarse_code) != coarse_rule(last_coarse, dac_code))
        bad_moves++;
      last_coarse = coarse_code;
      fresh = 1'b0;
    end

endmodule

module test_integrator;

  localparam int FINE = 1024;
  localparam int COARSE = 16 * FINE;
  localparam int CODE_TOP = 1488;
  localparam int TOP = CODE_TOP * FINE;
  localparam int ACQUIRE = 512;
  localparam int LOCK = 1;
  localparam int STRETCH = 64;
  localparam int LOCK_STAGE = 5;

  logic fb = 1'b0;
  logic rst_n;
  logic early = 1'b0;
  logic fine = 1'b0;
  logic held = 1'b0;
  logic load = 1'b0;
  logic [10:0] load_code = '0;
  logic raise = 1'b0;
  logic [6:0] preset = 7'd37;
  logic [10:0] dac_code;
  logic [6:0] coarse_code;
  logic [5:0] fine_code;
  logic [90:0] coarse_sink;
  logic [31:0] fine_sink;

  logic hold_rst_n;
  logic hold_early = 1'b0;
  logic hold_fine = 1'b0;
  logic [6:0] hold_preset = 7'd10;
  logic [10:0] hold_code;
  logic [6:0] hold_coarse;
  logic [5:0] hold_fine_code;
  logic [90:0] hold_coarse_sink;
  logic [31:0] hold_fine_sink;

  logic toggle_rst_n;
  logic toggle_early = 1'b0;
  logic [6:0] toggle_preset = 7'd20;
  logic [10:0] toggle_code;
  logic [6:0] toggle_coarse;
  logic [5:0] toggle_fine_code;
  logic [90:0] toggle_coarse_sink;
  logic [31:0] toggle_fine_sink;

  logic leap_rst_n;
  logic leap_early = 1'b0;
  logic [6:0] leap_preset = 7'd20;
  logic [10:0] leap_code;
  logic [6:0] leap_coarse;
  logic [5:0] leap_fine_code;
  logic [90:0] leap_coarse_sink;
  logic [31:0] leap_fine_sink;

  int passed = 0;
  int failed = 0;
  bit watching = 1'b0;
  logic [31:0] lfsr = 32'h1d2c3b4a;

  always #2 fb = ~fb;

  integrator dut (
    .fb(fb),
    .rst_n(rst_n),
    .early(early),
    .fine(fine),
    .hold(held),
    .load(load),
    .load_code(load_code),
    .raise(raise),
    .preset(preset),
    .dac_code(dac_code),
    .coarse_code(coarse_code),
    .fine_code(fine_code),
    .coarse_sink(coarse_sink),
    .fine_sink(fine_sink)
  );

  // step 1/4 fine LSB while acquiring and none at the last lock stage, so the accumulator can be parked
  integrator #(
    .ACQUIRE_STEP(256),
    .LOCK_STEP(0)
  ) hold (
    .fb(fb),
    .rst_n(hold_rst_n),
    .early(hold_early),
    .fine(hold_fine),
    .hold(1'b0),
    .load(1'b0),
    .load_code(11'd0),
    .raise(1'b0),
    .preset(hold_preset),
    .dac_code(hold_code),
    .coarse_code(hold_coarse),
    .fine_code(hold_fine_code),
    .coarse_sink(hold_coarse_sink),
    .fine_sink(hold_fine_sink)
  );

  // step of one fine LSB, so alternating decisions toggle the code every cycle
  integrator #(
    .ACQUIRE_STEP(FINE)
  ) toggle (
    .fb(fb),
    .rst_n(toggle_rst_n),
    .early(toggle_early),
    .fine(1'b0),
    .hold(1'b0),
    .load(1'b0),
    .load_code(11'd0),
    .raise(1'b0),
    .preset(toggle_preset),
    .dac_code(toggle_code),
    .coarse_code(toggle_coarse),
    .fine_code(toggle_fine_code),
    .coarse_sink(toggle_coarse_sink),
    .fine_sink(toggle_fine_sink)
  );

  // step of 17 fine LSBs, the largest jump of the lock gear's entry, on every cycle
  integrator #(
    .ACQUIRE_STEP(17 * FINE)
  ) leap (
    .fb(fb),
    .rst_n(leap_rst_n),
    .early(leap_early),
    .fine(1'b0),
    .hold(1'b0),
    .load(1'b0),
    .load_code(11'd0),
    .raise(1'b0),
    .preset(leap_preset),
    .dac_code(leap_code),
    .coarse_code(leap_coarse),
    .fine_code(leap_fine_code),
    .coarse_sink(leap_coarse_sink),
    .fine_sink(leap_fine_sink)
  );

  // output watch on every cycle
  segment_watch watch_dut (fb, rst_n, watching, dac_code, coarse_code, fine_code, coarse_sink, fine_sink);
  segment_watch watch_hold (fb, hold_rst_n, watching, hold_code, hold_coarse, hold_fine_code,
                            hold_coarse_sink, hold_fine_sink);
  segment_watch watch_toggle (fb, toggle_rst_n, watching, toggle_code, toggle_coarse, toggle_fine_code,
                              toggle_coarse_sink, toggle_fine_sink);
  segment_watch watch_leap (fb, leap_rst_n, watching, leap_code, leap_coarse, leap_fine_code,
                            leap_coarse_sink, leap_fine_sink);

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

  function automatic int code_at_reset(int code);
    return 16 * (code > 91 ? 91 : code) + 16;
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
                    early_cycles, STRETCH, int'(dut.accumulator) - start, FINE, expected, stage,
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

  // A ramp of one coarse unit, 16 fine LSBs, crosses the fine segment's top
  // from the reset code, so the dither above it toggles across a transfer point.
  task automatic gear_test(string name, bit lock_gear, int step, int window, int ramp);
    longint base_sum;
    longint raised_sum;
    longint lowered_sum;
    longint expected;
    int base;
    int peak;

    fine = lock_gear;
    reset_main(7'd40);
    base = code_at_reset(40);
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
    expected = longint'(window) * base + longint'(window) * step / (2 * FINE);
    check({name, " base"}, base_sum == expected,
          $sformatf("code sum %0d over %0d cycles, expected %0d", base_sum, window, expected));
    check({name, " up"}, peak == (base + 16) * FINE && raised_sum - base_sum == 16 * window,
          $sformatf("%0d early cycles: accumulator %0d/1024, average code up by %0d/%0d",
                    ramp, peak, raised_sum - base_sum, window));
    check({name, " down"}, base_sum == lowered_sum,
          $sformatf("%0d late cycles: average code down by %0d/%0d", ramp, raised_sum - lowered_sum, window));
  endtask

  // Park the accumulator `quarters` quarter fine LSBs from the reset code, up or down.
  task automatic park_test(logic [6:0] code, int quarters);
    int codes[4];
    int high;
    int parked;
    int base;
    int fraction;
    longint total;

    parked = 4 * code_at_reset(code) + quarters;
    base = parked / 4;
    fraction = parked % 4;
    @(negedge fb);
    hold_fine = 1'b0;
    hold_preset = code;
    hold_early = quarters > 0;
    #0.5 hold_rst_n = 1'b0;
    #0.5 hold_rst_n = 1'b1;
    repeat (quarters > 0 ? quarters : -quarters) @(posedge fb);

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
    check($sformatf("delta-sigma %0d+%0d/4", base, fraction),
          high == fraction && hold.accumulator == parked * FINE / 4,
          $sformatf("accumulator %0d/1024, codes %0d %0d %0d %0d", hold.accumulator,
                    codes[0], codes[1], codes[2], codes[3]));

    total = 0;
    repeat (COARSE) begin
      @(negedge fb);
      total += hold_code;
    end
    check($sformatf("delta-sigma %0d+%0d/4 mean", base, fraction),
          total == longint'(parked) * COARSE / 4,
          $sformatf("code sum %0d over %0d cycles, expected %0d", total, COARSE,
                    longint'(parked) * COARSE / 4));
  endtask

  // The code sum over any window equals the accumulator sum over the window one
  // cycle earlier, corrected by the residue at both ends.
  task automatic tracking_test(string name, bit lock_gear, int count);
    longint codes;
    longint states;
    int first_residue;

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
    check(name, codes * FINE == states + first_residue - dut.residue,
          $sformatf("%0d random cycles, code sum %0d, accumulator sum %0d/1024",
                    count, codes, states + first_residue - dut.residue));
  endtask

  // every output at the top rail
  function automatic bit at_top();
    return dac_code == CODE_TOP && coarse_code == 91 && fine_code == 32
           && coarse_sink == '0 && fine_sink == '0 && dut.accumulator == TOP;
  endfunction

  // every output at the bottom rail
  function automatic bit at_bottom();
    return dac_code == 0 && coarse_code == 0 && fine_code == 0
           && coarse_sink == '1 && fine_sink == '1 && dut.accumulator == 0;
  endfunction

  task automatic rail_test();
    int held;
    int off_rail;

    fine = 1'b0;
    reset_main(7'd93);
    cycles(96 + 40, 1'b1);
    held = dut.accumulator;
    off_rail = 0;
    repeat (64) begin
      cycle(1'b1);
      if (!at_top())
        off_rail++;
    end
    cycle(1'b0);
    check("top rail", held == TOP && off_rail == 0 && dut.accumulator == TOP - ACQUIRE,
          $sformatf("accumulator %0d/1024 held for 64 early cycles with every sink line off (%0d off the rail), %0d/1024 after one late",
                    held, off_rail, dut.accumulator));

    reset_main(7'd2);
    cycles(96 + 40, 1'b0);
    held = dut.accumulator;
    off_rail = 0;
    repeat (64) begin
      cycle(1'b0);
      if (!at_bottom())
        off_rail++;
    end
    cycle(1'b1);
    check("bottom rail", held == 0 && off_rail == 0 && dut.accumulator == ACQUIRE,
          $sformatf("accumulator %0d held for 64 late cycles with every sink line on (%0d off the rail), %0d/1024 after one early",
                    held, off_rail, dut.accumulator));

    // the lock gear's rails, then a partial acquiring step to each
    reset_main(7'd0);
    cycles(32 + 8, 1'b0);
    fine = 1'b1;
    alternate(LOCK_STAGE * STRETCH, 1'b1);
    off_rail = 0;
    repeat (16) begin
      cycle(1'b0);
      if (!at_bottom())
        off_rail++;
    end
    cycle(1'b1);
    check("bottom rail lock gear", off_rail == 0 && dut.accumulator == LOCK,
          $sformatf("accumulator %0d/1024 after the stages, 16 late (%0d off the rail) and one early",
                    dut.accumulator, off_rail));
    fine = 1'b0;
    cycle(1'b0);
    cycle(1'b0);
    check("bottom rail partial step", at_bottom(),
          $sformatf("accumulator %0d/1024 and code %0d after two late acquiring steps from the lock step",
                    dut.accumulator, dac_code));

    reset_main(7'd93);
    cycles(96 + 8, 1'b1);
    fine = 1'b1;
    alternate(LOCK_STAGE * STRETCH, 1'b0);
    off_rail = 0;
    repeat (16) begin
      cycle(1'b1);
      if (!at_top())
        off_rail++;
    end
    cycle(1'b0);
    check("top rail lock gear", off_rail == 0 && dut.accumulator == TOP - LOCK,
          $sformatf("accumulator %0d/1024 after the stages, 16 early (%0d off the rail) and one late",
                    dut.accumulator, off_rail));
    fine = 1'b0;
    cycle(1'b1);
    cycle(1'b1);
    check("top rail partial step", at_top(),
          $sformatf("accumulator %0d/1024 and code %0d after two early acquiring steps from the lock step",
                    dut.accumulator, dac_code));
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
          $sformatf("accumulator %0d/1024 on entering the lock gear, expected %0d/1024",
                    dut.accumulator, expected));
    cycle(1'b1);
    check({name, " then first stage steps"}, dut.accumulator == expected + ACQUIRE,
          $sformatf("accumulator %0d/1024 one early cycle later", dut.accumulator));

    // the rest of the first stretch, balanced, then one early step of the second stage
    rest = STRETCH - counted - 1;
    rest_early = rest / 2;
    alternate(rest, 1'b0);
    stretch_end = dut.accumulator;
    cycle(1'b1);
    check({name, " then the second stage"},
          stretch_end == expected + ACQUIRE + (2 * rest_early - rest) * ACQUIRE
          && dut.accumulator == stretch_end + ACQUIRE / 4,
          $sformatf("%0d of %0d early from the entry: accumulator %0d/1024 at the stretch's end, then step %0d",
                    counted_early + 1 + rest_early, STRETCH, stretch_end, int'(dut.accumulator) - stretch_end));
    fine = 1'b0;
  endtask

  // The widest swing the entry takes, 64 acquiring steps or 32 fine LSBs, with
  // a start `offset` steps up that puts a carry of the delta-sigma on the turning
  // point and none on the middle, so the code jumps by 17 fine LSBs.
  task automatic entry_jump_test(string name, bit at_peak, int offset, int code_before, int code_after);
    int middle;
    int turning_code;
    int middle_code;

    fine = 1'b0;
    reset_main(7'd40);
    cycles(offset, 1'b1);
    repeat (3) begin
      cycles(64, at_peak);
      cycles(64, !at_peak);
    end
    cycles(32, at_peak);
    @(negedge fb);
    fine = 1'b1;
    early = at_peak;
    @(posedge fb);
    #0.1;
    cycles(31, at_peak);
    cycle(!at_peak);
    middle = dut.accumulator;
    turning_code = dac_code;
    cycle(1'b1);
    middle_code = dac_code;
    check(name, middle == code_at_reset(40) * FINE + (offset + (at_peak ? 32 : -32)) * ACQUIRE
                && turning_code == code_before && middle_code == code_after && watch_dut.consistent,
          $sformatf("accumulator %0d/1024 on entering, code %0d then %0d (coarse %0d, fine %0d), expected %0d then %0d",
                    middle, turning_code, middle_code, coarse_code, fine_code, code_before, code_after));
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
            $sformatf("accumulator moved by %0d/1024 with 20 early at stage 3 and one late acquiring",
                      int'(dut.accumulator) - start));
      fine = 1'b1;
    end
    stretch_check({name, ": restart at stage 0"}, 40, 0);
    stretch_check({name, ": then stage 1"}, 40, 1);
    fine = 1'b0;
  endtask

  task automatic reset_test(logic [6:0] code);
    int coarse;
    bit ok;

    coarse = code > 91 ? 91 : code;
    @(negedge fb);
    preset = code;
    #0.5 rst_n = 1'b0;
    #0.5;
    ok = watch_dut.consistent && coarse_code == coarse && fine_code == 16
         && dut.accumulator == code_at_reset(code) * FINE && dut.residue == 0;
    check($sformatf("reset preset %0d", code), ok,
          $sformatf("code %0d, coarse %0d, fine %0d, sink lines on %0d and %0d, consistent %0d, expected coarse %0d",
                    dac_code, coarse_code, fine_code, $countones(coarse_sink), $countones(fine_sink),
                    watch_dut.consistent, coarse));
    @(negedge fb);
    rst_n = 1'b1;
  endtask

  task automatic toggle_cycle(bit up);
    @(negedge fb);
    toggle_early = up;
    @(posedge fb);
    #0.1;
  endtask

  // Held at a transfer point, the code toggles across the fine segment's end
  // and the coarse code must move once, at the first crossing, and then stay.
  // A ramp of 16 cycles brings the code to the segment's end first, from code
  // 336 (coarse 20, fine 16) after a reset.
  task automatic transfer_test(string name, bit upper, bit from_reset, int lowest_expected, int coarse_expected);
    int coarse_before;
    int moves;
    int lowest;
    int highest;
    int last;

    if (from_reset) begin
      @(negedge fb);
      toggle_preset = 7'd20;
      #0.5 toggle_rst_n = 1'b0;
      @(posedge fb);
      #0.5 toggle_rst_n = 1'b1;
    end
    repeat (16) toggle_cycle(upper);
    coarse_before = toggle_coarse;
    last = toggle_coarse;
    moves = 0;
    lowest = CODE_TOP;
    highest = 0;
    for (int k = 0; k < 256; k++) begin
      toggle_cycle((k % 2 == 0) == upper);
      if (toggle_coarse != last)
        moves++;
      last = toggle_coarse;
      lowest = toggle_code < lowest ? toggle_code : lowest;
      highest = toggle_code > highest ? toggle_code : highest;
    end
    check(name, lowest == lowest_expected && highest == lowest + 1 && moves == 1 && last == coarse_expected,
          $sformatf("code from %0d to %0d over 256 cycles, coarse %0d to %0d in %0d moves",
                    lowest, highest, coarse_before, last, moves));
  endtask

  // A ramp of 17 fine LSBs a cycle, up and back down, must find the fine range
  // short by more than one coarse unit once each way and move the coarse code by
  // two there.
  task automatic leap_test();
    int wide_up;
    int wide_down;
    int largest;
    int last;
    int move;

    @(negedge fb);
    leap_early = 1'b1;
    leap_preset = 7'd20;
    #0.5 leap_rst_n = 1'b0;
    #0.5 leap_rst_n = 1'b1;
    last = leap_coarse;
    wide_up = 0;
    wide_down = 0;
    largest = 0;
    for (int k = 0; k < 41; k++) begin
      @(negedge fb);
      move = int'(leap_coarse) - last;
      last = leap_coarse;
      if (move > 1)
        wide_up++;
      if (move < -1)
        wide_down++;
      largest = (move < 0 ? -move : move) > largest ? (move < 0 ? -move : move) : largest;
      leap_early = k < 19;
    end
    check("two-unit moves at 17 fine LSBs a cycle", wide_up == 1 && wide_down == 1 && largest == 2
          && leap_code == code_at_reset(20) && leap_coarse == 21 && leap_fine_code == 0
          && watch_leap.consistent,
          $sformatf("%0d up and %0d down, largest %0d units, back at code %0d (coarse %0d, fine %0d)",
                    wide_up, wide_down, largest, leap_code, leap_coarse, leap_fine_code));
  endtask

  // one cycle with the control inputs, all low again after the edge
  task automatic control_cycle(bit up, bit hold_in, bit load_in, logic [10:0] code, bit raise_in);
    @(negedge fb);
    early = up;
    held = hold_in;
    load = load_in;
    load_code = code;
    raise = raise_in;
    @(posedge fb);
    #0.1;
    held = 1'b0;
    load = 1'b0;
    raise = 1'b0;
  endtask

  function automatic bit random_bit();
    lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    return lfsr[0];
  endfunction

  function automatic int coarse_after(int last, int code);
    if (code > 16 * last + 32)
      return (code - 17) / 16;
    if (code < 16 * last)
      return code / 16;
    return last;
  endfunction

  function automatic bit turning_points_clear();
    return !dut.have_peak && !dut.have_trough && !dut.waiting && dut.quiet == 0;
  endfunction

  // Held, the accumulator takes no step whatever the decisions, and the
  // delta-sigma keeps running on it, so the code sum is exact.
  task automatic hold_test();
    int start;
    int moved;
    int off_code;
    int bad;
    bit waited;
    longint total;

    fine = 1'b0;
    reset_main(7'd40);
    cycles(3, 1'b1);
    start = dut.accumulator;
    total = 0;
    off_code = 0;
    bad = 0;
    repeat (256) begin
      control_cycle(random_bit(), 1'b1, 1'b0, 11'd1000, random_bit());
      total += dac_code;
      if (dac_code != 657 && dac_code != 658)
        off_code++;
      if (!turning_points_clear())
        bad++;
    end
    moved = int'(dut.accumulator) - start;
    check("hold freezes the code", start == code_at_reset(40) * FINE + 3 * ACQUIRE && moved == 0
          && total == 256 * 657 + 128 && off_code == 0 && bad == 0,
          $sformatf("accumulator %0d/1024 moved by %0d over 256 held cycles, code sum %0d, expected %0d, %0d codes off 657 and 658, %0d cycles with turning points kept",
                    start, moved, total, 256 * 657 + 128, off_code, bad));
    cycle(1'b1);
    check("hold released", dut.accumulator == start + ACQUIRE && dut.stretch == 0,
          $sformatf("accumulator moved by %0d/1024 on the first cycle after the hold", int'(dut.accumulator) - start));

    // in the lock gear at stage 3 the hold resets the gear, and releasing it restarts at stage 0
    fine = 1'b1;
    reset_main(7'd64);
    stretch_check("hold in the lock gear: stage 0", 40, 0);
    stretch_check("hold in the lock gear: stage 1", 40, 1);
    stretch_check("hold in the lock gear: stage 2", 40, 2);
    alternate(20, 1'b1);
    start = dut.accumulator;
    bad = 0;
    repeat (100) begin
      control_cycle(random_bit(), 1'b1, 1'b0, '0, 1'b0);
      if (dut.accumulator != start || dut.stage != 0 || dut.stretch != 0 || dut.early_count != 0
          || !turning_points_clear())
        bad++;
    end
    cycle(1'b1);
    moved = int'(dut.accumulator) - start;
    alternate(63, 1'b0);
    check("hold in the lock gear", bad == 0 && moved == ACQUIRE && dut.stage == 1,
          $sformatf("%0d of 100 held cycles off the held state, first step %0d/1024 after the release, stage %0d one balanced stretch later",
                    bad, moved, dut.stage));

    // a hold during the wait for a turning point ends the wait without a move
    fine = 1'b0;
    reset_main(7'd40);
    repeat (3) begin
      cycles(6, 1'b1);
      cycles(6, 1'b0);
    end
    cycles(3, 1'b1);
    @(negedge fb);
    fine = 1'b1;
    early = 1'b1;
    @(posedge fb);
    #0.1;
    waited = dut.waiting;
    start = dut.accumulator;
    control_cycle(1'b0, 1'b1, 1'b0, '0, 1'b0);
    bad = dut.accumulator != start || !turning_points_clear();
    cycle(1'b1);
    check("hold in a wait", waited && bad == 0 && dut.accumulator == start + ACQUIRE && dut.locking
          && dut.stretch == 1,
          $sformatf("waiting %0d before the hold, accumulator %0d/1024 from %0d/1024 one cycle after it, stretch %0d",
                    waited, dut.accumulator, start, dut.stretch));
    fine = 1'b0;
  endtask

  // Each load lands its code exactly, clamped to 1488, with the residue
  // cleared and the coarse code moved by the segment rule, whatever the
  // decision and the hold at that edge. Two half steps after it the code must
  // not yet carry, which a residue left over would make it do. Those steps
  // leave a residue of 1/2 for the next load to clear.
  task automatic load_test();
    logic [10:0] codes[12] = '{11'd1488, 11'd0, 11'd1489, 11'd2047, 11'd736, 11'd1000, 11'd353, 11'd352,
                               11'd336, 11'd335, 11'd17, 11'd1472};
    int expected;
    int coarse_expected;
    int coarse_before;
    int residue_before;
    int off_code;
    int landed_code;
    int landed_coarse;
    int landed_fine;
    int stepped;
    bit up;
    bit landed;

    fine = 1'b0;
    reset_main(7'd40);
    cycle(1'b1);
    foreach (codes[k]) begin
      expected = codes[k] > CODE_TOP ? CODE_TOP : codes[k];
      coarse_before = coarse_code;
      coarse_expected = coarse_after(coarse_before, expected);
      residue_before = dut.residue;
      control_cycle(random_bit(), k % 3 == 2, 1'b1, codes[k], 1'b0);
      landed_code = dac_code;
      landed_coarse = coarse_code;
      landed_fine = fine_code;
      landed = dac_code == expected && dut.accumulator == expected * FINE && dut.residue == 0
               && coarse_code == coarse_expected && fine_code == expected - 16 * coarse_expected
               && watch_dut.consistent && turning_points_clear();
      off_code = 0;
      repeat (16) begin
        control_cycle(random_bit(), 1'b1, 1'b0, 11'd2047 - codes[k], 1'b0);
        if (dac_code != expected || coarse_code != coarse_expected)
          off_code++;
      end
      up = expected < CODE_TOP;
      cycles(2, up);
      stepped = dac_code;
      check($sformatf("load %0d", codes[k]), landed && off_code == 0 && stepped == (up ? expected : expected - 1),
            $sformatf("code %0d (coarse %0d, fine %0d) from coarse %0d and residue %0d, expected %0d (coarse %0d), %0d of 16 held cycles off it, %0d after two half steps",
                      landed_code, landed_coarse, landed_fine, coarse_before, residue_before, expected, coarse_expected,
                      off_code, stepped));
    end
  endtask

  // A load at the turning point that would enter the lock gear wins over the
  // entry's move, and the lock gear then starts at once with no move.
  task automatic entry_load_test();
    bit entering;

    fine = 1'b0;
    reset_main(7'd40);
    repeat (3) begin
      cycles(6, 1'b1);
      cycles(6, 1'b0);
    end
    cycles(6, 1'b1);
    @(negedge fb);
    fine = 1'b1;
    early = 1'b1;
    @(posedge fb);
    #0.1;
    cycles(2, 1'b1);
    @(negedge fb);
    early = 1'b0;
    load = 1'b1;
    load_code = 11'd900;
    #0.1 entering = dut.centre;
    @(posedge fb);
    #0.1;
    load = 1'b0;
    check("load over the lock gear entry", entering && dut.accumulator == 900 * FINE && turning_points_clear(),
          $sformatf("entry due %0d, accumulator %0d/1024 after the load", entering, dut.accumulator));
    cycle(1'b1);
    check("load over the lock gear entry then the lock gear", dut.locking && dut.stretch == 1
          && dut.accumulator == 900 * FINE + ACQUIRE,
          $sformatf("locking %0d, stretch %0d, accumulator %0d/1024", dut.locking, dut.stretch, dut.accumulator));

    // a load in the wait, away from a turning point, ends the wait too
    fine = 1'b0;
    reset_main(7'd40);
    repeat (3) begin
      cycles(6, 1'b1);
      cycles(6, 1'b0);
    end
    cycles(3, 1'b1);
    @(negedge fb);
    fine = 1'b1;
    early = 1'b1;
    @(posedge fb);
    #0.1;
    entering = dut.waiting;
    control_cycle(1'b1, 1'b0, 1'b1, 11'd500, 1'b0);
    cycle(1'b1);
    check("load in a wait", entering && dut.locking && dut.stretch == 1 && dut.accumulator == 500 * FINE + ACQUIRE,
          $sformatf("waiting %0d before the load, then locking %0d, stretch %0d, accumulator %0d/1024", entering,
                    dut.locking, dut.stretch, dut.accumulator));
    fine = 1'b0;
  endtask

  // A load 20 cycles into a stretch of stage 3 keeps the stage, the stretch
  // and its early count: the step stays 8, and the stretch ends 44 counted
  // cycles after the load.
  task automatic load_stage_test();
    int stretch_before;
    int early_before;
    int start;
    int moved;
    int stage_before_end;
    bit kept;

    fine = 1'b1;
    reset_main(7'd64);
    stretch_check("load in the lock gear: stage 0", 40, 0);
    stretch_check("load in the lock gear: stage 1", 40, 1);
    stretch_check("load in the lock gear: stage 2", 40, 2);
    alternate(20, 1'b1);
    stretch_before = dut.stretch;
    early_before = dut.early_count;
    control_cycle(1'b1, 1'b0, 1'b1, 11'd700, 1'b0);
    kept = dut.stage == 3 && dut.stretch == stretch_before && dut.early_count == early_before && dut.locking
           && dut.accumulator == 700 * FINE && dac_code == 700;
    start = dut.accumulator;
    cycles(10, 1'b1);
    moved = int'(dut.accumulator) - start;
    alternate(33, 1'b0);
    stage_before_end = dut.stage;
    cycle(1'b0);
    check("load keeps the stage", kept && moved == 10 * stage_step(3) && stage_before_end == 3 && dut.stage == 4,
          $sformatf("stretch %0d and %0d early kept %0d, 10 early steps moved %0d/1024, stage %0d then %0d at the stretch's end",
                    stretch_before, early_before, kept, moved, stage_before_end, dut.stage));
    fine = 1'b0;
  endtask

  // A raise at stage 3 takes the step back to stage 2's from the next cycle
  // and starts a new stretch. At stage 0, and while acquiring, it does nothing.
  task automatic raise_test();
    int start;
    int stretch_before;
    int early_before;
    bit lowered;
    bit unchanged;

    fine = 1'b1;
    reset_main(7'd64);
    stretch_check("raise: stage 0", 40, 0);
    stretch_check("raise: stage 1", 40, 1);
    stretch_check("raise: stage 2", 40, 2);
    alternate(20, 1'b1);
    start = dut.accumulator;
    control_cycle(1'b1, 1'b0, 1'b0, '0, 1'b1);
    lowered = dut.stage == 2 && dut.stretch == 0 && dut.early_count == 0 && dut.accumulator == start + stage_step(3);
    check("raise from stage 3", lowered,
          $sformatf("stage %0d, stretch %0d, %0d early, step %0d/1024 at the raise", dut.stage, dut.stretch,
                    dut.early_count, int'(dut.accumulator) - start));
    stretch_check("raise from stage 3: stage 2's step over the next stretch", 40, 2);
    stretch_check("raise from stage 3: then stage 3", 40, 3);

    reset_main(7'd64);
    alternate(10, 1'b1);
    start = dut.accumulator;
    stretch_before = dut.stretch;
    early_before = dut.early_count;
    control_cycle(1'b1, 1'b0, 1'b0, '0, 1'b1);
    unchanged = dut.stage == 0 && dut.stretch == stretch_before + 1 && dut.early_count == early_before + 1
                && dut.accumulator == start + ACQUIRE;
    alternate(53, 1'b0);
    check("raise at stage 0", unchanged && dut.stage == 1,
          $sformatf("stretch %0d to %0d, stage %0d after the stretch", stretch_before, stretch_before + 1, dut.stage));

    fine = 1'b0;
    cycle(1'b0);
    start = dut.accumulator;
    control_cycle(1'b1, 1'b0, 1'b0, '0, 1'b1);
    check("raise while acquiring", dut.stage == 0 && dut.stretch == 0 && dut.accumulator == start + ACQUIRE
          && !dut.locking,
          $sformatf("stage %0d, stretch %0d, step %0d/1024", dut.stage, dut.stretch, int'(dut.accumulator) - start));
  endtask

  // reset with every control input high
  task automatic control_reset_test();
    bit ok;

    @(negedge fb);
    fine = 1'b1;
    held = 1'b1;
    load = 1'b1;
    load_code = 11'd1000;
    raise = 1'b1;
    preset = 7'd50;
    #0.5 rst_n = 1'b0;
    @(posedge fb);
    #0.5;
    ok = dut.accumulator == code_at_reset(50) * FINE && dac_code == code_at_reset(50) && dut.residue == 0
         && dut.stage == 0 && dut.stretch == 0 && dut.early_count == 0 && turning_points_clear();
    fine = 1'b0;
    held = 1'b0;
    load = 1'b0;
    raise = 1'b0;
    rst_n = 1'b1;
    cycle(1'b1);
    check("reset with hold, load and raise high", ok && dut.accumulator == code_at_reset(50) * FINE + ACQUIRE,
          $sformatf("code %0d during the reset, accumulator %0d/1024 one early cycle after it", dac_code,
                    dut.accumulator));
  endtask

  initial begin
    rst_n = 1'b0;
    hold_rst_n = 1'b0;
    toggle_rst_n = 1'b0;
    leap_rst_n = 1'b0;
    #1;
    check("reset from power-up", watch_dut.consistent && dac_code == code_at_reset(37)
          && watch_hold.consistent && hold_code == code_at_reset(10)
          && watch_toggle.consistent && toggle_code == code_at_reset(20)
          && watch_leap.consistent && leap_code == code_at_reset(20),
          $sformatf("codes %0d, %0d, %0d and %0d before any clock edge", dac_code, hold_code, toggle_code,
                    leap_code));
    rst_n = 1'b1;
    hold_rst_n = 1'b1;
    toggle_rst_n = 1'b1;
    leap_rst_n = 1'b1;
    watching = 1'b1;

    // reset mid-run, between clock edges
    cycles(50, 1'b1);
    reset_test(7'd99);
    cycles(50, 1'b0);
    reset_test(7'd0);
    reset_test(7'd127);

    // clamp of the preset to the coarse range
    reset_test(7'd90);
    reset_test(7'd91);
    reset_test(7'd96);

    gear_test("acquire gear", 1'b0, ACQUIRE, 1024, 32);
    gear_test("lock gear", 1'b1, LOCK, 2 * COARSE / LOCK, COARSE / LOCK);

    park_test(7'd10, 1);
    park_test(7'd10, 3);
    // next to the top rail, 1551 3/4, and the bottom rail, 1/2
    park_test(7'd91, 63);
    park_test(7'd0, -62);

    tracking_test("tracking acquire gear", 1'b0, 3000);
    tracking_test("tracking lock gear", 1'b1, 3000);

    rail_test();

    // swing from 656 up 6 steps and back; asked 6 steps up, 3 more up, then a peak at 656 + 9 steps
    // over the trough at 656: middle at 656 + 4.5 steps
    switch_test("lock gear entry at the next peak", 6, 6, 6, 2, code_at_reset(40) * FINE + 9 * ACQUIRE / 2, 0, 0);
    // asked at the trough at 656, 4 more down, then a trough at 656 - 4 steps under the peak at
    // 656 + 6: middle at 656 + 1 step
    switch_test("lock gear entry at the next trough", 6, 6, 0, 3, code_at_reset(40) * FINE + ACQUIRE, 0, 0);
    // drifting swing: asked at 656 + 9 steps after the trough at 656 + 6, peak at 656 + 10: middle at 656 + 8
    switch_test("lock gear entry on a drift", 7, 5, 3, 0, code_at_reset(40) * FINE + 8 * ACQUIRE, 0, 0);
    // no turning point within 64 cycles of the last: 66 acquiring steps up from the trough, no move,
    // then 11 first-stage steps up and the closing one down, 12 cycles into the stretch
    switch_test("lock gear entry with no turning point", 6, 6, 6, 70, code_at_reset(40) * FINE + 76 * ACQUIRE, 12, 11);
    // a swing of 70 steps, wider than 32 fine LSBs, is a slew, so the accumulator is left where it is
    // and the request's own cycle is the stretch's first
    switch_test("lock gear entry on a slew", 80, 70, 2, -1, code_at_reset(40) * FINE + 33 * ACQUIRE, 1, 1);
    // turning points older than 64 cycles are forgotten, so a swing followed by a rise of 70 is not used
    switch_test("lock gear entry after a long rise", 6, 6, 70, -1, code_at_reset(40) * FINE + 71 * ACQUIRE, 1, 1);

    entry_jump_test("largest entry jump at a peak", 1'b1, 3, 690, 673);
    entry_jump_test("largest entry jump at a trough", 1'b0, 1, 624, 641);

    stage_test();
    restart_test("restart on a dropped request", 1'b0);
    restart_test("restart on reset", 1'b1);

    // across 352 and 353 from coarse 20, then across 336 and 335 from coarse 21
    transfer_test("transfer point at the fine top", 1'b1, 1'b1, 352, 21);
    transfer_test("transfer point at the fine bottom", 1'b0, 1'b0, 335, 20);
    leap_test();

    hold_test();
    load_test();
    entry_load_test();
    load_stage_test();
    raise_test();
    reset_test(7'd50);
    control_reset_test();

    watching = 1'b0;
    check("segments on every cycle", watch_dut.bad == 0 && watch_hold.bad == 0 && watch_toggle.bad == 0
          && watch_leap.bad == 0 && watch_dut.watched > 0,
          $sformatf("%0d, %0d, %0d and %0d of %0d cycles with a code split or sink line wrong or unknown",
                    watch_dut.bad, watch_hold.bad, watch_toggle.bad, watch_leap.bad, watch_dut.watched));
    check("coarse moves on every cycle", watch_dut.bad_moves == 0 && watch_hold.bad_moves == 0
          && watch_toggle.bad_moves == 0 && watch_leap.bad_moves == 0,
          $sformatf("%0d, %0d, %0d and %0d cycles with a coarse move other than the fine range needs",
                    watch_dut.bad_moves, watch_hold.bad_moves, watch_toggle.bad_moves, watch_leap.bad_moves));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
