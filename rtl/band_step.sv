module band_step #(
  parameter int unsigned TRIM_BITS = 3,
  parameter int unsigned FILTER_CYCLES = 2,
  parameter int unsigned RAIL_CYCLES = 64
) (
  input  logic                 fb,
  input  logic                 rst_n,
  input  logic                 apply,
  input  logic [TRIM_BITS-1:0] apply_trim,
  input  logic [4:0]           apply_band,
  input  logic [10:0]          apply_code,
  input  logic                 enable,
  input  logic [10:0]          code,
  input  logic [10:0]          band_up,
  input  logic [10:0]          band_down,
  input  logic [10:0]          trim_up,
  input  logic [10:0]          trim_down,
  output logic [4:0]           band,
  output logic [TRIM_BITS-1:0] trim,
  output logic                 load,
  output logic [10:0]          load_code,
  output logic                 step_toggle
);

  localparam logic [10:0] CODE_TOP = 11'd1488;
  localparam logic [4:0] BAND_TOP = 5'd31;
  localparam logic [TRIM_BITS-1:0] TRIM_TOP = '1;
  localparam int RAIL_WIDTH = RAIL_CYCLES > 1 ? $clog2(RAIL_CYCLES) : 1;
  localparam int FILTER_WIDTH = FILTER_CYCLES > 0 ? $clog2(FILTER_CYCLES + 1) : 1;

  // rail count
  logic at_top;
  logic at_bottom;
  logic counting;
  logic rail_high;
  logic rail_end;
  logic [RAIL_WIDTH-1:0] rail_count;
  logic [RAIL_WIDTH-1:0] run;

  // step in progress
  logic stepping;
  logic step_up;
  logic step_trim;
  logic [FILTER_WIDTH-1:0] filter_count;

  assign at_top = code >= CODE_TOP;
  assign at_bottom = code == '0;
  assign counting = enable && !apply && !stepping && (at_top || at_bottom);
  assign run = rail_high == at_top ? rail_count : '0;
  assign rail_end = counting && run == RAIL_WIDTH'(RAIL_CYCLES - 1);

  // steps that can be taken
  logic band_raise;
  logic trim_raise;
  logic band_lower;
  logic trim_lower;
  logic start;
  logic [10:0] step_code;

  assign band_raise = at_top && band != BAND_TOP && band_up != '0;
  assign trim_raise = at_top && band == BAND_TOP && trim != TRIM_TOP && trim_up != '0;
  assign band_lower = at_bottom && band != '0 && band_down != '0;
  assign trim_lower = at_bottom && band == '0 && trim != '0 && trim_down != '0;
  assign start = rail_end && (band_raise || trim_raise || band_lower || trim_lower);

  // step codes beyond the DAC's range are clamped to it
  function automatic logic [10:0] below_top(logic [10:0] step);
    return step >= CODE_TOP ? '0 : CODE_TOP - step;
  endfunction

  function automatic logic [10:0] above_bottom(logic [10:0] step);
    return step > CODE_TOP ? CODE_TOP : step;
  endfunction

  assign step_code = band_raise ? below_top(band_up)
                   : trim_raise ? below_top(trim_up)
                   : band_lower ? above_bottom(band_down) : above_bottom(trim_down);

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      band <= '0;
      trim <= '0;
      load <= 1'b0;
      load_code <= '0;
      step_toggle <= 1'b0;
      rail_count <= '0;
      rail_high <= 1'b0;
      stepping <= 1'b0;
      step_up <= 1'b0;
      step_trim <= 1'b0;
      filter_count <= '0;
    end else begin
      rail_count <= counting && !rail_end ? run + RAIL_WIDTH'(1) : '0;
      rail_high <= at_top;

      if (apply) begin
        band <= apply_band;
        trim <= apply_trim;
        load <= 1'b1;
        load_code <= apply_code;
        stepping <= 1'b0;
      end else if (start) begin
        load <= 1'b1;
        load_code <= step_code;
        stepping <= 1'b1;
        step_up <= at_top;
        step_trim <= trim_raise || trim_lower;
        filter_count <= '0;
      end else begin
        load <= 1'b0;

        // The integrator takes the code on the edge after the load is
        // registered, and the band follows FILTER_CYCLES edges after that.
        if (stepping && filter_count == FILTER_WIDTH'(FILTER_CYCLES)) begin
          stepping <= 1'b0;
          step_toggle <= !step_toggle;
          if (step_trim)
            trim <= step_up ? trim + 1'b1 : trim - 1'b1;
          else
            band <= step_up ? band + 5'd1 : band - 5'd1;
        end else if (stepping) begin
          filter_count <= filter_count + 1'b1;
        end
      end
    end
  end

endmodule
