// a stand-in for pll_control whose band lines and one fine sink line are never driven,
// so the reset test must count 5 + 1 unknown bits
module pll_control (
  input  logic        reference,
  input  logic        fb,
  input  logic        rst_n,
  input  logic        early,
  input  logic [4:0]  bus_address,
  input  logic        bus_write,
  input  logic [7:0]  bus_data_in,
  output logic [7:0]  bus_data_out,
  output logic [2:0]  m,
  output logic [4:0]  band,
  output logic [2:0]  trim,
  output logic [5:0]  ip_trim,
  output logic        ip_enable,
  output logic [90:0] coarse_sink,
  output logic [31:0] fine_sink,
  output logic        locked,
  output logic        search_failed
);

  assign bus_data_out = '0;
  assign m = 3'd7;
  assign trim = '0;
  assign ip_trim = 6'd16;
  assign ip_enable = 1'b0;
  assign coarse_sink = '1;
  assign fine_sink = {28'hfffffff, 1'bx, 3'b111};
  assign locked = 1'b0;
  assign search_failed = 1'b0;

endmodule
