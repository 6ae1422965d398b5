module sequencer #(
  parameter int unsigned BIAS_CYCLES = 256,
  parameter int unsigned RETRY_CYCLES = 8192
) (
  input  logic       reference,
  input  logic       rst_n,
  input  logic       run,
  input  logic       restart,

  output logic       search_go,
  input  logic       search_finished,
  input  logic       search_failed,
  output logic       trim_go,
  input  logic       trim_done,
  input  logic       locked,
  input  logic       detector_restart,

  input  logic       code_override,
  input  logic       gear_override,
  input  logic       gear_value,

  output logic [2:0] state,
  output logic       close,
  output logic       hold,
  output logic       ip_enable,
  output logic       detector_enable,
  output logic       fine,
  output logic       steps_enable,
  output logic       failed
);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] BIAS = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] TRIM = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;
  localparam logic [2:0] FAILED = 3'd6;

  localparam int TIMER_WIDTH = $clog2(BIAS_CYCLES > RETRY_CYCLES ? BIAS_CYCLES : RETRY_CYCLES) + 1;

  logic [TIMER_WIDTH-1:0] timer;
  logic closed;

  assign closed = state == ACQUIRE || state == LOCKED;
  assign hold = !closed || code_override;
  assign ip_enable = closed;
  assign detector_enable = closed;
  assign fine = closed && (gear_override ? gear_value : state == LOCKED);
  assign steps_enable = state == LOCKED && !code_override;
  assign failed = state == FAILED;

  always_ff @(posedge reference or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      search_go <= 1'b0;
      trim_go <= 1'b0;
      close <= 1'b0;
    end else begin
      search_go <= 1'b0;
      trim_go <= 1'b0;
      close <= 1'b0;
      timer <= timer + 1'b1;

      if (!run) begin
        state <= IDLE;
        timer <= '0;
      end else if (restart && state != IDLE && state != BIAS) begin
        state <= SEARCH;
        search_go <= 1'b1;
      end else
        case (state)
          IDLE: begin
            state <= BIAS;
            timer <= '0;
          end
          BIAS:
            if (timer == TIMER_WIDTH'(BIAS_CYCLES - 1)) begin
              state <= SEARCH;
              search_go <= 1'b1;
            end
          SEARCH:
            if (search_finished && search_failed) begin
              state <= FAILED;
              timer <= '0;
            end else if (search_finished) begin
              state <= TRIM;
              trim_go <= 1'b1;
            end
          TRIM:
            if (trim_done) begin
              state <= ACQUIRE;
              close <= 1'b1;
            end
          ACQUIRE:
            if (locked)
              state <= LOCKED;
            else if (detector_restart) begin
              state <= SEARCH;
              search_go <= 1'b1;
            end
          LOCKED:
            if (!locked)
              state <= ACQUIRE;
          FAILED:
            if (timer == TIMER_WIDTH'(RETRY_CYCLES - 1)) begin
              state <= SEARCH;
              search_go <= 1'b1;
            end
          default:
            state <= IDLE;
        endcase
    end
  end

endmodule
