`timescale 1ps/1ps

// The Icarus shim of d_cosim carries at most 32 bits a port and hangs on a
// wider one, so the thermometer leaves in four words, highest first. In the
// instance they read as one list from t126 down to t0.
module integrator_cosim #(
  parameter int unsigned PRESET = 64
) (
  input  wire [3:0]  din,
  output wire [30:0] dout3,
  output wire [31:0] dout2,
  output wire [31:0] dout1,
  output wire [31:0] dout0
);

  wire [126:0] thermometer;

  integrator core (
    .fb(din[0]),
    .rst_n(din[1]),
    .early(din[2]),
    .fine(din[3]),
    .preset(7'(PRESET)),
    .dac_code(),
    .thermometer(thermometer)
  );

  assign {dout3, dout2, dout1, dout0} = thermometer;

endmodule
