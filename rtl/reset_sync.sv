module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_out
);

  logic first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= 1'b0;
      rst_n_out <= 1'b0;
    end else begin
      first <= 1'b1;
      rst_n_out <= first;
    end
  end

endmodule
