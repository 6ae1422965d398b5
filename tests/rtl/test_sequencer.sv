`timescale 1ns/1ps

module test_sequencer;

  logic reference = 1'b0;
  logic rst_n = 1'b0;
  logic run = 1'b1;
  logic restart = 1'b0;
  logic search_finished = 1'b0;
  logic search_failed = 1'b0;
  logic trim_done = 1'b0;
  logic locked = 1'b0;
  logic detector_restart = 1'b0;
  logic code_override = 1'b0;
  logic gear_override = 1'b0;
  logic gear_value = 1'b0;

  logic search_go;
  logic trim_go;
  logic [2:0] state;
  logic close;
  logic hold;
  logic ip_enable;
  logic detector_enable;
  logic fine;
  logic steps_enable;
  logic failed;

  sequencer dut (
    .reference(reference), .rst_n(rst_n), .run(run), .restart(restart),
    .search_go(search_go), .search_finished(search_finished), .search_failed(search_failed),
    .trim_go(trim_go), .trim_done(trim_done), .locked(locked), .detector_restart(detector_restart),
    .code_override(code_override), .gear_override(gear_override), .gear_value(gear_value),
    .state(state), .close(close), .hold(hold), .ip_enable(ip_enable), .detector_enable(detector_enable),
    .fine(fine), .steps_enable(steps_enable), .failed(failed)
  );

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] BIAS = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] TRIM = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;
  localparam logic [2:0] FAILED = 3'd6;

  always #2 reference = !reference;

  int passed = 0;
  int failed_checks = 0;

  task automatic check(string name, bit ok, string detail);
    if (ok) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed_checks++;
      $display("FAIL  %s: %s", name, detail);
    end
  endtask

  // reference cycles until search_go rises, or a limit
  task automatic wait_search(input int limit, output int count);
    count = 0;
    while (!search_go && count < limit) begin
      @(negedge reference);
      count++;
    end
  endtask

  task automatic close_loop();
    @(negedge reference) search_finished = 1'b1;
    @(negedge reference) search_finished = 1'b0;
    @(negedge reference) trim_done = 1'b1;
    @(negedge reference) trim_done = 1'b0;
  endtask

  int count;

  initial begin
    #3;
    check("reset: idle, held, open", state == IDLE && hold && !ip_enable && !detector_enable && !fine
          && !steps_enable && !failed, $sformatf("state %0d", state));
    rst_n = 1'b1;

    // bias settling
    wait_search(10000, count);
    check("search starts after one cycle of idle and 256 of bias", count == 258 && state == SEARCH,
          $sformatf("%0d cycles, state %0d", count, state));
    check("search: held, proportional path off", hold && !ip_enable && !detector_enable,
          $sformatf("hold %0b ip %0b", hold, ip_enable));

    // search, trim, close
    @(negedge reference) search_finished = 1'b1;
    @(negedge reference) search_finished = 1'b0;
    check("finished search goes to trim with trim_go", state == TRIM, $sformatf("state %0d", state));
    @(negedge reference) trim_done = 1'b1;
    #2.5 check("close pulses with the trim's done", close, "no close");
    @(negedge reference) trim_done = 1'b0;
    check("acquire: released, proportional on, acquiring gear", state == ACQUIRE && !hold && ip_enable
          && detector_enable && !fine && !steps_enable, $sformatf("state %0d hold %0b fine %0b", state, hold, fine));

    // lock and loss of lock
    @(negedge reference) locked = 1'b1;
    @(negedge reference);
    check("locked: lock gear and band steps", state == LOCKED && fine && steps_enable && !hold,
          $sformatf("state %0d fine %0b steps %0b", state, fine, steps_enable));
    @(negedge reference) locked = 1'b0;
    @(negedge reference);
    check("loss of lock returns to acquire, acquiring gear", state == ACQUIRE && !fine && !steps_enable
          && ip_enable, $sformatf("state %0d", state));

    // restart from the lock detector
    @(negedge reference) detector_restart = 1'b1;
    #2.5 check("detector restart asks for a search", search_go, "no search_go");
    @(negedge reference) detector_restart = 1'b0;
    check("detector restart: search", state == SEARCH && hold && !ip_enable, $sformatf("state %0d", state));

    // a restart while locked is ignored by the sequencer, which reads only the lock flag there
    close_loop();
    @(negedge reference) locked = 1'b1;
    @(negedge reference) detector_restart = 1'b1;
    @(negedge reference) detector_restart = 1'b0;
    check("detector restart while locked is not taken", state == LOCKED, $sformatf("state %0d", state));
    locked = 1'b0;

    // search failure and retry
    @(negedge reference) restart = 1'b1;
    @(negedge reference) restart = 1'b0;
    check("register restart: search", state == SEARCH, $sformatf("state %0d", state));
    @(negedge reference) begin
      search_finished = 1'b1;
      search_failed = 1'b1;
    end
    @(negedge reference) search_finished = 1'b0;
    check("failed search: failed, held, open", state == FAILED && failed && hold && !ip_enable,
          $sformatf("state %0d", state));
    wait_search(20000, count);
    check("retry after 8192 cycles of failed", count == 8192 && state == SEARCH,
          $sformatf("%0d cycles, state %0d", count, state));
    search_failed = 1'b0;

    // run low and high
    close_loop();
    @(negedge reference) run = 1'b0;
    @(negedge reference);
    check("run low: idle, held, open", state == IDLE && hold && !ip_enable, $sformatf("state %0d", state));
    @(negedge reference) restart = 1'b1;
    @(negedge reference) restart = 1'b0;
    check("restart while idle does nothing", state == IDLE, $sformatf("state %0d", state));
    run = 1'b1;
    @(negedge reference);
    @(negedge reference) restart = 1'b1;
    @(negedge reference) restart = 1'b0;
    check("restart during bias is not taken", state == BIAS, $sformatf("state %0d", state));
    wait_search(10000, count);
    check("run high starts the bias again", count == 254 && state == SEARCH, $sformatf("%0d cycles", count));

    // overrides
    code_override = 1'b1;
    close_loop();
    check("code override holds the integrator in acquire", state == ACQUIRE && hold && ip_enable,
          $sformatf("hold %0b", hold));
    @(negedge reference) locked = 1'b1;
    @(negedge reference);
    check("code override: no band steps in lock", state == LOCKED && !steps_enable, "steps enabled");
    locked = 1'b0;
    code_override = 1'b0;
    gear_override = 1'b1;
    gear_value = 1'b1;
    @(negedge reference);
    @(negedge reference);
    check("gear override: lock gear while acquiring", state == ACQUIRE && fine, $sformatf("fine %0b", fine));
    gear_value = 1'b0;
    @(negedge reference) locked = 1'b1;
    @(negedge reference);
    check("gear override: acquiring gear while locked", state == LOCKED && !fine, $sformatf("fine %0b", fine));
    locked = 1'b0;
    gear_override = 1'b0;

    // reset in the middle
    rst_n = 1'b0;
    #1 check("reset from any state: idle", state == IDLE && hold && !ip_enable, $sformatf("state %0d", state));

    $display("%0d passed, %0d failed", passed, failed_checks);
    if (failed_checks != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
