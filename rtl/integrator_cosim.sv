`timescale 1ps/1ps

// The Icarus shim of d_cosim carries at most 32 bits a port and hangs on a
// wider one, so the sink lines leave in four words, highest first. In the
// instance they read as one list, f31 down to f0 and then c90 down to c0.
module integrator_cosim #(
  parameter int unsigned PRESET = 48
) (
  input  wire [3:0]  din,
  output wire [31:0] dout3,
  output wire [26:0] dout2,
  output wire [31:0] dout1,
  output wire [31:0] dout0
);

  wire [90:0] coarse_sink;
  wire [31:0] fine_sink;

  integrator core (
    .fb(din[0]),
    .rst_n(din[1]),
    .early(din[2]),
    .fine(din[3]),
    .hold(1'b0),
    .load(1'b0),
    .load_code(11'd0),
    .raise(1'b0),
    .preset(7'(PRESET)),
    .dac_code(),
    .coarse_code(),
    .fine_code(),
    .coarse_sink(coarse_sink),
    .fine_sink(fine_sink)
  );

  assign {dout3, dout2, dout1, dout0} = {fine_sink, coarse_sink};

endmodule
