module frequency_counter (
  input  logic        reference,
  input  logic        rst_n,
  input  logic [11:0] edges_gray,
  input  logic [11:0] early_gray,
  input  logic        start,
  input  logic        long_window,
  output logic [13:0] count,
  output logic [13:0] early,
  output logic        done
);

  localparam logic [9:0] SHORT_LAST = 10'd255;
  localparam logic [9:0] LONG_LAST = 10'd1023;

  logic [11:0] edges_synchronised;
  logic [11:0] early_synchronised;
  logic [11:0] edges_binary;
  logic [11:0] early_binary;
  logic [11:0] edges_previous;
  logic [11:0] early_previous;
  logic [11:0] edges_change;
  logic [11:0] early_change;
  logic [13:0] edges_sum;
  logic [13:0] early_sum;
  logic [9:0] cycle;
  logic long;
  logic last_cycle;
  logic window_end;

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] binary;
    binary[11] = gray[11];
    for (int i = 10; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // gray crossing
  synchroniser #(.WIDTH(24)) gray_sync (
    .clk(reference), .rst_n(rst_n),
    .d({edges_gray, early_gray}),
    .q({edges_synchronised, early_synchronised})
  );

  assign edges_binary = gray_to_binary(edges_synchronised);
  assign early_binary = gray_to_binary(early_synchronised);

  // changes modulo 4096
  assign edges_change = edges_binary - edges_previous;
  assign early_change = early_binary - early_previous;

  always_ff @(posedge reference or negedge rst_n) begin
    if (!rst_n) begin
      edges_previous <= '0;
      early_previous <= '0;
    end else begin
      edges_previous <= edges_binary;
      early_previous <= early_binary;
    end
  end

  // window
  assign last_cycle = cycle == (long ? LONG_LAST : SHORT_LAST);

  // a start makes its own cycle the first of a new window, as a done cycle is.
  // the partial window is dropped, with the done that would follow this edge.
  always_ff @(posedge reference or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      long <= 1'b0;
      edges_sum <= '0;
      early_sum <= '0;
      count <= '0;
      early <= '0;
      window_end <= 1'b0;
    end else if (start) begin
      cycle <= 10'd1;
      long <= long_window;
      edges_sum <= 14'(edges_change);
      early_sum <= 14'(early_change);
      window_end <= 1'b0;
    end else if (last_cycle) begin
      cycle <= '0;
      edges_sum <= '0;
      early_sum <= '0;
      count <= edges_sum + 14'(edges_change);
      early <= early_sum + 14'(early_change);
      window_end <= 1'b1;
    end else begin
      cycle <= cycle + 1'b1;
      edges_sum <= edges_sum + 14'(edges_change);
      early_sum <= early_sum + 14'(early_change);
      window_end <= 1'b0;
    end
  end

  // a done in the start's own cycle is masked too, so it cannot be taken for the new window
  assign done = window_end && !start;

endmodule
