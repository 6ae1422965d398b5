module pll_control #(
  parameter int unsigned TRIM_BITS = 3,
  parameter int unsigned BIAS_CYCLES = 256,
  parameter int unsigned SETTLE_CYCLES = 64,
  parameter int unsigned FILTER_CYCLES = 2
) (
  input  logic                 reference,
  input  logic                 fb,
  input  logic                 rst_n,
  input  logic                 early,

  input  logic [4:0]           bus_address,
  input  logic                 bus_write,
  input  logic [7:0]           bus_data_in,
  output logic [7:0]           bus_data_out,

  output logic [2:0]           m,
  output logic [4:0]           band,
  output logic [TRIM_BITS-1:0] trim,
  output logic [5:0]           ip_trim,
  output logic                 ip_enable,
  output logic [90:0]          coarse_sink,
  output logic [31:0]          fine_sink,
  output logic                 locked,
  output logic                 search_failed
);

  localparam logic [6:0] PRESET = 7'd45;  // middle code 736

  logic ref_rst_n;
  logic fb_rst_n;

  reset_sync ref_reset (.clk(reference), .rst_n(rst_n), .rst_n_out(ref_rst_n));
  reset_sync fb_reset (.clk(fb), .rst_n(rst_n), .rst_n_out(fb_rst_n));

  // registers
  logic run;
  logic restart;
  logic trim_override;
  logic band_override;
  logic ip_override;
  logic code_override;
  logic gear_override;
  logic [TRIM_BITS-1:0] trim_value;
  logic [4:0] band_value;
  logic [5:0] ip_value;
  logic [10:0] code_value;
  logic gear_value;
  logic refused;
  logic [2:0] state;
  logic [TRIM_BITS-1:0] trim_status;
  logic [4:0] band_status;
  logic [10:0] code_status;

  registers #(.TRIM_BITS(TRIM_BITS)) bus (
    .reference(reference), .rst_n(ref_rst_n),
    .bus_address(bus_address), .bus_write(bus_write), .bus_data_in(bus_data_in), .bus_data_out(bus_data_out),
    .locked(locked), .search_failed(search_failed), .state(state),
    .trim_now(trim_status), .band_now(band_status), .ip_now(ip_trim), .code_now(code_status),
    .run(run), .restart(restart), .m(m),
    .trim_override(trim_override), .band_override(band_override), .ip_override(ip_override),
    .code_override(code_override), .gear_override(gear_override),
    .trim_value(trim_value), .band_value(band_value), .ip_value(ip_value), .code_value(code_value),
    .gear_value(gear_value), .refused(refused)
  );

  // sequencer
  logic search_go;
  logic search_finished;
  logic trim_go;
  logic trim_done;
  logic detector_restart;
  logic close;
  logic hold;
  logic detector_enable;
  logic fine;
  logic steps_enable;
  logic failed;

  sequencer #(.BIAS_CYCLES(BIAS_CYCLES)) control (
    .reference(reference), .rst_n(ref_rst_n), .run(run), .restart(restart),
    .search_go(search_go), .search_finished(search_finished), .search_failed(search_failed),
    .trim_go(trim_go), .trim_done(trim_done), .locked(locked), .detector_restart(detector_restart),
    .code_override(code_override), .gear_override(gear_override), .gear_value(gear_value),
    .state(state), .close(close), .hold(hold), .ip_enable(ip_enable), .detector_enable(detector_enable),
    .fine(fine), .steps_enable(steps_enable), .failed(failed)
  );

  // counting
  logic [11:0] edges_gray;
  logic [11:0] early_gray;
  logic search_start;
  logic counter_long;
  logic counter_done;
  logic [13:0] counter_count;
  logic [13:0] counter_early;

  frequency_counter counter (
    .reference(reference), .rst_n(ref_rst_n), .edges_gray(edges_gray), .early_gray(early_gray),
    .start(search_start || close), .long_window(counter_long && !close),
    .count(counter_count), .early(counter_early), .done(counter_done)
  );

  logic raise;

  lock_detector detector (
    .reference(reference), .rst_n(ref_rst_n), .enable(detector_enable),
    .done(counter_done), .count(counter_count), .early(counter_early),
    .locked(locked), .raise(raise), .restart(detector_restart)
  );

  // search and gain trim
  logic [TRIM_BITS-1:0] search_trim;
  logic [4:0] search_band;
  logic [10:0] search_code;
  logic search_apply;
  logic search_busy;
  logic [TRIM_BITS-1:0] found_trim;
  logic [4:0] found_band;
  logic [13:0] gain;
  logic [10:0] band_up;
  logic [10:0] band_down;
  logic [10:0] trim_up;
  logic [10:0] trim_down;

  band_search #(.TRIM_BITS(TRIM_BITS), .SETTLE_CYCLES(SETTLE_CYCLES)) search (
    .reference(reference), .rst_n(ref_rst_n), .go(search_go), .m(m),
    .trim_override(trim_override), .trim_value(trim_value),
    .band_override(band_override), .band_value(band_value),
    .counter_start(search_start), .counter_long(counter_long),
    .counter_done(counter_done), .counter_count(counter_count),
    .command_trim(search_trim), .command_band(search_band), .command_code(search_code),
    .command_apply(search_apply),
    .busy(search_busy), .finished(search_finished), .failed(search_failed),
    .trim(found_trim), .band(found_band), .gain(gain),
    .band_up(band_up), .band_down(band_down), .trim_up(trim_up), .trim_down(trim_down)
  );

  logic [5:0] trimmed_ip;

  gain_trim gain_rule (.reference(reference), .rst_n(ref_rst_n), .go(trim_go), .gain(gain), .done(trim_done), .ip(trimmed_ip));

  assign ip_trim = ip_override ? ip_value : trimmed_ip;

  // command word to the fb side, held from one apply to the next
  logic [TRIM_BITS-1:0] command_trim;
  logic [4:0] command_band;
  logic [10:0] command_code;
  logic command_toggle;
  logic raise_toggle;

  always_ff @(posedge reference or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      command_trim <= '0;
      command_band <= '0;
      command_code <= 11'(16 * PRESET + 16);
      command_toggle <= 1'b0;
      raise_toggle <= 1'b0;
    end else begin
      if (search_apply) begin
        command_trim <= search_trim;
        command_band <= search_band;
        command_code <= search_code;
        command_toggle <= !command_toggle;
      end else if (close && code_override) begin
        command_code <= code_value;
        command_toggle <= !command_toggle;
      end
      if (raise)
        raise_toggle <= !raise_toggle;
    end
  end

  // fb side of the crossings
  logic [2:0] levels;
  logic hold_fb;
  logic fine_fb;
  logic steps_fb;
  logic [43:0] steps_codes;
  logic [1:0] toggles;
  logic [1:0] toggles_seen;
  logic apply_fb;
  logic raise_fb;

  synchroniser #(.WIDTH(3)) level_sync (.clk(fb), .rst_n(fb_rst_n), .d({hold, fine, steps_enable}), .q(levels));
  synchroniser #(.WIDTH(44)) step_sync (.clk(fb), .rst_n(fb_rst_n),
                                        .d({band_up, band_down, trim_up, trim_down}), .q(steps_codes));
  synchroniser #(.WIDTH(2)) toggle_sync (.clk(fb), .rst_n(fb_rst_n), .d({command_toggle, raise_toggle}),
                                         .q(toggles));

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n)
      toggles_seen <= '0;
    else
      toggles_seen <= toggles;
  end

  // The command word is not synchronised: it is held for SETTLE_CYCLES
  // reference cycles after its toggle, far longer than the toggle's crossing.
  assign {hold_fb, fine_fb, steps_fb} = levels;
  assign apply_fb = toggles[1] != toggles_seen[1];
  assign raise_fb = toggles[0] != toggles_seen[0];

  // integrator and band steps
  logic load;
  logic [10:0] load_code;
  logic [10:0] dac_code;
  logic step_toggle;

  band_step #(.TRIM_BITS(TRIM_BITS), .FILTER_CYCLES(FILTER_CYCLES)) stepper (
    .fb(fb), .rst_n(fb_rst_n), .apply(apply_fb),
    .apply_trim(command_trim), .apply_band(command_band), .apply_code(command_code),
    .enable(steps_fb), .code(dac_code),
    .band_up(steps_codes[43:33]), .band_down(steps_codes[32:22]),
    .trim_up(steps_codes[21:11]), .trim_down(steps_codes[10:0]),
    .band(band), .trim(trim), .load(load), .load_code(load_code), .step_toggle(step_toggle)
  );

  integrator accumulator (
    .fb(fb), .rst_n(fb_rst_n), .early(early), .fine(fine_fb), .preset(PRESET),
    .hold(hold_fb), .load(load), .load_code(load_code), .raise(raise_fb),
    .dac_code(dac_code), .coarse_code(), .fine_code(),
    .coarse_sink(coarse_sink), .fine_sink(fine_sink)
  );

  gray_counter #(.WIDTH(12)) edge_count (.clk(fb), .rst_n(fb_rst_n), .enable(1'b1), .gray(edges_gray));
  gray_counter #(.WIDTH(12)) early_count (.clk(fb), .rst_n(fb_rst_n), .enable(early), .gray(early_gray));

  // status back on reference, read only through the registers
  synchroniser #(.WIDTH(TRIM_BITS + 16)) status_sync (.clk(reference), .rst_n(ref_rst_n),
                                                      .d({trim, band, dac_code}),
                                                      .q({trim_status, band_status, code_status}));

endmodule
