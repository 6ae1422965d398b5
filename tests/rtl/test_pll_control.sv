`timescale 1ps/1fs

// pll_control closed around a behavioural ring: its frequency is a table of the
// trim, band and DAC code plus a proportional term in the phase error, and the
// sampler's decision is the sign of that error, taken at each fb edge and used
// at the next, as the transistor sampler's decision at mid is.
module test_pll_control;

  logic reference = 1'b0;
  logic fb = 1'b0;
  logic rst_n = 1'b0;
  logic early = 1'b0;
  logic [4:0] bus_address = '0;
  logic bus_write = 1'b0;
  logic [7:0] bus_data_in = '0;

  logic [7:0] bus_data_out;
  logic [2:0] m;
  logic [4:0] band;
  logic [2:0] trim;
  logic [5:0] ip_trim;
  logic ip_enable;
  logic [90:0] coarse_sink;
  logic [31:0] fine_sink;
  logic locked;
  logic search_failed;

  pll_control dut (
    .reference(reference), .fb(fb), .rst_n(rst_n), .early(early),
    .bus_address(bus_address), .bus_write(bus_write), .bus_data_in(bus_data_in), .bus_data_out(bus_data_out),
    .m(m), .band(band), .trim(trim), .ip_trim(ip_trim), .ip_enable(ip_enable),
    .coarse_sink(coarse_sink), .fine_sink(fine_sink), .locked(locked), .search_failed(search_failed)
  );

  localparam realtime PERIOD = 4000.0;

  always #(PERIOD / 2) reference = !reference;

  // ring table; its DAC spans 22% of the code-0 frequency at every setting, more than every trim step
  // (20% down to 9.1%), which the transistor ring's DAC does not
  real base = 1.7e9;
  real trim_step = 0.2;
  real band_step = 0.045;
  real code_span = 0.22;

  function automatic real ring_hz(int setting, int band_code, int code);
    return base * (1.0 + trim_step * setting) * (1.0 + band_step * band_code) * (1.0 + code_span * code / 1488.0);
  endfunction

  function automatic int dac_code();
    int coarse = 91;
    int fine = 32;
    for (int i = 0; i < 91; i++)
      if (coarse_sink[i])
        coarse--;
    for (int j = 0; j < 32; j++)
      if (fine_sink[j])
        fine--;
    return 16 * coarse + fine;
  endfunction

  // feedback edges, the proportional path removing a twentieth of the phase error a cycle
  // (reference rising edges at PERIOD / 2 plus whole periods)
  // the code reaches the ring through Rsecond and Csecond, the band and the trim at once
  localparam real FILTER_PS = 8000.0;

  real error_ps = 0.0;
  real filtered_code = 736.0;
  real hz = 7.5e9;
  real gain;
  int ratio;
  realtime next_edge;
  realtime nearest;

  initial begin
    next_edge = 1000.0;
    forever begin
      ratio = 2 * (int'(m) + 8);
      filtered_code = filtered_code + (dac_code() - filtered_code) * (1.0 - $exp(-(ratio / hz * 1.0e12) / FILTER_PS));
      hz = ring_hz(trim, band, 0) * (1.0 + code_span * filtered_code / 1488.0);
      gain = ip_enable ? 0.05 * hz * hz / ratio : 0.0;
      hz = hz + gain * error_ps * 1.0e-12;
      next_edge = next_edge + ratio / hz * 1.0e12;
      #(next_edge - $realtime - PERIOD / 2) fb = 1'b0;
      #(next_edge - $realtime) fb = 1'b1;
      nearest = PERIOD * $floor(($realtime - PERIOD / 2) / PERIOD + 0.5) + PERIOD / 2;
      error_ps = $realtime - nearest;
      #1 early = error_ps > 0.0;
    end
  end

  // lock drops and the largest phase error since the last clear
  int drops = 0;
  real worst_ps = 0.0;

  always @(negedge locked)
    drops++;

  always @(posedge fb)
    if ((error_ps > 0.0 ? error_ps : -error_ps) > worst_ps)
      worst_ps = error_ps > 0.0 ? error_ps : -error_ps;

  // a step's phase hit: the largest move of the phase error within 256 fb cycles
  // of a band or trim change in lock, from its value 8 cycles before the change
  real history[0:15];
  int history_index = 0;
  real baseline = 0.0;
  real hit_ps = 0.0;
  int watch = 0;

  always @(posedge fb) begin
    history[history_index] = error_ps;
    history_index = (history_index + 1) % 16;
    if (watch > 0) begin
      watch--;
      if ((error_ps - baseline > 0.0 ? error_ps - baseline : baseline - error_ps) > hit_ps)
        hit_ps = error_ps - baseline > 0.0 ? error_ps - baseline : baseline - error_ps;
    end
  end

  always @(band or trim)
    if (locked) begin
      baseline = history[(history_index + 8) % 16];
      hit_ps = 0.0;
      watch = 256;
    end

  // the table's base frequency walked by a share over a time, in 1 ns steps
  task automatic drift(input real share, input realtime span);
    real start_base = base;
    int steps = int'(span / 1000.0);
    for (int k = 1; k <= steps; k++) begin
      #1000 base = start_base * (1.0 + share * k / steps);
    end
  endtask

  int passed = 0;
  int failed = 0;

  task automatic check(string name, bit ok, string detail);
    if (ok) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s: %s", name, detail);
    end
  endtask

  task automatic write_register(logic [4:0] address, logic [7:0] data);
    @(negedge reference);
    bus_address = address;
    bus_data_in = data;
    bus_write = 1'b1;
    @(negedge reference);
    bus_write = 1'b0;
  endtask

  task automatic read_register(logic [4:0] address, output logic [7:0] data);
    @(negedge reference);
    bus_address = address;
    @(negedge reference);
    @(negedge reference);
    data = bus_data_out;
  endtask

  // the rule of the search worked over the table in plain loops
  task automatic expected(input int n, output int setting, output int best_band, output bit fails);
    real target;
    real distance;
    target = n * 250.0e6;
    setting = 7;
    for (int s = 7; s >= 0; s--)
      if ($floor(ring_hz(s, 31, 1488) * 1.024e-6 / n) >= $ceil(7.604e9 * 1.024e-6 / n))
        setting = s;
    fails = ring_hz(setting, 31, 1488) < target * 255.0 / 256.0 || ring_hz(setting, 0, 0) > target * 257.0 / 256.0;
    best_band = 0;
    distance = 1.0e30;
    for (int b = 0; b < 32; b++)
      if ((ring_hz(setting, b, 736) - target) ** 2 < distance) begin
        distance = (ring_hz(setting, b, 736) - target) ** 2;
        best_band = b;
      end
  endtask

  task automatic wait_lock(input realtime limit, output realtime took);
    realtime begun = $realtime;
    while (!locked && $realtime - begun < limit)
      @(posedge reference);
    took = $realtime - begun;
  endtask

  task automatic wait_failure(input realtime limit);
    realtime begun = $realtime;
    while (!search_failed && $realtime - begun < limit)
      @(posedge reference);
  endtask

  int setting;
  int chosen_band;
  bit fails;
  realtime took;
  logic [7:0] value;
  real residual;

  initial begin
    #10000 rst_n = 1'b1;

    // N = 30 from reset
    expected(30, setting, chosen_band, fails);
    wait_lock(200.0e6, took);
    $display("N = 30: locked after %0.2f us, trim %0d band %0d ip %0d code %0d", took / 1.0e6, trim, band, ip_trim,
             dac_code());
    check("N = 30 locks from reset", locked && !search_failed, $sformatf("locked %0b failed %0b", locked,
          search_failed));
    check("N = 30 setting and band by the rule", trim == setting && band == chosen_band,
          $sformatf("trim %0d band %0d against %0d and %0d", trim, band, setting, chosen_band));
    residual = ring_hz(trim, band, dac_code()) / 30.0 / 250.0e6 - 1.0;
    check("N = 30 locked at N times the reference", residual < 0.004 && residual > -0.004,
          $sformatf("ring at %0.4f of the target", 1.0 + residual));
    check("proportional path on in lock", ip_enable && ip_trim >= 1, $sformatf("ip %0d", ip_trim));
    read_register(5'h9, value);
    check("status register reads locked", value[0] && !value[1] && value[6:4] == 3'd5, $sformatf("%b", value));
    read_register(5'hB, value);
    check("band register reads the band in use", value == 8'(band), $sformatf("%0d", value));
    repeat (3000) @(posedge reference);
    check("lock held for 3000 cycles", locked, "lock lost");

    // a new N restarts the search
    write_register(5'h1, 8'd16);
    repeat (3) @(negedge reference);
    check("a write of N clears lock within three cycles", !locked && !ip_enable, $sformatf("locked %0b", locked));
    expected(16, setting, chosen_band, fails);
    wait_lock(200.0e6, took);
    $display("N = 16: locked after %0.2f us, trim %0d band %0d ip %0d code %0d", took / 1.0e6, trim, band, ip_trim,
             dac_code());
    check("N = 16 locks after the write", locked && m == 0, $sformatf("locked %0b m %0d", locked, m));
    check("N = 16 setting and band by the rule", trim == setting && band == chosen_band,
          $sformatf("trim %0d band %0d against %0d and %0d", trim, band, setting, chosen_band));

    // a slow drift down rails the code and steps the band up, in lock
    begin
      int band_before;
      int code_before;
      band_before = band;
      code_before = dac_code();
      repeat (2000) @(posedge reference);
      drops = 0;
      worst_ps = 0.0;
      drift(-0.10, 150.0e6);
      repeat (5000) @(posedge reference);
      $display("N = 16 after a 10%% drift down: band %0d to %0d, code %0d to %0d, largest phase error %0.1f ps, step's phase hit %0.1f ps, %0d lock drops",
               band_before, band, code_before, dac_code(), worst_ps, hit_ps, drops);
      check("a band step in lock keeps lock", band == band_before + 1 && locked && drops == 0,
            $sformatf("band %0d, locked %0b, %0d drops", band, locked, drops));
    end

    // a ring too slow for N = 30 at every setting: the search fails and claims no lock
    base = 0.9e9;
    expected(30, setting, chosen_band, fails);
    check("the slow table lies outside the range", fails, "the test's table still reaches the target");
    write_register(5'h1, 8'd30);
    wait_failure(200.0e6);
    check("search beyond the range fails", search_failed && !locked && !ip_enable,
          $sformatf("failed %0b locked %0b", search_failed, locked));
    repeat (8000) @(posedge reference);
    check("no lock claimed while failed", !locked && search_failed, $sformatf("locked %0b", locked));

    // the range comes back and the retry locks
    base = 1.7e9;
    wait_lock(300.0e6, took);
    check("retry locks once the target is in range", locked && !search_failed,
          $sformatf("locked %0b failed %0b", locked, search_failed));

    // at band 31 a drift down steps the trim up, in lock
    begin
      int trim_before;
      int code_before;
      trim_before = trim;
      code_before = dac_code();
      repeat (2000) @(posedge reference);
      drops = 0;
      worst_ps = 0.0;
      drift(-0.08, 150.0e6);
      repeat (5000) @(posedge reference);
      $display("N = 30 after an 8%% drift down: trim %0d to %0d, band %0d, code %0d to %0d, largest phase error %0.1f ps, step's phase hit %0.1f ps, %0d lock drops",
               trim_before, trim, band, code_before, dac_code(), worst_ps, hit_ps, drops);
      check("a trim step at band 31 keeps lock", trim == trim_before + 1 && band == 31 && locked && drops == 0,
            $sformatf("trim %0d band %0d, locked %0b, %0d drops", trim, band, locked, drops));
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
