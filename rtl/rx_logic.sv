// Receiver logic between rx_top and the chip
//
// Each clk250 cycle brings eight thermometer-coded symbols and eight edge samples. We decode
// them into a 32-bit word every second cycle, steer the interpolator code with a bang-bang
// clock recovery loop, and train the slicer trims and the outer threshold in a wake-up
// sequence that ends in lock, or in a failed state with a status code.
module rx_logic
  import rx_logic_pkg::*;
(
  input  logic        clk250,
  input  logic        rst_n,
  input  logic        pd,
  input  logic [23:0] dout,
  input  logic [7:0]  eout,
  input  logic        cm_ok,
  input  logic [7:0]  reg_addr,
  input  logic        reg_write,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic [7:0]  pi_sel,
  output logic [63:0] pi_wt,
  output logic [4:0]  dac_code,
  output logic [47:0] trim,
  output logic        cal_en,
  output logic [31:0] word,
  output logic        word_valid,
  output logic        lock,
  output logic [7:0]  status,
  output logic [3:0]  state,
  output logic [5:0]  pi_code
);

  logic        core_rst_n;
  logic [23:0] data;
  logic [7:0]  edges;
  logic        cm_ok_sync;
  logic [15:0] bits;
  logic [23:0] bubbles;
  logic        prbs_sync;
  logic [23:0] prbs_errors;

  logic        restart, clear_counters, hold_code, force_code, force_analog;
  logic [5:0]  forced_code;
  logic [4:0]  forced_dac;
  logic [47:0] forced_trim;
  logic [17:0] acquire_kp, track_kp;
  logic [15:0] acquire_ki, track_ki;
  logic [19:0] power_up_timeout, lock_timeout;
  logic [15:0] acquire_cycles, track_cycles;
  logic [8:0]  search_cycles;
  logic [7:0]  search_settle;

  logic [3:0]  early, late, symmetric_early, symmetric_late;
  logic [3:0]  positive_total, positive_miss, negative_total, negative_miss;
  logic [FRACTION+5:0] phase;
  logic signed [19:0]  integral;
  logic [13:0] early_count, late_count, positive_count, positive_misses, negative_count, negative_misses;
  logic        decision_up, decision_down;
  logic [8:0]  up_count, down_count;
  logic        window_done, window_ok;

  logic        cal_start, cal_done, cal_enable;
  logic [7:0]  cal_flagged;
  logic [47:0] cal_trim;
  logic        search_start, search_done, search_failed;
  logic [4:0]  search_code, crossing;
  logic [11:0] count_above, count_below;
  logic [3:0]  upper_ones;
  logic        lock_restart, loop_enable, loop_clear, acquire;
  state_t      sequencer_state;

  // pd clears the training side at once, and its release waits for two clk250 edges
  rx_sync u_core_reset (.clk(clk250), .rst_n(rst_n & ~pd), .d(1'b1), .q(core_rst_n));

  rx_sync u_cm_ok_sync (.clk(clk250), .rst_n(core_rst_n), .d(cm_ok), .q(cm_ok_sync));

  // Input register
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      data  <= '0;
      edges <= '0;
    end else begin
      data  <= dout;
      edges <= eout;
    end

  // Data path
  rx_decoder u_decoder (
    .clk(clk250), .rst_n, .data, .clear(clear_counters),
    .bits, .word, .word_valid, .bubbles
  );

  rx_prbs_checker u_prbs (
    .clk(clk250), .rst_n, .clear(clear_counters), .bits,
    .in_sync(prbs_sync), .errors(prbs_errors)
  );

  // Clock recovery
  rx_phase_detector u_phase_detector (
    .clk(clk250), .rst_n(core_rst_n), .data, .edges, .acquire,
    .early, .late, .symmetric_early, .symmetric_late,
    .positive_total, .positive_miss, .negative_total, .negative_miss
  );

  rx_loop_filter u_loop_filter (
    .clk(clk250), .rst_n, .core_rst_n,
    .enable(loop_enable), .clear(loop_clear), .hold(hold_code),
    .force_code, .forced_code, .early, .late,
    .kp(acquire ? acquire_kp : track_kp),
    .ki(acquire ? acquire_ki : track_ki),
    .phase, .integral, .decision_up, .decision_down
  );

  rx_pi_encoder u_pi_encoder (
    .clk(clk250), .rst_n, .code(phase[FRACTION+5:FRACTION]),
    .pi_sel, .pi_wt, .pi_code
  );

  rx_lock_detector u_lock_detector (
    .clk(clk250), .rst_n(core_rst_n), .restart(lock_restart),
    .symmetric_early, .symmetric_late,
    .positive_total, .positive_miss, .negative_total, .negative_miss,
    .decision_up, .decision_down,
    .early_count, .late_count, .positive_count, .positive_misses,
    .negative_count, .negative_misses, .up_count, .down_count, .window_done, .window_ok
  );

  // Training
  rx_offset_cal u_offset_cal (
    .clk(clk250), .rst_n(core_rst_n), .start(cal_start), .data, .edges,
    .trim(cal_trim), .flagged(cal_flagged), .done(cal_done)
  );

  always_comb begin
    upper_ones = '0;
    for (int i = 0; i < 8; i++) upper_ones = upper_ones + 4'(data[3*i+2]);
  end

  rx_threshold_search u_threshold_search (
    .clk(clk250), .rst_n(core_rst_n), .start(search_start),
    .cycles(search_cycles), .settle_cycles(search_settle), .upper_ones,
    .dac_code(search_code), .crossing, .count_above, .count_below,
    .done(search_done), .failed(search_failed)
  );

  rx_sequencer u_sequencer (
    .clk(clk250), .rst_n(core_rst_n), .restart, .cm_ok(cm_ok_sync),
    .power_up_timeout, .acquire_cycles, .track_cycles, .lock_timeout,
    .cal_done, .cal_flagged, .search_done, .search_failed,
    .sign_changes(early + late), .window_done, .window_ok,
    .cal_start, .search_start, .lock_restart, .loop_enable, .loop_clear, .acquire,
    .cal_en(cal_enable), .lock, .status, .state(sequencer_state)
  );

  assign state = sequencer_state;

  // Analog controls; dac_code must be 0 while the slicers calibrate
  always_ff @(posedge clk250 or negedge core_rst_n)
    if (!core_rst_n) cal_en <= 1'b0;
    else             cal_en <= cal_enable;

  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      dac_code <= '0;
      trim     <= '0;
    end else begin
      dac_code <= cal_enable ? 5'd0 : force_analog ? forced_dac : search_code;
      trim     <= force_analog && !cal_enable ? forced_trim : cal_trim;
    end

  rx_registers u_registers (
    .clk(clk250), .rst_n, .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
    .restart, .clear_counters, .hold_code, .force_code, .force_analog,
    .forced_code, .forced_dac, .forced_trim,
    .acquire_kp, .acquire_ki, .track_kp, .track_ki,
    .power_up_timeout, .acquire_cycles, .search_cycles, .search_settle, .track_cycles, .lock_timeout,
    .status_word({8'd0, cal_flagged, window_ok, cal_en, prbs_sync, lock, state, status}),
    .phase_word({2'd0, pi_code, 2'd0, phase}),
    .integral_word(32'(integral)),
    .dac_word({19'd0, crossing, 3'd0, dac_code}),
    .trim,
    .balance_word({2'd0, early_count, 2'd0, late_count}),
    .positive_word({2'd0, positive_misses, 2'd0, positive_count}),
    .negative_word({2'd0, negative_misses, 2'd0, negative_count}),
    .decision_word({7'd0, up_count, 7'd0, down_count}),
    .search_word({4'd0, count_below, 4'd0, count_above}),
    .prbs_errors, .bubbles
  );

endmodule
