`timescale 1ns/1ps

module integrator_trace #(
  parameter int unsigned PRESET = 48,
  parameter int unsigned ACQUIRE_STEP = 512,
  parameter int unsigned LOCK_STEP = 1,
  parameter int RESET_CYCLES = 4
);

  logic fb = 1'b0;
  logic rst_n = 1'b1;
  logic early = 1'b0;
  logic fine = 1'b0;
  logic hold = 1'b0;
  logic load = 1'b0;
  logic [10:0] load_code = '0;
  logic raise = 1'b0;
  logic [10:0] dac_code;
  logic [6:0] coarse_code;
  logic [5:0] fine_code;
  logic [90:0] coarse_sink;
  logic [31:0] fine_sink;

  string stimulus_name;
  string trace_name;
  string line;
  string early_field;
  string fine_field;
  string hold_field;
  string load_field;
  string code_field;
  string raise_field;
  string extra_field;
  int fields;
  int stimulus;
  int trace;
  int cycle;

  integrator #(
    .ACQUIRE_STEP(ACQUIRE_STEP),
    .LOCK_STEP(LOCK_STEP)
  ) dut (
    .fb(fb),
    .rst_n(rst_n),
    .early(early),
    .fine(fine),
    .hold(hold),
    .load(load),
    .load_code(load_code),
    .raise(raise),
    .preset(7'(PRESET)),
    .dac_code(dac_code),
    .coarse_code(coarse_code),
    .fine_code(fine_code),
    .coarse_sink(coarse_sink),
    .fine_sink(fine_sink)
  );

  // one stimulus field, 0 or 1, or x and z to drive an unknown on purpose
  function automatic logic field_bit(string field);
    if (field == "0")
      return 1'b0;
    if (field == "1")
      return 1'b1;
    if (field == "x")
      return 1'bx;
    if (field == "z")
      return 1'bz;
    $fatal(1, "stimulus line %0d: field '%s' is not 0, 1, x or z", cycle + 1, field);
  endfunction

  // a load code in decimal, 0 to 2047
  function automatic logic [10:0] field_code(string field);
    int value;

    value = 0;
    if (field.len() == 0 || field.len() > 4)
      $fatal(1, "stimulus line %0d: field '%s' is not a code of 0 to 2047", cycle + 1, field);
    for (int k = 0; k < field.len(); k++) begin
      if (field[k] < "0" || field[k] > "9")
        $fatal(1, "stimulus line %0d: field '%s' is not a code of 0 to 2047", cycle + 1, field);
      value = 10 * value + (field[k] - "0");
    end
    if (value > 2047)
      $fatal(1, "stimulus line %0d: field '%s' is not a code of 0 to 2047", cycle + 1, field);
    return 11'(value);
  endfunction

  // Each signal is tested for unknown bits apart, because Icarus 13 can find
  // unknown bits in a concatenation that has none.
  function automatic bit state_unknown();
    return $isunknown(dut.accumulator) || $isunknown(dut.residue) || $isunknown(dut.rising)
           || $isunknown(dut.have_peak) || $isunknown(dut.have_trough) || $isunknown(dut.was_fine)
           || $isunknown(dut.waiting) || $isunknown(dut.quiet) || $isunknown(dut.peak)
           || $isunknown(dut.trough) || $isunknown(dut.stage) || $isunknown(dut.stretch)
           || $isunknown(dut.early_count) || $isunknown(dac_code) || $isunknown(coarse_code)
           || $isunknown(fine_code) || $isunknown(coarse_sink) || $isunknown(fine_sink)
           || $isunknown(dut.pending) || $isunknown(dut.locking);
  endfunction

  task automatic write_state();
    if (state_unknown())
      $fatal(1, "cycle %0d: unknown bits in the state", cycle);
    $fdisplay(trace, "%0d %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h", cycle,
              dut.accumulator, dut.residue, dut.rising, dut.have_peak, dut.have_trough, dut.was_fine,
              dut.waiting, dut.quiet, dut.peak, dut.trough, dut.stage, dut.stretch, dut.early_count,
              dac_code, coarse_code, fine_code, coarse_sink, fine_sink, dut.pending, dut.locking);
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("trace=%s", trace_name))
      $fatal(1, "usage: vvp integrator_trace.vvp +stimulus=FILE +trace=FILE");
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0)
      $fatal(1, "cannot read %s", stimulus_name);
    trace = $fopen(trace_name, "w");
    if (trace == 0)
      $fatal(1, "cannot write %s", trace_name);
    $fdisplay(trace, "cycle accumulator residue rising have_peak have_trough was_fine waiting quiet peak",
              " trough stage stretch early_count dac_code coarse_code fine_code coarse_sink fine_sink",
              " pending locking");

    // The state is written once the preset has loaded, before any edge of fb,
    // so that a load that waited for the clock would show.
    cycle = 0;
    #1 rst_n = 1'b0;
    #1 write_state();
    repeat (RESET_CYCLES) begin
      #3 fb = 1'b1;
      #5 fb = 1'b0;
    end
    #2 rst_n = 1'b1;

    // One edge a stimulus line: inputs at the low phase, state 1 ns after the
    // edge. A line of two fields leaves hold, load and raise low.
    while ($fgets(line, stimulus) != 0) begin
      fields = $sscanf(line, "%s %s %s %s %s %s %s", early_field, fine_field, hold_field, load_field,
                       code_field, raise_field, extra_field);
      if (fields != 2 && fields != 6)
        $fatal(1, "stimulus line %0d is not two or six fields", cycle + 1);
      early = field_bit(early_field);
      fine = field_bit(fine_field);
      if (fields == 6) begin
        hold = field_bit(hold_field);
        load = field_bit(load_field);
        load_code = field_code(code_field);
        raise = field_bit(raise_field);
      end else begin
        hold = 1'b0;
        load = 1'b0;
        load_code = '0;
        raise = 1'b0;
      end
      cycle++;
      #2 fb = 1'b1;
      #1 write_state();
      #4 fb = 1'b0;
    end

    $fdisplay(trace, "end %0d", cycle);
    $fclose(trace);
    $fclose(stimulus);
    $finish(0);
  end

endmodule
