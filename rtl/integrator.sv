module integrator #(
  parameter int unsigned ACQUIRE_STEP = 512,  // 1/32 LSB a cycle
  parameter int unsigned LOCK_STEP = 1        // 1/16384 LSB: integral zero below a quarter of the crossover
) (
  input  logic         fb,
  input  logic         rst_n,
  input  logic         early,
  input  logic         fine,
  input  logic [6:0]   preset,
  output logic [6:0]   dac_code,
  output logic [126:0] thermometer
);

  localparam int FRACTION = 14;
  localparam int WIDTH = 7 + FRACTION;
  localparam logic [WIDTH:0] TOP = {1'b0, 7'd127, {FRACTION{1'b0}}};

  logic [WIDTH-1:0] accumulator;
  logic [FRACTION-1:0] residue;

  // lock gear entry
  logic rising;
  logic have_peak;
  logic have_trough;
  logic was_fine;
  logic waiting;
  logic [6:0] quiet;
  logic [WIDTH-1:0] peak;
  logic [WIDTH-1:0] trough;
  logic turn_peak;
  logic turn_trough;
  logic pending;
  logic centre;
  logic [WIDTH:0] middle;
  logic [WIDTH-1:0] accumulator_entry;

  // lock gear stages
  logic locking;
  logic [3:0] stage;
  logic [5:0] stretch;
  logic [6:0] early_count;
  logic [6:0] early_total;
  logic [WIDTH:0] stage_step;
  logic last_stage;
  logic balanced;

  // accumulator step with saturation
  logic [WIDTH:0] step;
  logic [WIDTH:0] raised;
  logic [WIDTH:0] lowered;
  logic [WIDTH-1:0] accumulator_next;

  assign step = !locking ? (WIDTH + 1)'(ACQUIRE_STEP)
              : last_stage ? (WIDTH + 1)'(LOCK_STEP) : stage_step;
  assign raised = {1'b0, accumulator} + step;
  assign lowered = {1'b0, accumulator} - step;

  assign accumulator_next = early ? (raised > TOP ? TOP[WIDTH-1:0] : raised[WIDTH-1:0])
                                 : (lowered[WIDTH] ? '0 : lowered[WIDTH-1:0]);

  // Asked for the lock gear during an acquiring limit cycle, the integrator
  // keeps its acquiring steps until the next turning point, where the phase
  // crosses the decision point, and there moves the accumulator to the middle
  // of the swing that ends at it. Left where the request caught it, the
  // frequency error of up to half a swing, and the phase error of that moment,
  // would be held by the proportional path until the lock gear took them up.
  localparam logic [WIDTH:0] SWING_LIMIT = {1'b0, 7'd2, {FRACTION{1'b0}}};
  localparam int QUIET_LIMIT = 64;

  // turning points at this edge
  assign turn_peak = rising && !early;
  assign turn_trough = !rising && early;

  // a limit cycle narrow enough to enter from
  function automatic logic narrow(logic [WIDTH-1:0] high, logic [WIDTH-1:0] low);
    logic [WIDTH:0] swing;
    swing = {1'b0, high} - {1'b0, low};
    return !swing[WIDTH] && swing <= SWING_LIMIT;
  endfunction

  assign pending = fine && (waiting || (!was_fine && have_peak && have_trough && narrow(peak, trough)));
  assign centre = pending && ((turn_peak && have_trough && narrow(accumulator, trough))
                              || (turn_trough && have_peak && narrow(peak, accumulator)));
  assign middle = turn_peak ? ({1'b0, accumulator} + {1'b0, trough}) >> 1
                            : ({1'b0, peak} + {1'b0, accumulator}) >> 1;
  assign accumulator_entry = centre ? middle[WIDTH-1:0] : accumulator_next;

  // The lock gear starts with the acquiring step and divides it by 4 after
  // every balanced stretch (16 to 48 early decisions in 64 cycles), stopping at
  // LOCK_STEP. An unbalanced stretch keeps the step, because a frequency error
  // left at a shift would be carried by the slower step for far longer.
  localparam int STRETCH = 64;
  localparam int BALANCE_LOW = 16;
  localparam int BALANCE_HIGH = 48;

  assign locking = fine && !pending;
  assign stage_step = (WIDTH + 1)'(ACQUIRE_STEP) >> (2 * stage);
  assign last_stage = stage_step <= (WIDTH + 1)'(LOCK_STEP);
  assign early_total = early_count + 7'(early);
  assign balanced = early_total >= 7'(BALANCE_LOW) && early_total <= 7'(BALANCE_HIGH);

  // first-order delta-sigma
  logic [FRACTION:0] sum;
  logic [7:0] code_wide;
  logic [6:0] code_next;
  logic [126:0] thermometer_next;

  assign sum = {1'b0, residue} + {1'b0, accumulator[FRACTION-1:0]};
  assign code_wide = {1'b0, accumulator[WIDTH-1:FRACTION]} + 8'(sum[FRACTION]);
  assign code_next = code_wide[7] ? 7'd127 : code_wide[6:0];

  always_comb
    for (int i = 0; i < 127; i++)
      thermometer_next[i] = code_next > 7'(i);

  // The preset is loaded asynchronously, so it must be held steady while rst_n is low.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= {preset, {FRACTION{1'b0}}};
      rising <= 1'b0;
      have_peak <= 1'b0;
      have_trough <= 1'b0;
      was_fine <= 1'b1;
      waiting <= 1'b0;
      quiet <= '0;
      peak <= '0;
      trough <= '0;
      stage <= '0;
      stretch <= '0;
      early_count <= '0;
      residue <= '0;
      dac_code <= preset;
      for (int i = 0; i < 127; i++)
        thermometer[i] <= preset > 7'(i);
    end else begin
      accumulator <= accumulator_entry;
      was_fine <= fine;
      rising <= early;
      // a wait with no turning point ends after QUIET_LIMIT cycles, without a move
      waiting <= pending && !centre && quiet != 7'(QUIET_LIMIT);

      // turning points while acquiring, forgotten after a long run one way
      if ((fine && !pending) || centre || quiet == 7'(QUIET_LIMIT)) begin
        have_peak <= 1'b0;
        have_trough <= 1'b0;
        quiet <= '0;
      end else if (rising && !early) begin
        peak <= accumulator;
        have_peak <= 1'b1;
        quiet <= '0;
      end else if (!rising && early) begin
        trough <= accumulator;
        have_trough <= 1'b1;
        quiet <= '0;
      end else begin
        quiet <= quiet + 7'd1;
      end

      if (!locking) begin
        stage <= '0;
        stretch <= '0;
        early_count <= '0;
      end else if (stretch == 6'(STRETCH - 1)) begin
        stretch <= '0;
        early_count <= '0;
        if (balanced && !last_stage)
          stage <= stage + 4'd1;
      end else begin
        stretch <= stretch + 6'd1;
        early_count <= early_total;
      end

      residue <= sum[FRACTION-1:0];
      dac_code <= code_next;
      thermometer <= thermometer_next;
    end
  end

endmodule
