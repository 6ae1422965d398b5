module gain_trim (
  input  logic        reference,
  input  logic        rst_n,
  input  logic        go,
  input  logic [13:0] gain,
  output logic        done,
  output logic [5:0]  ip
);

  localparam int WIDTH = 15;
  localparam logic [WIDTH-1:0] TWICE_K = 15'd6462;

  logic [WIDTH-1:0] numerator;
  logic [WIDTH-1:0] denominator;
  logic [WIDTH-1:0] value;

  // rounded K / G
  assign numerator = TWICE_K + WIDTH'(gain);
  assign denominator = {gain, 1'b0};

  quotient #(.WIDTH(WIDTH)) divide (
    .clk(reference), .rst_n(rst_n), .start(go),
    .numerator(numerator), .denominator(denominator),
    .busy(), .done(done), .value(value)
  );

  // The quotient holds its value from one done to the next, so ip needs no
  // register of its own. A zero gain divides to all ones and is limited to 63.
  assign ip = value > WIDTH'(63) ? 6'd63 : value == '0 ? 6'd1 : value[5:0];

endmodule
