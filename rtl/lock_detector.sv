module lock_detector (
  input  logic        reference,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        done,
  input  logic [13:0] count,
  input  logic [13:0] early,
  output logic        locked,
  output logic        raise,
  output logic        restart
);

  localparam int unsigned WINDOW = 256;
  localparam int unsigned TIMEOUT_WINDOWS = 32;

  logic [17:0] count_wide;
  logic [17:0] early_wide;
  logic in_count;
  logic off_count;
  logic far;
  logic lock_share;
  logic one_sided;

  logic in_previous;
  logic off_previous;
  logic one_sided_previous;
  logic [4:0] windows;

  // window classes
  assign count_wide = 18'(count);
  assign early_wide = 18'(early);

  assign in_count = count >= 14'(WINDOW - 1) && count <= 14'(WINDOW + 1);
  assign off_count = count < 14'(WINDOW - 2) || count > 14'(WINDOW + 2);
  assign far = count < 14'(WINDOW - WINDOW / 8) || count > 14'(WINDOW + WINDOW / 8);
  assign lock_share = 4 * early_wide >= count_wide && 4 * early_wide <= 3 * count_wide;
  assign one_sided = 10 * early_wide < count_wide || 10 * early_wide > 9 * count_wide;

  // loss of lock takes priority over a raise in the same window, because the
  // integrator returns to the acquiring gear anyway.
  always_ff @(posedge reference or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      raise <= 1'b0;
      restart <= 1'b0;
      in_previous <= 1'b0;
      off_previous <= 1'b0;
      one_sided_previous <= 1'b0;
      windows <= '0;
    end else if (!enable) begin
      locked <= 1'b0;
      raise <= 1'b0;
      restart <= 1'b0;
      in_previous <= 1'b0;
      off_previous <= 1'b0;
      one_sided_previous <= 1'b0;
      windows <= '0;
    end else begin
      raise <= 1'b0;
      restart <= 1'b0;
      if (done) begin
        in_previous <= in_count;
        off_previous <= off_count;
        if (locked) begin
          windows <= '0;
          if (off_count && off_previous) begin
            locked <= 1'b0;
            one_sided_previous <= 1'b0;
          end else if (one_sided && one_sided_previous) begin
            raise <= 1'b1;
            one_sided_previous <= 1'b0;
          end else begin
            one_sided_previous <= one_sided;
          end
        end else begin
          one_sided_previous <= 1'b0;
          if (in_count && in_previous && lock_share) begin
            locked <= 1'b1;
            windows <= '0;
          end else if (far || windows == 5'(TIMEOUT_WINDOWS - 1)) begin
            restart <= 1'b1;
            windows <= '0;
          end else begin
            windows <= windows + 1'b1;
          end
        end
      end
    end
  end

endmodule
