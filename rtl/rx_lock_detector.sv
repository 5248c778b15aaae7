// Lock detector over windows of 1024 cycles (8192 boundaries)
//
// A window passes when the symmetric transitions S = E + L lie within 3/16 to 5/16 of the
// boundaries, the loop's own up and down decisions differ by at most 1/8 of their sum, and
// on both positive and negative same-sign boundaries there are at least 256 of them with at
// most 1/8 of their edge samples disagreeing. The counts are latched at the end of a window
// and judged over two cycles.
//
// The balance is taken on decisions, not on single votes, because the loop settles where
// the signs of its 32-UI sums balance. With sharp crossings the votes of a loop that
// tracks correctly can differ by 0.15 S or more.
module rx_lock_detector (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic [3:0]  symmetric_early,
  input  logic [3:0]  symmetric_late,
  input  logic [3:0]  positive_total,
  input  logic [3:0]  positive_miss,
  input  logic [3:0]  negative_total,
  input  logic [3:0]  negative_miss,
  input  logic        decision_up,
  input  logic        decision_down,
  output logic [13:0] early_count,
  output logic [13:0] late_count,
  output logic [13:0] positive_count,
  output logic [13:0] positive_misses,
  output logic [13:0] negative_count,
  output logic [13:0] negative_misses,
  output logic [8:0]  up_count,
  output logic [8:0]  down_count,
  output logic        window_done,
  output logic        window_ok
);

  localparam logic [13:0] RATE_LOW  = 14'd1536;
  localparam logic [13:0] RATE_HIGH = 14'd2560;
  localparam logic [13:0] POLARITY_MIN = 14'd256;

  logic [9:0]  cycle;
  logic [13:0] early_sum, late_sum, positive_sum, positive_miss_sum, negative_sum, negative_miss_sum;
  logic [8:0]  up_sum, down_sum;
  logic        latched, judged;
  logic [13:0] symmetric;
  logic [8:0]  decisions, imbalance;
  logic        positive_ok, negative_ok;

  // Window counters
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle             <= '0;
      early_sum         <= '0;
      late_sum          <= '0;
      positive_sum      <= '0;
      positive_miss_sum <= '0;
      negative_sum      <= '0;
      negative_miss_sum <= '0;
      up_sum            <= '0;
      down_sum          <= '0;
      early_count       <= '0;
      late_count        <= '0;
      positive_count    <= '0;
      positive_misses   <= '0;
      negative_count    <= '0;
      negative_misses   <= '0;
      up_count          <= '0;
      down_count        <= '0;
      latched           <= 1'b0;
    end else if (restart) begin
      cycle             <= '0;
      early_sum         <= '0;
      late_sum          <= '0;
      positive_sum      <= '0;
      positive_miss_sum <= '0;
      negative_sum      <= '0;
      negative_miss_sum <= '0;
      up_sum            <= '0;
      down_sum          <= '0;
      latched           <= 1'b0;
    end else begin
      cycle   <= cycle + 10'd1;
      latched <= &cycle;
      if (&cycle) begin
        early_count       <= early_sum + 14'(symmetric_early);
        late_count        <= late_sum + 14'(symmetric_late);
        positive_count    <= positive_sum + 14'(positive_total);
        positive_misses   <= positive_miss_sum + 14'(positive_miss);
        negative_count    <= negative_sum + 14'(negative_total);
        negative_misses   <= negative_miss_sum + 14'(negative_miss);
        up_count          <= up_sum + 9'(decision_up);
        down_count        <= down_sum + 9'(decision_down);
        early_sum         <= '0;
        late_sum          <= '0;
        positive_sum      <= '0;
        positive_miss_sum <= '0;
        negative_sum      <= '0;
        negative_miss_sum <= '0;
        up_sum            <= '0;
        down_sum          <= '0;
      end else begin
        early_sum         <= early_sum + 14'(symmetric_early);
        late_sum          <= late_sum + 14'(symmetric_late);
        positive_sum      <= positive_sum + 14'(positive_total);
        positive_miss_sum <= positive_miss_sum + 14'(positive_miss);
        negative_sum      <= negative_sum + 14'(negative_total);
        negative_miss_sum <= negative_miss_sum + 14'(negative_miss);
        up_sum            <= up_sum + 9'(decision_up);
        down_sum          <= down_sum + 9'(decision_down);
      end
    end

  // Judgement, first the sums and differences, then the comparisons
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      symmetric   <= '0;
      decisions   <= '0;
      imbalance   <= '0;
      positive_ok <= 1'b0;
      negative_ok <= 1'b0;
      judged      <= 1'b0;
      window_done <= 1'b0;
      window_ok   <= 1'b0;
    end else if (restart) begin
      judged      <= 1'b0;
      window_done <= 1'b0;
      window_ok   <= 1'b0;
    end else begin
      judged      <= latched;
      window_done <= judged;
      if (latched) begin
        symmetric   <= early_count + late_count;
        decisions   <= up_count + down_count;
        imbalance   <= up_count >= down_count ? up_count - down_count : down_count - up_count;
        positive_ok <= positive_count >= POLARITY_MIN && {positive_misses, 3'b000} <= {3'b000, positive_count};
        negative_ok <= negative_count >= POLARITY_MIN && {negative_misses, 3'b000} <= {3'b000, negative_count};
      end
      if (judged)
        window_ok <= symmetric >= RATE_LOW && symmetric <= RATE_HIGH
                     && {imbalance, 3'b000} <= {3'b000, decisions}
                     && positive_ok && negative_ok;
    end

endmodule
