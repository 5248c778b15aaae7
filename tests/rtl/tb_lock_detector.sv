// Lock detector behind the phase detector and loop filter: known counts, tracking, and patterns that must not lock
`timescale 1ns / 1ps

module tb_lock_detector;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [23:0] data = '0;
  logic [7:0]  edges = '0;
  logic        restart = 1'b0;
  logic [3:0]  early, late, symmetric_early, symmetric_late;
  logic [3:0]  positive_total, positive_miss, negative_total, negative_miss;
  logic [13:0] early_count, late_count, positive_count, positive_misses, negative_count, negative_misses;
  logic [8:0]  up_count, down_count;
  logic        decision_up, decision_down;
  logic        window_done, window_ok;
  logic        force_code = 1'b0;
  logic        clear = 1'b0;
  logic [5:0]  forced_code = '0;
  logic [21:0] phase;
  logic signed [19:0] integral;

  int passed = 0, failed = 0;
  int seed = 5;

  // The code reaches the samples ten cycles after the phase register, so that the limit
  // cycle stays several decisions on each code, as it does behind the logic's loop delay
  localparam int CODE_DELAY = 10;
  logic [5:0] code_history [CODE_DELAY];

  typedef enum {FIXED, CLEAN, LATE, SWAPPED, SHARP, QUIET, NOISE} pattern_t;
  pattern_t pattern = FIXED;

  rx_phase_detector phase_detector (.*, .acquire(1'b0));
  rx_lock_detector  lock_detector (.*);

  // Tracking gains at their defaults; the code stands for the sampling phase
  rx_loop_filter loop_filter (
    .clk, .rst_n, .core_rst_n(rst_n), .enable(1'b1), .clear, .hold(1'b0),
    .force_code, .forced_code, .early, .late, .kp(18'd6144), .ki(16'd16),
    .phase, .integral, .decision_up, .decision_down
  );

  always #2 clk = ~clk;

  always @(posedge clk) begin
    code_history[0] <= phase[21:16];
    for (int k = 1; k < CODE_DELAY; k++) code_history[k] <= code_history[k-1];
  end

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  function automatic real gauss(input real sigma);
    return $dist_normal(seed, 0, 100000) / 100000.0 * sigma;
  endfunction

  function automatic logic [2:0] thermometer(input int level);
    case (level)
      3:       return 3'b111;
      1:       return 3'b011;
      -1:      return 3'b001;
      default: return 3'b000;
    endcase
  endfunction

  // Whether a symmetric crossing is sampled late at the present code. CLEAN crosses
  // half way between codes 10 and 11. SHARP crosses 0.2 step above code 10, and a quarter
  // of its crossings come one step earlier, as neighbouring symbols shift them in a real
  // channel: code 10 then votes early on every one and code 11 late on three quarters.
  function automatic bit sampled_late();
    real code;
    code = code_history[CODE_DELAY-1];
    case (pattern)
      LATE:    return 1'b1;
      SHARP:   return code - 10.2 - ($dist_uniform(seed, 0, 3) == 0 ? 1.0 : 0.0) > 0.0;
      default: return code - 10.5 + gauss(0.3) > 0.0;
    endcase
  endfunction

  // Symbol i is data[3i+2:3i]; edge i follows symbol i
  // The next word's s0 is drawn a cycle early, because eout[7] needs it
  int upcoming = 1;
  always @(posedge clk) begin
    int level [9];
    logic [23:0] next_data;
    logic [7:0]  next_edges;
    real middle;
    case (pattern)
      // +3 -3 -3 +1 -1 +1 +1 +3, edges 0 0 1 1 1 0 1 1 (s0 first)
      FIXED: begin
        next_data  = {3'b111, 3'b011, 3'b011, 3'b001, 3'b011, 3'b000, 3'b000, 3'b111};
        next_edges = 8'b1101_1100;
      end

      // PAM4 with the edge sampled at the crossing of each transition
      CLEAN, LATE, SWAPPED, SHARP: begin
        level[0] = upcoming;
        for (int i = 1; i < 9; i++) level[i] = 2 * ($urandom % 4) - 3;
        for (int i = 0; i < 8; i++) begin
          next_data[3*i +: 3] = thermometer(level[i]);
          middle = (level[i] + level[i+1]) / 2.0;
          if (middle == 0.0)
            next_edges[i] = sampled_late() ? level[i+1] > 0 : level[i] > 0;
          else
            next_edges[i] = (middle > 0.0) ^ (pattern == SWAPPED);
        end
        upcoming = level[8];
      end

      // A quiet line, offsets of one sign: middle 1.6 mV and edge 2.5 mV against 1.5 mV rms
      QUIET: begin
        for (int i = 0; i < 8; i++) begin
          next_data[3*i +: 3] = {1'b0, 1.6 + gauss(1.5) > 0.0, 1'b1};
          next_edges[i] = 2.5 + gauss(1.5) > 0.0;
        end
      end

      // Noise against thresholds near 0.7 sigma, offsets of both signs
      NOISE: begin
        for (int i = 0; i < 8; i++) begin
          next_data[3*i +: 3] = {gauss(1.0) > 0.68, gauss(1.0) + 0.05 > 0.0, gauss(1.0) > -0.68};
          next_edges[i] = gauss(1.0) - 0.05 > 0.0;
        end
      end
    endcase
    data  <= next_data;
    edges <= next_edges;
  end

  // Start the loop at code 10 with no integral, restart, let one window pass whole, and stop after the next
  task automatic windows(input pattern_t kind);
    pattern = kind;
    forced_code = 6'd10;
    force_code = 1'b1;
    clear = 1'b1;
    repeat (4) @(negedge clk);
    force_code = 1'b0;
    clear = 1'b0;
    restart = 1'b1;
    @(negedge clk) restart = 1'b0;
    repeat (2) @(posedge window_done);
    @(negedge clk);
  endtask

  function automatic bit votes_balanced();
    int difference = int'(early_count) - int'(late_count);
    return 8 * (difference < 0 ? -difference : difference) <= int'(early_count + late_count);
  endfunction

  initial begin
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;

    windows(FIXED);
    check(early_count == 14'd1024, $sformatf("fixed word: early %0d, expected 1024", early_count));
    check(late_count == 14'd2048, $sformatf("fixed word: late %0d, expected 2048", late_count));
    check(positive_count == 14'd3072 && positive_misses == 14'd1024,
          $sformatf("fixed word: positive %0d with %0d misses, expected 3072 and 1024", positive_count, positive_misses));
    check(negative_count == 14'd1024 && negative_misses == 14'd0,
          $sformatf("fixed word: negative %0d with %0d misses, expected 1024 and 0", negative_count, negative_misses));
    check(up_count == 9'd0 && down_count == 9'd256,
          $sformatf("fixed word: %0d up and %0d down decisions, expected 0 and 256", up_count, down_count));
    check(!window_ok, "fixed word: 3072 symmetric transitions must not lock");

    windows(CLEAN);
    check(window_ok, $sformatf("clean PAM4 must lock: E %0d L %0d, up %0d down %0d, positive %0d/%0d, negative %0d/%0d",
          early_count, late_count, up_count, down_count, positive_misses, positive_count, negative_misses,
          negative_count));
    check(early_count + late_count > 14'd1800 && early_count + late_count < 14'd2300,
          $sformatf("clean PAM4: %0d symmetric transitions, expected near 2048", early_count + late_count));
    check(positive_misses == 0 && negative_misses == 0, "clean PAM4: same-sign edges agree");
    check(phase[21:16] >= 6'd9 && phase[21:16] <= 6'd12, $sformatf("clean PAM4: loop at code %0d", phase[21:16]));

    // The vote counts miss S/8 here although the loop tracks; the decisions balance
    windows(SHARP);
    check(window_ok, $sformatf("sharp edges must lock: E %0d L %0d, up %0d down %0d", early_count, late_count,
          up_count, down_count));
    check(!votes_balanced(), $sformatf("sharp edges: E %0d L %0d, expected beyond S/8", early_count, late_count));
    check(up_count + down_count > 9'd200, $sformatf("sharp edges: only %0d decisions", up_count + down_count));

    windows(LATE);
    check(!window_ok && late_count > 14'd1800 && early_count == 0,
          $sformatf("late sampling must not lock: E %0d L %0d", early_count, late_count));
    check(up_count == 9'd0 && down_count == 9'd256,
          $sformatf("late sampling: %0d up and %0d down decisions, expected 0 and 256", up_count, down_count));

    windows(SWAPPED);
    check(!window_ok && positive_misses == positive_count, "swapped edges must not lock");

    windows(QUIET);
    check(!window_ok, "quiet line with one-sign offsets must not lock");
    check(negative_count < 14'd256, $sformatf("quiet line: %0d negative same-sign boundaries", negative_count));
    check({positive_misses, 3'b000} <= {3'b000, positive_count},
          "quiet line: positive agreement alone would pass");

    windows(NOISE);
    check(!window_ok, $sformatf("noise must not lock: E %0d L %0d, positive %0d/%0d, negative %0d/%0d",
          early_count, late_count, positive_misses, positive_count, negative_misses, negative_count));

    windows(CLEAN);
    check(window_ok, "clean PAM4 locks again after noise");

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
