module product #(
  parameter int unsigned WIDTH_A = 28,
  parameter int unsigned WIDTH_B = 14
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       start,
  input  logic [WIDTH_A-1:0]         a,
  input  logic [WIDTH_B-1:0]         b,
  output logic                       done,
  output logic [WIDTH_A+WIDTH_B-1:0] value
);

  localparam int WIDTH = WIDTH_A + WIDTH_B;
  localparam int COUNT_BITS = $clog2(WIDTH_B + 1);

  logic [WIDTH-1:0] addend;
  logic [WIDTH_B-1:0] multiplier;
  logic [WIDTH-1:0] sum;
  logic [COUNT_BITS-1:0] steps_left;

  // shift and add, one bit of b a cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      addend <= '0;
      multiplier <= '0;
      sum <= '0;
      steps_left <= '0;
      done <= 1'b0;
      value <= '0;
    end else if (start) begin
      addend <= WIDTH'(a);
      multiplier <= b;
      sum <= '0;
      steps_left <= COUNT_BITS'(WIDTH_B);
      done <= 1'b0;
    end else if (steps_left != '0) begin
      if (multiplier[0])
        sum <= sum + addend;
      addend <= addend << 1;
      multiplier <= multiplier >> 1;
      steps_left <= steps_left - 1'b1;
      if (steps_left == COUNT_BITS'(1)) begin
        done <= 1'b1;
        value <= multiplier[0] ? sum + addend : sum;
      end
    end else begin
      done <= 1'b0;
    end
  end

endmodule
