module quotient #(
  parameter int unsigned WIDTH = 20
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] numerator,
  input  logic [WIDTH-1:0] denominator,
  output logic             busy,
  output logic             done,
  output logic [WIDTH-1:0] value
);

  localparam int COUNT_BITS = WIDTH > 2 ? $clog2(WIDTH) : 1;

  logic [WIDTH-1:0] divisor;
  logic [WIDTH-1:0] remainder;
  logic [WIDTH-1:0] dividend;
  logic [COUNT_BITS-1:0] steps_left;

  // one step, taken on the inputs in the start cycle
  logic [WIDTH-1:0] step_divisor;
  logic [WIDTH-1:0] step_remainder;
  logic [WIDTH-1:0] step_dividend;
  logic [WIDTH:0] trial;
  logic [WIDTH:0] difference;
  logic fits;
  logic [WIDTH-1:0] remainder_next;
  logic [WIDTH-1:0] dividend_next;

  assign step_divisor = start ? denominator : divisor;
  assign step_remainder = start ? '0 : remainder;
  assign step_dividend = start ? numerator : dividend;

  // A zero divisor fits at every step, so the quotient comes out all ones.
  assign trial = {step_remainder, step_dividend[WIDTH-1]};
  assign difference = trial - {1'b0, step_divisor};
  assign fits = !difference[WIDTH];
  assign remainder_next = fits ? difference[WIDTH-1:0] : trial[WIDTH-1:0];
  assign dividend_next = {step_dividend[WIDTH-2:0], fits};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divisor <= '0;
      remainder <= '0;
      dividend <= '0;
      steps_left <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      value <= '0;
    end else if (start) begin
      divisor <= denominator;
      remainder <= remainder_next;
      dividend <= dividend_next;
      steps_left <= COUNT_BITS'(WIDTH - 1);
      busy <= 1'b1;
      done <= 1'b0;
    end else if (busy) begin
      remainder <= remainder_next;
      dividend <= dividend_next;
      steps_left <= steps_left - 1'b1;
      if (steps_left == COUNT_BITS'(1)) begin
        busy <= 1'b0;
        done <= 1'b1;
        value <= dividend_next;
      end
    end else begin
      done <= 1'b0;
    end
  end

endmodule
