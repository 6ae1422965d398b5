`timescale 1ns/1ps

module test_band_step;

  localparam int CODE_TOP = 1488;
  localparam int FILTER = 2;
  localparam int RAIL = 64;
  localparam int MIDDLE = 700;
  localparam int BAND_UP = 100;
  localparam int BAND_DOWN = 90;
  localparam int TRIM_UP = 300;
  localparam int TRIM_DOWN = 280;

  logic fb = 1'b0;
  logic rst_n;
  logic apply = 1'b0;
  logic [2:0] apply_trim = '0;
  logic [4:0] apply_band = '0;
  logic [10:0] apply_code = '0;
  logic enable = 1'b1;
  logic [10:0] code = 11'(MIDDLE);
  logic [10:0] band_up = 11'(BAND_UP);
  logic [10:0] band_down = 11'(BAND_DOWN);
  logic [10:0] trim_up = 11'(TRIM_UP);
  logic [10:0] trim_down = 11'(TRIM_DOWN);
  logic [4:0] band;
  logic [2:0] trim;
  logic load;
  logic [10:0] load_code;
  logic step_toggle;

  logic quick_apply = 1'b0;
  logic [4:0] quick_apply_trim = '0;
  logic [10:0] quick_code = 11'(MIDDLE);
  logic [4:0] quick_band;
  logic [4:0] quick_trim;
  logic quick_load;
  logic [10:0] quick_load_code;
  logic quick_toggle;

  logic pair_rst_n;
  logic pair_apply = 1'b0;
  logic pair_early = 1'b0;
  logic pair_fine = 1'b0;
  logic pair_enable = 1'b0;
  logic [4:0] pair_band;
  logic [2:0] pair_trim;
  logic pair_load;
  logic [10:0] pair_load_code;
  logic pair_toggle;
  logic [10:0] pair_code;

  int passed = 0;
  int failed = 0;

  always #2 fb = ~fb;

  band_step dut (
    .fb(fb),
    .rst_n(rst_n),
    .apply(apply),
    .apply_trim(apply_trim),
    .apply_band(apply_band),
    .apply_code(apply_code),
    .enable(enable),
    .code(code),
    .band_up(band_up),
    .band_down(band_down),
    .trim_up(trim_up),
    .trim_down(trim_down),
    .band(band),
    .trim(trim),
    .load(load),
    .load_code(load_code),
    .step_toggle(step_toggle)
  );

  // a wide trim, the band with the code, and a short rail
  band_step #(
    .TRIM_BITS(5),
    .FILTER_CYCLES(0),
    .RAIL_CYCLES(3)
  ) quick (
    .fb(fb),
    .rst_n(rst_n),
    .apply(quick_apply),
    .apply_trim(quick_apply_trim),
    .apply_band(apply_band),
    .apply_code(apply_code),
    .enable(1'b1),
    .code(quick_code),
    .band_up(band_up),
    .band_down(band_down),
    .trim_up(trim_up),
    .trim_down(trim_down),
    .band(quick_band),
    .trim(quick_trim),
    .load(quick_load),
    .load_code(quick_load_code),
    .step_toggle(quick_toggle)
  );

  // the integrator loaded by its own band stepper, as in the logic's top level
  band_step paired (
    .fb(fb),
    .rst_n(pair_rst_n),
    .apply(pair_apply),
    .apply_trim(apply_trim),
    .apply_band(apply_band),
    .apply_code(apply_code),
    .enable(pair_enable),
    .code(pair_code),
    .band_up(band_up),
    .band_down(band_down),
    .trim_up(trim_up),
    .trim_down(trim_down),
    .band(pair_band),
    .trim(pair_trim),
    .load(pair_load),
    .load_code(pair_load_code),
    .step_toggle(pair_toggle)
  );

  integrator core (
    .fb(fb),
    .rst_n(pair_rst_n),
    .early(pair_early),
    .fine(pair_fine),
    .hold(1'b0),
    .load(pair_load),
    .load_code(pair_load_code),
    .raise(1'b0),
    .preset(7'd64),
    .dac_code(pair_code),
    .coarse_code(),
    .fine_code(),
    .coarse_sink(),
    .fine_sink()
  );

  // loads taken and band or trim changes, by fb edge
  int edges = 0;
  int loads = 0;
  int load_edge = 0;
  int loaded_code = 0;
  int changes = 0;
  int change_edge = 0;
  int first_change_edge = 0;
  int toggles = 0;
  logic taken;
  logic [10:0] taken_code;
  logic [4:0] last_band = '0;
  logic [2:0] last_trim = '0;
  logic last_toggle = 1'b0;
  int quick_loads = 0;

  always @(posedge fb)
    if (quick_load)
      quick_loads++;

  always @(posedge fb) begin
    taken = load;
    taken_code = load_code;
    #0.05;
    edges++;
    if (taken) begin
      loads++;
      load_edge = edges;
      loaded_code = taken_code;
    end
    if (band != last_band || trim != last_trim) begin
      changes++;
      change_edge = edges;
      if (changes == 1)
        first_change_edge = edges;
    end
    if (step_toggle != last_toggle)
      toggles++;
    last_band = band;
    last_trim = trim;
    last_toggle = step_toggle;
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

  // the code sampled at `count` edges, with the monitor read after each
  task automatic hold_code(int count, int value);
    repeat (count) begin
      @(negedge fb);
      code = 11'(value);
      @(posedge fb);
      #0.1;
    end
  endtask

  task automatic clear_monitor();
    @(negedge fb);
    loads = 0;
    changes = 0;
    toggles = 0;
    quick_loads = 0;
  endtask

  task automatic apply_word(int band_value, int trim_value, int code_value);
    @(negedge fb);
    apply = 1'b1;
    apply_band = 5'(band_value);
    apply_trim = 3'(trim_value);
    apply_code = 11'(code_value);
    @(posedge fb);
    #0.1;
    apply = 1'b0;
  endtask

  // a command word from the middle code, after enough edges off the rail for any step to end
  task automatic start_at(int band_value, int trim_value);
    enable = 1'b1;
    hold_code(FILTER + 4, MIDDLE);
    apply_word(band_value, trim_value, MIDDLE);
    hold_code(FILTER + 4, MIDDLE);
    clear_monitor();
  endtask

  // The code sampled at the rail on `count` edges, then off it. A step is
  // started on the last rail edge, its load taken on the edge after, and the
  // band or trim changed FILTER edges after that.
  task automatic rail_case(string name, int band_value, int trim_value, int count, int rail, bit stepped,
                           int band_expected, int trim_expected, int code_expected);
    int first;
    bit ok;
    string detail;

    start_at(band_value, trim_value);
    first = edges;
    code = 11'(rail);
    hold_code(count - 1, rail);
    hold_code(FILTER + 4, rail == 0 ? 1 : CODE_TOP - 1);
    @(negedge fb);
    if (stepped)
      ok = loads == 1 && load_edge == first + count + 1 && loaded_code == code_expected && changes == 1
           && change_edge == load_edge + FILTER && toggles == 1;
    else
      ok = loads == 0 && changes == 0 && toggles == 0;
    if (loads == 0)
      detail = $sformatf("%0d edges at %0d from band %0d, trim %0d: no load, %0d changes, now band %0d, trim %0d",
                         count, rail, band_value, trim_value, changes, band, trim);
    else
      detail = $sformatf("%0d edges at %0d from band %0d, trim %0d: %0d loads (code %0d, %0d edges after the rail began), %0d changes (%0d edges after the load), now band %0d, trim %0d",
                         count, rail, band_value, trim_value, loads, loaded_code, load_edge - first, changes,
                         change_edge - load_edge, band, trim);
    check(name, ok && band == band_expected && trim == trim_expected, detail);
  endtask

  task automatic apply_case(string name, int band_value, int trim_value, int code_value);
    bit pulsed;
    bit ended;
    int band_seen;
    int trim_seen;
    int code_seen;

    clear_monitor();
    apply_word(band_value, trim_value, code_value);
    pulsed = load;
    band_seen = band;
    trim_seen = trim;
    code_seen = load_code;
    @(posedge fb);
    #0.1;
    ended = !load;
    @(negedge fb);
    check(name, pulsed && ended && band_seen == band_value && trim_seen == trim_value && code_seen == code_value
          && loads == 1 && toggles == 0,
          $sformatf("band %0d, trim %0d and load %0d with code %0d after the apply edge, load %0d one edge later, %0d loads, %0d toggles",
                    band_seen, trim_seen, pulsed, code_seen, !ended, loads, toggles));
  endtask

  // the count restarts where the rail is broken for one edge, so RAIL - 1
  // edges on each side take no step, and one more edge takes it
  task automatic break_case(string name, bit by_enable);
    int first;
    bit none;

    start_at(12, 3);
    hold_code(RAIL - 1, CODE_TOP);
    if (by_enable) begin
      enable = 1'b0;
      hold_code(1, CODE_TOP);
      enable = 1'b1;
    end else begin
      hold_code(1, CODE_TOP - 1);
    end
    hold_code(RAIL - 1, CODE_TOP);
    none = loads == 0;
    first = edges;
    hold_code(1, CODE_TOP);
    hold_code(FILTER + 4, MIDDLE);
    @(negedge fb);
    check(name, none && loads == 1 && load_edge == first + 2 && band == 13,
          $sformatf("%0d loads over the broken rail, then %0d loads, %0d edges after the last rail edge, band %0d",
                    none ? 0 : loads, loads, load_edge - first - 1, band));
  endtask

  // Held at the rail, the count starts again after the band change, so the
  // next load is taken RAIL + 1 edges after it.
  task automatic repeat_case();
    start_at(20, 3);
    hold_code(2 * RAIL + 2 * FILTER + 4, CODE_TOP);
    hold_code(FILTER + 4, MIDDLE);
    @(negedge fb);
    check("rail count restarts after a step", loads == 2 && changes == 2 && band == 22
          && load_edge == first_change_edge + RAIL + 1,
          $sformatf("%0d loads and %0d changes on a held rail, band %0d, second load %0d edges after the first change",
                    loads, changes, band, load_edge - first_change_edge));
  endtask

  task automatic jump_case();
    start_at(15, 3);
    hold_code(RAIL - 1, CODE_TOP);
    hold_code(1, 0);
    hold_code(FILTER + 4, 0);
    check("a jump between rails restarts the count", loads == 0 && changes == 0,
          $sformatf("%0d loads after %0d edges at 1488 and %0d at 0", loads, RAIL - 1, FILTER + 5));
    hold_code(RAIL - FILTER - 5, 0);
    hold_code(FILTER + 4, 1);
    @(negedge fb);
    check("a jump between rails: then the bottom rail", loads == 1 && loaded_code == BAND_DOWN && band == 14,
          $sformatf("%0d loads with code %0d after %0d edges at 0, band %0d", loads, loaded_code, RAIL, band));
  endtask

  task automatic abandon_case();
    int applied_edge;

    start_at(8, 3);
    hold_code(RAIL, CODE_TOP);
    @(negedge fb);
    code = 11'(CODE_TOP - BAND_UP);
    apply = 1'b1;
    apply_band = 5'd25;
    apply_trim = 3'd6;
    apply_code = 11'd1111;
    @(posedge fb);
    #0.1;
    apply = 1'b0;
    applied_edge = edges;
    hold_code(FILTER + 8, MIDDLE);
    @(negedge fb);
    check("apply during a step abandons it", loads == 2 && loaded_code == 1111 && changes == 1
          && change_edge == applied_edge && toggles == 0 && band == 25 && trim == 6,
          $sformatf("%0d loads, the last with code %0d, %0d changes, the last %0d edges after the apply, %0d toggles, band %0d, trim %0d",
                    loads, loaded_code, changes, change_edge - applied_edge, toggles, band, trim));
  endtask

  // a step already under way is completed when enable falls, so that the code and the band stay paired
  task automatic enable_fall_case();
    start_at(5, 3);
    hold_code(RAIL, CODE_TOP);
    enable = 1'b0;
    hold_code(FILTER + 4, MIDDLE);
    @(negedge fb);
    check("enable falling during a step", loads == 1 && changes == 1 && change_edge == load_edge + FILTER
          && band == 6,
          $sformatf("%0d loads, %0d changes %0d edges after the load, band %0d", loads, changes,
                    change_edge - load_edge, band));
    enable = 1'b1;
  endtask

  // three edges at the rail start the step, and the trim changes on the edge that takes the load
  task automatic quick_case();
    bit same_edge;
    int stepped_trim;
    int stepped_code;
    int later_loads;

    @(negedge fb);
    quick_apply = 1'b1;
    apply_band = 5'd31;
    quick_apply_trim = 5'd30;
    apply_code = 11'(MIDDLE);
    @(negedge fb);
    quick_apply = 1'b0;
    repeat (2) @(negedge fb);
    clear_monitor();
    quick_code = 11'(CODE_TOP);
    repeat (3) @(negedge fb);
    quick_code = 11'(MIDDLE);
    same_edge = quick_load && quick_trim == 30;
    stepped_code = quick_load_code;
    @(posedge fb);
    #0.1;
    same_edge = same_edge && !quick_load && quick_trim == 31;
    stepped_trim = quick_trim;
    @(negedge fb);
    later_loads = quick_loads;
    quick_code = 11'(CODE_TOP);
    repeat (12) @(negedge fb);
    quick_code = 11'(MIDDLE);
    check("no filter delay, 5-bit trim and a rail of 3", same_edge && stepped_trim == 31 && quick_trim == 31
          && quick_band == 31 && stepped_code == CODE_TOP - TRIM_UP && later_loads == 1 && quick_loads == 1,
          $sformatf("trim 30 to %0d on the edge that takes the load (%0d) with code %0d, then %0d loads and trim %0d after 12 edges at the top trim",
                    stepped_trim, same_edge, stepped_code, quick_loads - later_loads, quick_trim));
  endtask

  // The integrator, held at its top rail by early decisions in stage 2 of the
  // lock gear, is stepped down a band by its stepper and keeps its stage.
  task automatic pair_case();
    int code_before;
    int code_after;
    int band_before;
    int stage_before;
    int stage_after;
    int changed_at;
    int start;
    int cycles_waited;
    bit loading;
    bit found;

    @(negedge fb);
    pair_rst_n = 1'b0;
    #0.5 pair_rst_n = 1'b1;
    @(negedge fb);
    pair_apply = 1'b1;
    apply_band = 5'd10;
    apply_trim = 3'd2;
    apply_code = 11'd1470;
    @(negedge fb);
    pair_apply = 1'b0;
    @(negedge fb);
    check("band step with the integrator: command word", pair_code == 1470 && pair_band == 10 && pair_trim == 2,
          $sformatf("code %0d, band %0d, trim %0d", pair_code, pair_band, pair_trim));

    pair_fine = 1'b1;
    pair_enable = 1'b1;
    for (int k = 0; k < 128; k++) begin
      @(negedge fb);
      pair_early = k % 2 == 0;
    end
    found = 1'b0;
    cycles_waited = 0;
    while (!found && cycles_waited < 4000) begin
      @(negedge fb);
      pair_early = 1'b1;
      code_before = pair_code;
      band_before = pair_band;
      stage_before = core.stage;
      loading = pair_load;
      @(posedge fb);
      #0.1;
      found = loading;
      cycles_waited++;
    end
    code_after = pair_code;
    start = core.accumulator;
    changed_at = 0;
    for (int k = 1; k <= FILTER + 4; k++) begin
      @(posedge fb);
      #0.1;
      if (changed_at == 0 && pair_band != band_before)
        changed_at = k;
    end
    stage_after = core.stage;
    check("band step with the integrator", found && code_before == CODE_TOP && code_after == CODE_TOP - BAND_UP
          && band_before == 10 && pair_band == 11 && changed_at == FILTER && pair_toggle,
          $sformatf("load after %0d cycles, code %0d to %0d on the load edge, band %0d to %0d %0d edges later",
                    cycles_waited, code_before, code_after, band_before, pair_band, changed_at));
    check("band step with the integrator: gear kept", stage_before == 2 && stage_after == 2 && core.locking
          && core.accumulator == start + (FILTER + 4) * 32,
          $sformatf("stage %0d before and %0d after, locking %0d, %0d/1024 moved over %0d early cycles",
                    stage_before, stage_after, core.locking, int'(core.accumulator) - start, FILTER + 4));
    pair_fine = 1'b0;
    pair_enable = 1'b0;
  endtask

  initial begin
    rst_n = 1'b0;
    pair_rst_n = 1'b0;
    #1;
    check("reset", band == 0 && trim == 0 && !load && load_code == 0 && !step_toggle,
          $sformatf("band %0d, trim %0d, load %0d, code %0d, toggle %0d before any clock edge", band, trim, load,
                    load_code, step_toggle));
    @(negedge fb);
    rst_n = 1'b1;
    pair_rst_n = 1'b1;
    repeat (4) @(negedge fb);

    apply_case("apply at the reset values", 0, 0, 0);
    apply_case("apply at mid values", 17, 5, 736);
    apply_case("apply at the top values", 31, 7, CODE_TOP);

    rail_case("top rail of 63 edges", 12, 3, RAIL - 1, CODE_TOP, 1'b0, 12, 3, 0);
    rail_case("top rail of 64 edges", 12, 3, RAIL, CODE_TOP, 1'b1, 13, 3, CODE_TOP - BAND_UP);
    rail_case("bottom rail of 63 edges", 17, 3, RAIL - 1, 0, 1'b0, 17, 3, 0);
    rail_case("bottom rail of 64 edges", 17, 3, RAIL, 0, 1'b1, 16, 3, BAND_DOWN);
    rail_case("band 31 steps the trim up", 31, 3, RAIL, CODE_TOP, 1'b1, 31, 4, CODE_TOP - TRIM_UP);
    rail_case("band 0 steps the trim down", 0, 3, RAIL, 0, 1'b1, 0, 2, TRIM_DOWN);
    rail_case("band 30 steps the band to 31", 30, 7, RAIL, CODE_TOP, 1'b1, 31, 7, CODE_TOP - BAND_UP);
    rail_case("band 31 at the top trim", 31, 7, 3 * RAIL, CODE_TOP, 1'b0, 31, 7, 0);
    rail_case("band 0 at trim 0", 0, 0, 3 * RAIL, 0, 1'b0, 0, 0, 0);

    band_up = '0;
    rail_case("zero band up code", 12, 3, 2 * RAIL, CODE_TOP, 1'b0, 12, 3, 0);
    band_up = 11'(BAND_UP);
    trim_up = '0;
    rail_case("zero trim up code", 31, 3, 2 * RAIL, CODE_TOP, 1'b0, 31, 3, 0);
    trim_up = 11'(TRIM_UP);
    band_down = '0;
    rail_case("zero band down code", 12, 3, 2 * RAIL, 0, 1'b0, 12, 3, 0);
    band_down = 11'(BAND_DOWN);
    trim_down = '0;
    rail_case("zero trim down code", 0, 3, 2 * RAIL, 0, 1'b0, 0, 3, 0);
    trim_down = 11'(TRIM_DOWN);

    // step codes beyond the DAC's range clamp the load code
    band_up = 11'd1600;
    rail_case("band up code over 1488", 12, 3, RAIL, CODE_TOP, 1'b1, 13, 3, 0);
    band_up = 11'(BAND_UP);
    band_down = 11'd2047;
    rail_case("band down code over 1488", 12, 3, RAIL, 0, 1'b1, 11, 3, CODE_TOP);
    band_down = 11'(BAND_DOWN);

    start_at(12, 3);
    enable = 1'b0;
    hold_code(3 * RAIL, CODE_TOP);
    hold_code(3 * RAIL, 0);
    enable = 1'b1;
    hold_code(FILTER + 4, MIDDLE);
    @(negedge fb);
    check("enable low", loads == 0 && changes == 0 && band == 12,
          $sformatf("%0d loads and %0d changes over %0d edges at each rail with enable low", loads, changes, 3 * RAIL));

    break_case("enable low for one edge restarts the count", 1'b1);
    break_case("the code off the rail for one edge restarts the count", 1'b0);
    repeat_case();
    jump_case();
    abandon_case();
    enable_fall_case();
    quick_case();
    pair_case();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
