`timescale 1ns/1ps

module test_primitives;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #2 clk = !clk;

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

  // product
  logic start = 1'b0;
  logic [27:0] a = '0;
  logic [13:0] b = '0;
  logic done;
  logic [41:0] value;

  product #(.WIDTH_A(28), .WIDTH_B(14)) multiplier (
    .clk(clk), .rst_n(rst_n), .start(start), .a(a), .b(b), .done(done), .value(value)
  );

  task automatic multiply(logic [27:0] left, logic [13:0] right, output logic [41:0] result, output int cycles);
    @(negedge clk);
    a = left;
    b = right;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    a = '1;
    b = '1;
    cycles = 1;
    while (!done && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
    result = value;
  endtask

  // synchroniser and reset_sync
  logic [3:0] level = '0;
  logic [3:0] synchronised;
  logic released;

  synchroniser #(.WIDTH(4)) crossing (.clk(clk), .rst_n(rst_n), .d(level), .q(synchronised));
  reset_sync reset (.clk(clk), .rst_n(rst_n), .rst_n_out(released));

  logic [41:0] result;
  int cycles;
  int wrong;
  longint expected;

  initial begin
    // reset held from time 0, so the first edge applies it
    #3;
    check("reset_sync held low in reset", released === 1'b0, $sformatf("%b", released));
    check("synchroniser zero in reset", synchronised === 4'd0, $sformatf("%b", synchronised));

    // release after two edges
    @(negedge clk) rst_n = 1'b1;
    @(posedge clk) #0.1 check("reset_sync still low after one edge", released === 1'b0, $sformatf("%b", released));
    @(posedge clk) #0.1 check("reset_sync released on the second edge", released === 1'b1, $sformatf("%b", released));
    #0.5 rst_n = 1'b0;
    #0.1 check("reset_sync asserted at once, between edges", released === 1'b0, $sformatf("%b", released));
    @(negedge clk) rst_n = 1'b1;

    // two-flop latency
    @(negedge clk) level = 4'b1010;
    @(posedge clk) #0.1 check("synchroniser: not through after one edge", synchronised == 4'd0,
                               $sformatf("%b", synchronised));
    @(posedge clk) #0.1 check("synchroniser: through after two edges", synchronised == 4'b1010,
                               $sformatf("%b", synchronised));

    // product
    multiply(28'd1488, 14'd204, result, cycles);
    check("1488 x 204", result == 42'd303552, $sformatf("%0d", result));
    check("done 15 cycles after start", cycles == 15, $sformatf("%0d cycles", cycles));
    multiply('1, '1, result, cycles);
    check("largest operands", result == 42'((2 ** 28 - 1) * (2 ** 14 - 1)), $sformatf("%0d", result));
    multiply(28'd0, 14'd999, result, cycles);
    check("zero times", result == 0, $sformatf("%0d", result));
    multiply(28'd12345, 14'd0, result, cycles);
    check("times zero", result == 0, $sformatf("%0d", result));
    multiply(28'd3, 14'd8192, result, cycles);
    check("top bit of b", result == 42'd24576, $sformatf("%0d", result));
    wrong = 0;
    for (int k = 0; k < 400; k++) begin
      logic [27:0] left;
      logic [13:0] right;
      left = $urandom;
      right = $urandom;
      multiply(left, right, result, cycles);
      expected = longint'(left) * longint'(right);
      if (result != 42'(expected))
        wrong++;
    end
    check("400 random products", wrong == 0, $sformatf("%0d wrong", wrong));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
