module band_search #(
  parameter int unsigned TRIM_BITS = 3,
  parameter int unsigned SETTLE_CYCLES = 64
) (
  input  logic                 reference,
  input  logic                 rst_n,
  input  logic                 go,
  input  logic [2:0]           m,
  input  logic                 trim_override,
  input  logic [TRIM_BITS-1:0] trim_value,
  input  logic                 band_override,
  input  logic [4:0]           band_value,

  output logic                 counter_start,
  output logic                 counter_long,
  input  logic                 counter_done,
  input  logic [13:0]          counter_count,

  output logic [TRIM_BITS-1:0] command_trim,
  output logic [4:0]           command_band,
  output logic [10:0]          command_code,
  output logic                 command_apply,

  output logic                 busy,
  output logic                 finished,
  output logic                 failed,
  output logic [TRIM_BITS-1:0] trim,
  output logic [4:0]           band,
  output logic [13:0]          gain,
  output logic [10:0]          band_up,
  output logic [10:0]          band_down,
  output logic [10:0]          trim_up,
  output logic [10:0]          trim_down
);

  localparam logic [13:0] W = 14'd256;
  localparam logic [10:0] CODE_TOP = 11'd1488;
  localparam logic [10:0] CODE_MIDDLE = 11'd736;
  localparam logic [4:0] BAND_TOP = 5'd31;
  localparam logic [TRIM_BITS-1:0] TRIM_TOP = '1;
  localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);

  // 2 x 1488 x difference x rail + G x neighbour, with 14-bit counts
  localparam int QUOTIENT_WIDTH = 42;
  localparam logic [13:0] STEP_SCALE = 14'd1488;

  typedef enum logic [3:0] {
    TRIM_HIGH,
    TRIM_LOW,
    BAND_HALVE,
    BAND_NEAREST,
    GAIN_LOW,
    GAIN_HIGH,
    MIDDLE,
    BAND_ABOVE,
    BAND_BELOW,
    TRIM_ABOVE,
    TRIM_BELOW,
    CLOSING
  } phase_t;

  typedef enum logic [2:0] {
    IDLE,
    LAUNCH,
    SETTLE,
    COUNT,
    DECIDE,
    DIVIDE,
    MULTIPLY,
    QUOTIENT
  } state_t;

  phase_t phase;
  state_t state;
  logic [2:0] divide_code;
  logic band_forced;
  logic [SETTLE_BITS-1:0] settle;
  logic [13:0] measured;

  // band search
  logic [4:0] found_band;
  logic [2:0] bit_index;
  logic [4:0] trial_band;
  logic [4:0] halved_band;
  logic [5:0] above_found;
  logic [4:0] candidate;
  logic [4:0] last_candidate;
  logic [4:0] best_band;
  logic [13:0] best_error;
  logic [13:0] error;
  logic nearer;

  // gain and steps
  logic [13:0] low_count;
  logic [13:0] high_count;
  logic [13:0] middle_count;
  logic [13:0] rail_count;
  logic upward;
  logic [13:0] difference;
  logic quotient_needed;
  logic [1:0] term;
  logic product_start;
  logic product_done;
  logic [27:0] product_a;
  logic [13:0] product_b;
  logic [41:0] product_value;
  logic [41:0] scaled;
  logic quotient_start;
  logic quotient_done;
  logic [QUOTIENT_WIDTH-1:0] quotient_numerator;
  logic [QUOTIENT_WIDTH-1:0] quotient_denominator;
  logic [QUOTIENT_WIDTH-1:0] quotient_value;
  logic [10:0] step_code;

  // band 31 at full code, count at least
  function automatic logic [13:0] top_target(logic [2:0] code);
    case (code)
      3'd0: return 14'd487;
      3'd1: return 14'd433;
      3'd2: return 14'd390;
      3'd3: return 14'd354;
      3'd4: return 14'd325;
      3'd5: return 14'd300;
      3'd6: return 14'd279;
      default: return 14'd260;
    endcase
  endfunction

  // binary search
  assign trial_band = found_band | (5'd1 << bit_index);
  assign halved_band = measured <= W ? trial_band : found_band;
  assign above_found = {1'b0, halved_band} + 6'd2;

  // nearest band, the lower one on a tie
  assign error = measured > W ? measured - W : W - measured;
  assign nearer = error < best_error;

  // Steps: a band or trim step scales the ring's frequency by the ratio of the
  // neighbour's middle count to the band's, so the code change that holds the
  // frequency at a rail is the rail's count times the difference over the
  // neighbour's count, in codes of the band's gain.
  assign upward = phase == BAND_ABOVE || phase == TRIM_ABOVE;
  assign rail_count = upward ? high_count : low_count;

  assign quotient_needed = difference != '0 && gain != '0 && measured != '0;

  // difference x rail, then x 1488, then G x neighbour, on one multiplier
  product #(.WIDTH_A(28), .WIDTH_B(14)) step_product (
    .clk(reference), .rst_n(rst_n), .start(product_start), .a(product_a), .b(product_b),
    .done(product_done), .value(product_value)
  );

  assign quotient_start = state == MULTIPLY && product_done && term == 2'd2;
  assign quotient_numerator = (scaled << 1) + product_value;
  assign quotient_denominator = product_value << 1;

  quotient #(.WIDTH(QUOTIENT_WIDTH)) step_quotient (
    .clk(reference), .rst_n(rst_n), .start(quotient_start),
    .numerator(quotient_numerator), .denominator(quotient_denominator),
    .busy(), .done(quotient_done), .value(quotient_value)
  );

  assign step_code = quotient_value > QUOTIENT_WIDTH'(CODE_TOP) ? CODE_TOP : quotient_value[10:0];

  // a step code into its result, and on to the next phase
  task automatic write_step(logic [10:0] code);
    case (phase)
      BAND_ABOVE: band_up <= code;
      BAND_BELOW: band_down <= code;
      TRIM_ABOVE: trim_up <= code;
      default: trim_down <= code;
    endcase
    phase <= phase_t'(phase + 1'b1);
    state <= LAUNCH;
  endtask

  always_ff @(posedge reference or negedge rst_n) begin
    if (!rst_n) begin
      phase <= TRIM_HIGH;
      state <= IDLE;
      divide_code <= '0;
      band_forced <= 1'b0;
      settle <= '0;
      measured <= '0;
      found_band <= '0;
      bit_index <= '0;
      candidate <= '0;
      last_candidate <= '0;
      best_band <= '0;
      best_error <= '0;
      low_count <= '0;
      high_count <= '0;
      middle_count <= '0;
      difference <= '0;
      term <= '0;
      product_start <= 1'b0;
      product_a <= '0;
      product_b <= '0;
      scaled <= '0;
      counter_start <= 1'b0;
      counter_long <= 1'b0;
      command_trim <= '0;
      command_band <= '0;
      command_code <= CODE_MIDDLE;
      command_apply <= 1'b0;
      busy <= 1'b0;
      finished <= 1'b0;
      failed <= 1'b0;
      trim <= '0;
      band <= '0;
      gain <= '0;
      band_up <= '0;
      band_down <= '0;
      trim_up <= '0;
      trim_down <= '0;
    end else begin
      command_apply <= 1'b0;
      counter_start <= 1'b0;
      finished <= 1'b0;
      product_start <= 1'b0;

      if (go) begin
        divide_code <= m;
        band_forced <= band_override;
        trim <= trim_override ? trim_value : '0;
        band <= band_override ? band_value : '0;
        gain <= '0;
        band_up <= '0;
        band_down <= '0;
        trim_up <= '0;
        trim_down <= '0;
        found_band <= '0;
        bit_index <= 3'd4;
        failed <= 1'b0;
        busy <= 1'b1;
        if (!trim_override)
          phase <= TRIM_HIGH;
        else if (!band_override)
          phase <= BAND_HALVE;
        else
          phase <= GAIN_LOW;
        state <= LAUNCH;
      end else begin
        case (state)
          IDLE: ;

          // word for the phase, or the next phase if its neighbour is missing
          LAUNCH: begin
            if (phase == BAND_ABOVE && band == BAND_TOP)
              phase <= BAND_BELOW;
            else if (phase == BAND_BELOW && band == '0)
              phase <= TRIM_ABOVE;
            else if (phase == TRIM_ABOVE && trim == TRIM_TOP)
              phase <= TRIM_BELOW;
            else if (phase == TRIM_BELOW && trim == '0)
              phase <= CLOSING;
            else begin
              command_apply <= 1'b1;
              command_trim <= trim;
              command_band <= band;
              command_code <= CODE_MIDDLE;
              counter_long <= phase >= GAIN_LOW && phase != CLOSING;
              settle <= '0;
              state <= SETTLE;
              case (phase)
                TRIM_HIGH: begin
                  command_band <= BAND_TOP;
                  command_code <= CODE_TOP;
                end
                TRIM_LOW: begin
                  command_band <= '0;
                  command_code <= '0;
                end
                BAND_HALVE: command_band <= trial_band;
                BAND_NEAREST: command_band <= candidate;
                GAIN_LOW: command_code <= '0;
                GAIN_HIGH: command_code <= CODE_TOP;
                BAND_ABOVE: command_band <= band + 1'b1;
                BAND_BELOW: command_band <= band - 1'b1;
                TRIM_ABOVE: command_trim <= trim + 1'b1;
                TRIM_BELOW: command_trim <= trim - 1'b1;
                CLOSING: begin
                  finished <= 1'b1;
                  busy <= 1'b0;
                  state <= IDLE;
                end
                default: ;
              endcase
            end
          end

          SETTLE: begin
            if (settle == SETTLE_BITS'(SETTLE_CYCLES - 1)) begin
              counter_start <= 1'b1;
              state <= COUNT;
            end else begin
              settle <= settle + 1'b1;
            end
          end

          // A done in the start's own cycle ends the window before it.
          COUNT: begin
            if (counter_done && !counter_start) begin
              measured <= counter_count;
              state <= DECIDE;
            end
          end

          DECIDE: begin
            state <= LAUNCH;
            case (phase)
              // first setting to reach the target, else the highest
              TRIM_HIGH: begin
                if (measured >= top_target(divide_code) || trim == TRIM_TOP) begin
                  if (measured < W - 14'd1) begin
                    failed <= 1'b1;
                    finished <= 1'b1;
                    busy <= 1'b0;
                    state <= IDLE;
                  end else begin
                    phase <= TRIM_LOW;
                  end
                end else begin
                  trim <= trim + 1'b1;
                end
              end

              TRIM_LOW: begin
                if (measured > W + 14'd1) begin
                  failed <= 1'b1;
                  finished <= 1'b1;
                  busy <= 1'b0;
                  state <= IDLE;
                end else if (band_forced) begin
                  phase <= GAIN_LOW;
                end else begin
                  phase <= BAND_HALVE;
                end
              end

              BAND_HALVE: begin
                found_band <= halved_band;
                bit_index <= bit_index - 1'b1;
                if (bit_index == '0) begin
                  candidate <= halved_band == '0 ? '0 : halved_band - 1'b1;
                  last_candidate <= above_found > 6'(BAND_TOP) ? BAND_TOP : above_found[4:0];
                  best_error <= '1;
                  phase <= BAND_NEAREST;
                end
              end

              BAND_NEAREST: begin
                if (nearer) begin
                  best_band <= candidate;
                  best_error <= error;
                end
                candidate <= candidate + 1'b1;
                if (candidate == last_candidate) begin
                  band <= nearer ? candidate : best_band;
                  phase <= GAIN_LOW;
                end
              end

              GAIN_LOW: begin
                low_count <= measured;
                phase <= GAIN_HIGH;
              end

              GAIN_HIGH: begin
                high_count <= measured;
                gain <= measured > low_count ? measured - low_count : '0;
                phase <= MIDDLE;
              end

              MIDDLE: begin
                middle_count <= measured;
                phase <= BAND_ABOVE;
              end

              BAND_ABOVE, TRIM_ABOVE: begin
                difference <= measured > middle_count ? measured - middle_count : '0;
                state <= DIVIDE;
              end

              BAND_BELOW, TRIM_BELOW: begin
                difference <= middle_count > measured ? middle_count - measured : '0;
                state <= DIVIDE;
              end

              default: ;
            endcase
          end

          DIVIDE: begin
            if (quotient_needed) begin
              product_a <= 28'(difference);
              product_b <= rail_count;
              product_start <= 1'b1;
              term <= '0;
              state <= MULTIPLY;
            end else begin
              write_step('0);
            end
          end

          MULTIPLY: begin
            if (product_done) begin
              term <= term + 1'b1;
              case (term)
                2'd0: begin
                  product_a <= product_value[27:0];
                  product_b <= STEP_SCALE;
                  product_start <= 1'b1;
                end
                2'd1: begin
                  scaled <= product_value;
                  product_a <= 28'(gain);
                  product_b <= measured;
                  product_start <= 1'b1;
                end
                default: state <= QUOTIENT;
              endcase
            end
          end

          QUOTIENT: begin
            if (quotient_done)
              write_step(step_code);
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
