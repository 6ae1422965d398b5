`timescale 1ps/1ps

module reset_test;

  logic reference = 1'b0;
  logic fb = 1'b0;
  logic rst_n = 1'b1;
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

  // reference at 250 MHz, fb free running near it, early alternating on fb
  always #2000 reference = !reference;
  always #2050 fb = !fb;
  always @(negedge fb) early <= !early;

  // unknown bits of each output, over every check
  localparam int PORTS = 10;
  string names[PORTS] = '{"bus_data_out", "m", "band", "trim", "ip_trim", "ip_enable", "coarse_sink",
                          "fine_sink", "locked", "search_failed"};
  int unknown[PORTS];
  int checks = 0;

  function automatic int unknown_bits(logic [127:0] value, int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]))
        count++;
    return count;
  endfunction

  task automatic check_outputs();
    int now[PORTS];
    now[0] = unknown_bits(128'(bus_data_out), 8);
    now[1] = unknown_bits(128'(m), 3);
    now[2] = unknown_bits(128'(band), 5);
    now[3] = unknown_bits(128'(trim), 3);
    now[4] = unknown_bits(128'(ip_trim), 6);
    now[5] = unknown_bits(128'(ip_enable), 1);
    now[6] = unknown_bits(128'(coarse_sink), 91);
    now[7] = unknown_bits(128'(fine_sink), 32);
    now[8] = unknown_bits(128'(locked), 1);
    now[9] = unknown_bits(128'(search_failed), 1);
    for (int p = 0; p < PORTS; p++)
      if (now[p] > unknown[p])
        unknown[p] = now[p];
    checks++;
  endtask

  int total;

  initial begin
    for (int p = 0; p < PORTS; p++)
      unknown[p] = 0;

    // reset asserted from power-up, checked while held and after release
    #1000 rst_n = 1'b0;
    repeat (4) @(posedge reference);
    #100 check_outputs();
    repeat (4) @(posedge fb);
    #100 check_outputs();
    #3000 rst_n = 1'b1;
    repeat (2000) begin
      @(posedge reference);
      #100 check_outputs();
    end

    total = 0;
    for (int p = 0; p < PORTS; p++) begin
      $display("%s unknown bits: %0d", names[p], unknown[p]);
      total += unknown[p];
    end
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", total);
    $finish(0);
  end

endmodule
