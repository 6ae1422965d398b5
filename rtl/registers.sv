module registers #(
  parameter int unsigned TRIM_BITS = 3
) (
  input  logic                 reference,
  input  logic                 rst_n,

  input  logic [4:0]           bus_address,
  input  logic                 bus_write,
  input  logic [7:0]           bus_data_in,
  output logic [7:0]           bus_data_out,

  input  logic                 locked,
  input  logic                 search_failed,
  input  logic [2:0]           state,
  input  logic [TRIM_BITS-1:0] trim_now,
  input  logic [4:0]           band_now,
  input  logic [5:0]           ip_now,
  input  logic [10:0]          code_now,

  output logic                 run,
  output logic                 restart,
  output logic [2:0]           m,
  output logic                 trim_override,
  output logic                 band_override,
  output logic                 ip_override,
  output logic                 code_override,
  output logic                 gear_override,
  output logic [TRIM_BITS-1:0] trim_value,
  output logic [4:0]           band_value,
  output logic [5:0]           ip_value,
  output logic [10:0]          code_value,
  output logic                 gear_value,
  output logic                 refused
);

  localparam logic [4:0] CONTROL = 5'h0;
  localparam logic [4:0] RATIO = 5'h1;
  localparam logic [4:0] OVERRIDE = 5'h2;
  localparam logic [4:0] TRIM_VALUE = 5'h3;
  localparam logic [4:0] BAND_VALUE = 5'h4;
  localparam logic [4:0] IP_VALUE = 5'h5;
  localparam logic [4:0] CODE_LOW = 5'h6;
  localparam logic [4:0] CODE_HIGH = 5'h7;
  localparam logic [4:0] GEAR_VALUE = 5'h8;
  localparam logic [4:0] STATUS = 5'h9;
  localparam logic [4:0] TRIM_NOW = 5'hA;
  localparam logic [4:0] BAND_NOW = 5'hB;
  localparam logic [4:0] IP_NOW = 5'hC;
  localparam logic [4:0] CODE_LOW_NOW = 5'hD;
  localparam logic [4:0] CODE_HIGH_NOW = 5'hE;
  localparam logic [4:0] REFUSED = 5'hF;

  localparam int CODE_TOP = 1488;
  localparam int TRIM_TOP = (1 << TRIM_BITS) - 1;

  logic [4:0] ratio;
  logic [4:0] override_bits;
  logic [7:0] code_low;
  logic [2:0] code_high;

  // write checks
  logic [10:0] code_pair;
  logic allowed;

  assign code_pair = {bus_data_in[2:0], code_low};

  // Icarus takes a part select inside always_comb only with a warning, so the
  // field tests are continuous assignments.
  logic above_two;
  logic above_one;
  logic above_five;
  logic above_three;
  logic odd;

  assign above_two = bus_data_in[7:2] != '0;
  assign above_one = bus_data_in[7:1] != '0;
  assign above_five = bus_data_in[7:5] != '0;
  assign above_three = bus_data_in[7:3] != '0;
  assign odd = bus_data_in[0];

  always_comb begin
    case (bus_address)
      CONTROL:    allowed = !above_two;
      RATIO:      allowed = !odd && bus_data_in >= 8'd16 && bus_data_in <= 8'd30;
      OVERRIDE:   allowed = !above_five;
      TRIM_VALUE: allowed = bus_data_in <= 8'(TRIM_TOP);
      BAND_VALUE: allowed = bus_data_in <= 8'd31;
      IP_VALUE:   allowed = bus_data_in >= 8'd1 && bus_data_in <= 8'd63;
      CODE_LOW:   allowed = 1'b1;
      CODE_HIGH:  allowed = !above_three && code_pair <= 11'(CODE_TOP);
      GEAR_VALUE: allowed = !above_one;
      REFUSED:    allowed = !above_one;
      default:    allowed = 1'b0;
    endcase
  end

  always_ff @(posedge reference or negedge rst_n) begin
    if (!rst_n) begin
      run <= 1'b1;
      restart <= 1'b0;
      ratio <= 5'd30;
      override_bits <= '0;
      trim_value <= '0;
      band_value <= '0;
      ip_value <= 6'd16;
      code_low <= 8'hE0;
      code_high <= 3'h2;
      gear_value <= 1'b0;
      refused <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (bus_write && !allowed) begin
        refused <= 1'b1;
      end else if (bus_write) begin
        case (bus_address)
          CONTROL: begin
            run <= bus_data_in[0];
            restart <= bus_data_in[1];
          end
          RATIO: begin
            ratio <= bus_data_in[4:0];
            restart <= 1'b1;
          end
          OVERRIDE:   override_bits <= bus_data_in[4:0];
          TRIM_VALUE: trim_value <= bus_data_in[TRIM_BITS-1:0];
          BAND_VALUE: band_value <= bus_data_in[4:0];
          IP_VALUE:   ip_value <= bus_data_in[5:0];
          CODE_LOW:   code_low <= bus_data_in;
          CODE_HIGH:  code_high <= bus_data_in[2:0];
          GEAR_VALUE: gear_value <= bus_data_in[0];
          REFUSED:    if (bus_data_in[0]) refused <= 1'b0;
          default: ;
        endcase
      end
    end
  end

  // A code low write can leave the pair above the top code until code high
  // follows, so the pair is clamped where it leaves the block.
  logic [10:0] code_written;

  assign code_written = {code_high, code_low};
  assign code_value = code_written > 11'(CODE_TOP) ? 11'(CODE_TOP) : code_written;
  assign m = 3'((ratio >> 1) - 5'd8);
  assign {gear_override, code_override, ip_override, band_override, trim_override} = override_bits;

  // read data
  always_ff @(posedge reference or negedge rst_n) begin
    if (!rst_n)
      bus_data_out <= '0;
    else
      case (bus_address)
        CONTROL:       bus_data_out <= {7'd0, run};
        RATIO:         bus_data_out <= {3'd0, ratio};
        OVERRIDE:      bus_data_out <= {3'd0, override_bits};
        TRIM_VALUE:    bus_data_out <= 8'(trim_value);
        BAND_VALUE:    bus_data_out <= {3'd0, band_value};
        IP_VALUE:      bus_data_out <= {2'd0, ip_value};
        CODE_LOW:      bus_data_out <= code_low;
        CODE_HIGH:     bus_data_out <= {5'd0, code_high};
        GEAR_VALUE:    bus_data_out <= {7'd0, gear_value};
        STATUS:        bus_data_out <= {1'b0, state, 1'b0, refused, search_failed, locked};
        TRIM_NOW:      bus_data_out <= 8'(trim_now);
        BAND_NOW:      bus_data_out <= {3'd0, band_now};
        IP_NOW:        bus_data_out <= {2'd0, ip_now};
        CODE_LOW_NOW:  bus_data_out <= code_now[7:0];
        CODE_HIGH_NOW: bus_data_out <= {5'd0, code_now[10:8]};
        default:       bus_data_out <= '0;
      endcase
  end

endmodule
