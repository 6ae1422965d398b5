`timescale 1ns/1ps

module test_registers;

  logic reference = 1'b0;
  logic rst_n = 1'b0;
  logic [4:0] bus_address = '0;
  logic bus_write = 1'b0;
  logic [7:0] bus_data_in = '0;
  logic [7:0] bus_data_out;

  logic run;
  logic restart;
  logic [2:0] m;
  logic trim_override;
  logic band_override;
  logic ip_override;
  logic code_override;
  logic gear_override;
  logic [2:0] trim_value;
  logic [4:0] band_value;
  logic [5:0] ip_value;
  logic [10:0] code_value;
  logic gear_value;
  logic refused;

  registers #(.TRIM_BITS(3)) dut (
    .reference(reference), .rst_n(rst_n),
    .bus_address(bus_address), .bus_write(bus_write), .bus_data_in(bus_data_in), .bus_data_out(bus_data_out),
    .locked(1'b1), .search_failed(1'b0), .state(3'd5),
    .trim_now(3'd3), .band_now(5'd31), .ip_now(6'd17), .code_now(11'd1234),
    .run(run), .restart(restart), .m(m),
    .trim_override(trim_override), .band_override(band_override), .ip_override(ip_override),
    .code_override(code_override), .gear_override(gear_override),
    .trim_value(trim_value), .band_value(band_value), .ip_value(ip_value), .code_value(code_value),
    .gear_value(gear_value), .refused(refused)
  );

  always #2 reference = !reference;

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

  task automatic write(logic [4:0] address, logic [7:0] data);
    @(negedge reference);
    bus_address = address;
    bus_data_in = data;
    bus_write = 1'b1;
    @(negedge reference);
    bus_write = 1'b0;
    #1;
  endtask

  task automatic read(logic [4:0] address, output logic [7:0] data);
    @(negedge reference);
    bus_address = address;
    @(negedge reference);
    data = bus_data_out;
  endtask

  task automatic clear_refused();
    write(5'hF, 8'h01);
  endtask

  // every writable field, so a refused write can be shown to change nothing
  function automatic logic [63:0] fields();
    return {run, 2'b0, m, 3'b0, gear_override, code_override, ip_override, band_override, trim_override,
            5'b0, trim_value, 3'b0, band_value, 2'b0, ip_value, 5'b0, code_value, 7'b0, gear_value, 8'b0};
  endfunction

  task automatic refused_write(string name, logic [4:0] address, logic [7:0] data);
    logic [63:0] previous;
    clear_refused();
    previous = fields();
    write(address, data);
    check($sformatf("refused: %s", name), refused && fields() == previous && !restart,
          $sformatf("refused %0b, fields %h against %h", refused, fields(), previous));
  endtask

  task automatic accepted_write(string name, logic [4:0] address, logic [7:0] data);
    clear_refused();
    write(address, data);
    check($sformatf("accepted: %s", name), !refused, "the write was refused");
  endtask

  logic [7:0] value;
  int restarts = 0;

  always @(negedge reference)
    if (restart)
      restarts++;

  initial begin
    #5 rst_n = 1'b1;

    // reset values
    check("reset: run, N = 30, no override", run && m == 3'd7 && {gear_override, code_override, ip_override,
          band_override, trim_override} == '0 && !refused, $sformatf("run %0b m %0d", run, m));
    check("reset: values", trim_value == 0 && band_value == 0 && ip_value == 16 && code_value == 736 && !gear_value,
          $sformatf("trim %0d band %0d ip %0d code %0d gear %0d", trim_value, band_value, ip_value, code_value,
                    gear_value));
    read(5'h1, value);
    check("read ratio after reset", value == 30, $sformatf("%0d", value));
    read(5'h9, value);
    check("read status", value == 8'b0101_0001, $sformatf("%b", value));
    read(5'hA, value);
    check("read trim in use", value == 3, $sformatf("%0d", value));
    read(5'hB, value);
    check("read band in use", value == 31, $sformatf("%0d", value));
    read(5'hC, value);
    check("read ip in use", value == 17, $sformatf("%0d", value));
    read(5'hD, value);
    check("read code low in use", value == 8'(1234), $sformatf("%0d", value));
    read(5'hE, value);
    check("read code high in use", value == 8'(1234 >> 8), $sformatf("%0d", value));
    read(5'h13, value);
    check("read reserved gives 0", value == 0, $sformatf("%0d", value));

    // ratio
    restarts = 0;
    accepted_write("N = 16", 5'h1, 8'd16);
    check("N = 16 gives m = 0 and a restart", m == 0 && restarts == 1, $sformatf("m %0d restarts %0d", m, restarts));
    accepted_write("N = 24", 5'h1, 8'd24);
    check("N = 24 gives m = 4", m == 4, $sformatf("m %0d", m));
    restarts = 0;
    refused_write("odd N = 25", 5'h1, 8'd25);
    refused_write("N = 14", 5'h1, 8'd14);
    refused_write("N = 32", 5'h1, 8'd32);
    refused_write("N = 31", 5'h1, 8'd31);
    refused_write("N = 0", 5'h1, 8'd0);
    refused_write("N = 158 (30 + 128)", 5'h1, 8'd158);
    check("refused ratios restart nothing", restarts == 0 && m == 4, $sformatf("restarts %0d m %0d", restarts, m));
    accepted_write("N = 30", 5'h1, 8'd30);

    // values
    refused_write("trim 8", 5'h3, 8'd8);
    accepted_write("trim 7", 5'h3, 8'd7);
    check("trim 7 held", trim_value == 7, $sformatf("%0d", trim_value));
    refused_write("band 32", 5'h4, 8'd32);
    accepted_write("band 31", 5'h4, 8'd31);
    check("band 31 held", band_value == 31, $sformatf("%0d", band_value));
    refused_write("ip 0", 5'h5, 8'd0);
    refused_write("ip 64", 5'h5, 8'd64);
    accepted_write("ip 63", 5'h5, 8'd63);
    accepted_write("ip 1", 5'h5, 8'd1);
    check("ip 1 held", ip_value == 1, $sformatf("%0d", ip_value));

    // code pair
    accepted_write("code low 0xD0", 5'h6, 8'hD0);
    accepted_write("code high 5 (1488)", 5'h7, 8'd5);
    check("code 1488", code_value == 1488, $sformatf("%0d", code_value));
    accepted_write("code low 0xD1", 5'h6, 8'hD1);
    check("code low above the top with high 5 is clamped", code_value == 1488, $sformatf("%0d", code_value));
    refused_write("code high 5 over low 0xD1 (1489)", 5'h7, 8'd5);
    refused_write("code high 6", 5'h7, 8'd6);
    refused_write("code high 8", 5'h7, 8'd8);
    accepted_write("code high 0", 5'h7, 8'd0);
    check("code 0xD1 = 209", code_value == 209, $sformatf("%0d", code_value));

    // overrides and gear
    refused_write("override bit 5", 5'h2, 8'h20);
    accepted_write("override all", 5'h2, 8'h1F);
    check("override bits", trim_override && band_override && ip_override && code_override && gear_override,
          "not all set");
    refused_write("gear 2", 5'h8, 8'd2);
    accepted_write("gear 1", 5'h8, 8'd1);
    check("gear 1 held", gear_value, "gear 0");

    // read-only and reserved addresses
    refused_write("status (read only)", 5'h9, 8'h00);
    refused_write("trim in use (read only)", 5'hA, 8'h00);
    refused_write("code high in use (read only)", 5'hE, 8'h00);
    refused_write("reserved 0x10", 5'h10, 8'h00);
    refused_write("reserved 0x1F", 5'h1F, 8'hFF);
    refused_write("refused with bit 1", 5'hF, 8'h02);

    // control
    restarts = 0;
    refused_write("control bit 2", 5'h0, 8'h05);
    accepted_write("restart", 5'h0, 8'h03);
    check("restart pulses once and run stays", restarts == 1 && run, $sformatf("restarts %0d", restarts));
    read(5'h0, value);
    check("restart reads 0", value == 8'h01, $sformatf("%h", value));
    accepted_write("run 0", 5'h0, 8'h00);
    check("run 0", !run, "run high");

    // refused flag
    write(5'h1, 8'd17);
    read(5'h9, value);
    check("status shows the refused write", value[2], $sformatf("%b", value));
    write(5'hF, 8'h00);
    check("writing 0 keeps the flag", refused, "cleared");
    write(5'hF, 8'h01);
    check("writing 1 clears the flag", !refused, "still set");

    // reset after all of it
    rst_n = 1'b0;
    #1 check("reset restores N and values", m == 7 && trim_value == 0 && band_value == 0 && ip_value == 16
             && code_value == 736 && run && !refused, "not restored");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
