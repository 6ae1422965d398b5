module integrator #(
  parameter int unsigned ACQUIRE_STEP = 512,  // 1/2 fine LSB, 1/32 coarse unit a cycle
  parameter int unsigned LOCK_STEP = 1        // 1/16384 coarse unit: integral zero below a quarter of the crossover
) (
  input  logic        fb,
  input  logic        rst_n,
  input  logic        early,
  input  logic        fine,
  input  logic        hold,
  input  logic        load,
  input  logic [10:0] load_code,
  input  logic        raise,
  input  logic [6:0]  preset,
  output logic [10:0] dac_code,
  output logic [6:0]  coarse_code,
  output logic [5:0]  fine_code,
  output logic [90:0] coarse_sink,
  output logic [31:0] fine_sink
);

  localparam int FRACTION = 10;
  localparam int WIDTH = 11 + FRACTION;
  localparam int COARSE_TOP = 91;
  localparam int FINE_SPAN = 32;
  localparam int COARSE_WEIGHT = 16;
  localparam int FINE_MIDDLE = FINE_SPAN / 2;
  localparam int CODE_TOP = COARSE_WEIGHT * COARSE_TOP + FINE_SPAN;
  localparam logic [WIDTH:0] TOP = {1'b0, 11'(CODE_TOP), {FRACTION{1'b0}}};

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
  logic [WIDTH-1:0] accumulator_held;

  assign step = !locking ? (WIDTH + 1)'(ACQUIRE_STEP)
              : last_stage ? (WIDTH + 1)'(LOCK_STEP) : stage_step;
  assign raised = {1'b0, accumulator} + step;
  assign lowered = {1'b0, accumulator} - step;

  assign accumulator_next = early ? (raised > TOP ? TOP[WIDTH-1:0] : raised[WIDTH-1:0])
                                 : (lowered[WIDTH] ? '0 : lowered[WIDTH-1:0]);
  assign accumulator_held = hold ? accumulator : accumulator_next;

  // code load
  logic [10:0] code_loaded;

  assign code_loaded = load_code > 11'(CODE_TOP) ? 11'(CODE_TOP) : load_code;

  // Asked for the lock gear during an acquiring limit cycle, the integrator
  // keeps its acquiring steps until the next turning point, where the phase
  // crosses the decision point, and there moves the accumulator to the middle
  // of the swing that ends at it. Left where the request caught it, the
  // frequency error of up to half a swing, and the phase error of that moment,
  // would be held by the proportional path until the lock gear took them up.
  localparam logic [WIDTH:0] SWING_LIMIT = {1'b0, 11'(2 * COARSE_WEIGHT), {FRACTION{1'b0}}};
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

  assign pending = !hold && fine && (waiting || (!was_fine && have_peak && have_trough && narrow(peak, trough)));
  assign centre = pending && ((turn_peak && have_trough && narrow(accumulator, trough))
                              || (turn_trough && have_peak && narrow(peak, accumulator)));
  assign middle = turn_peak ? ({1'b0, accumulator} + {1'b0, trough}) >> 1
                            : ({1'b0, peak} + {1'b0, accumulator}) >> 1;
  assign accumulator_entry = load ? {code_loaded, {FRACTION{1'b0}}}
                           : centre ? middle[WIDTH-1:0] : accumulator_held;

  // The lock gear starts with the acquiring step and divides it by 4 after
  // every balanced stretch (16 to 48 early decisions in 64 cycles), stopping at
  // LOCK_STEP. An unbalanced stretch keeps the step, because a frequency error
  // left at a shift would be carried by the slower step for far longer.
  localparam int STRETCH = 64;
  localparam int BALANCE_LOW = 16;
  localparam int BALANCE_HIGH = 48;

  assign locking = fine && !pending && !hold;
  assign stage_step = (WIDTH + 1)'(ACQUIRE_STEP) >> (2 * stage);
  assign last_stage = stage_step <= (WIDTH + 1)'(LOCK_STEP);
  assign early_total = early_count + 7'(early);
  assign balanced = early_total >= 7'(BALANCE_LOW) && early_total <= 7'(BALANCE_HIGH);

  // first-order delta-sigma
  logic [FRACTION:0] sum;
  logic [11:0] code_wide;
  logic [10:0] code_modulated;
  logic [10:0] code_next;

  assign sum = {1'b0, residue} + {1'b0, accumulator[FRACTION-1:0]};
  assign code_wide = {1'b0, accumulator[WIDTH-1:FRACTION]} + 12'(sum[FRACTION]);
  assign code_modulated = code_wide > 12'(CODE_TOP) ? 11'(CODE_TOP) : code_wide[10:0];

  // A load reaches dac_code and the segments at its own edge, so a band step
  // can time the band change from the edge that moves the code.
  assign code_next = load ? code_loaded : code_modulated;

  // segments with hysteresis
  logic [11:0] coarse_base;
  logic above;
  logic below;
  logic [6:0] coarse_next;
  logic [5:0] fine_next;
  logic [90:0] coarse_sink_next;
  logic [31:0] fine_sink_next;

  // The coarse code moves only when the fine code would leave its range, and
  // then by as many units as that needs, because the lock gear's entry can move
  // the code by up to 17 fine LSBs in one cycle and a load by any amount.
  assign coarse_base = 12'(COARSE_WEIGHT) * 12'(coarse_code);
  assign above = 12'(code_next) > coarse_base + 12'(FINE_SPAN);
  assign below = 12'(code_next) < coarse_base;
  assign coarse_next = above ? 7'((code_next - 11'(FINE_SPAN - COARSE_WEIGHT + 1)) >> $clog2(COARSE_WEIGHT))
                     : below ? 7'(code_next >> $clog2(COARSE_WEIGHT)) : coarse_code;
  assign fine_next = 6'(code_next - 11'(COARSE_WEIGHT) * 11'(coarse_next));

  always_comb begin
    for (int i = 0; i < COARSE_TOP; i++)
      coarse_sink_next[i] = coarse_next <= 7'(i);
    for (int j = 0; j < FINE_SPAN; j++)
      fine_sink_next[j] = fine_next <= 6'(j);
  end

  // preset clamped to the coarse range
  logic [6:0] coarse_preset;
  logic [10:0] code_preset;

  assign coarse_preset = preset > 7'(COARSE_TOP) ? 7'(COARSE_TOP) : preset;
  assign code_preset = 11'(COARSE_WEIGHT) * 11'(coarse_preset) + 11'(FINE_MIDDLE);

  // The preset is loaded asynchronously, so it must be held steady while rst_n is low.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= {code_preset, {FRACTION{1'b0}}};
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
      dac_code <= code_preset;
      coarse_code <= coarse_preset;
      fine_code <= 6'(FINE_MIDDLE);
      for (int i = 0; i < COARSE_TOP; i++)
        coarse_sink[i] <= coarse_preset <= 7'(i);
      for (int j = 0; j < FINE_SPAN; j++)
        fine_sink[j] <= 6'(FINE_MIDDLE) <= 6'(j);
    end else begin
      accumulator <= accumulator_entry;
      was_fine <= fine;
      rising <= early;
      // a wait with no turning point ends after QUIET_LIMIT cycles, without a move
      waiting <= pending && !centre && !load && quiet != 7'(QUIET_LIMIT);

      // turning points while acquiring, forgotten after a long run one way
      if (locking || hold || load || centre || quiet == 7'(QUIET_LIMIT)) begin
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

      // a load keeps the stage and the stretch, so a band step leaves the gear as it was
      if (!locking) begin
        stage <= '0;
        stretch <= '0;
        early_count <= '0;
      end else if (raise && stage != '0) begin
        stage <= stage - 4'd1;
        stretch <= '0;
        early_count <= '0;
      end else if (!load) begin
        if (stretch == 6'(STRETCH - 1)) begin
          stretch <= '0;
          early_count <= '0;
          if (balanced && !last_stage)
            stage <= stage + 4'd1;
        end else begin
          stretch <= stretch + 6'd1;
          early_count <= early_total;
        end
      end

      residue <= load ? '0 : sum[FRACTION-1:0];
      dac_code <= code_next;
      coarse_code <= coarse_next;
      fine_code <= fine_next;
      coarse_sink <= coarse_sink_next;
      fine_sink <= fine_sink_next;
    end
  end

endmodule
