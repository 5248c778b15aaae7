// Decimating accumulator, proportional-integral filter and phase accumulator
//
// Early minus late votes are summed over four cycles (32 UI), and the sign of the sum is
// one bang-bang decision. Each decision adds +-Ki to the integral register and then
// +-Kp plus the integral to the phase, whose six integer bits are the interpolator code.
// The update is spread over three cycles so that no cycle holds more than one wide add.
module rx_loop_filter
  import rx_logic_pkg::FRACTION;
(
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      core_rst_n,
  input  logic                      enable,
  input  logic                      clear,
  input  logic                      hold,
  input  logic                      force_code,
  input  logic [5:0]                forced_code,
  input  logic [3:0]                early,
  input  logic [3:0]                late,
  input  logic [17:0]               kp,
  input  logic [15:0]               ki,
  output logic [FRACTION+5:0]       phase,
  output logic signed [19:0]        integral,
  output logic                      decision_up,
  output logic                      decision_down
);

  logic [1:0]         slot;
  logic signed [6:0]  sum, sum_next;
  logic               decided, up, down;
  logic               stepped, added;
  logic signed [18:0] step;
  logic signed [20:0] increment;
  logic signed [20:0] integral_sum;

  assign sum_next = sum + 7'($signed({3'b000, early})) - 7'($signed({3'b000, late}));

  // One pulse a decision, for the lock detector
  assign decision_up   = decided && up;
  assign decision_down = decided && down;

  // Decimation over four cycles
  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      slot    <= '0;
      sum     <= '0;
      decided <= 1'b0;
      up      <= 1'b0;
      down    <= 1'b0;
    end else if (!enable || clear) begin
      slot    <= '0;
      sum     <= '0;
      decided <= 1'b0;
    end else begin
      slot    <= slot + 2'd1;
      decided <= slot == 2'd3;
      if (slot == 2'd3) begin
        up   <= sum_next > 0;
        down <= sum_next < 0;
        sum  <= '0;
      end else begin
        sum  <= sum_next;
      end
    end

  // Integral with saturation, and the proportional step
  always_comb begin
    integral_sum = 21'(integral);
    if (up)   integral_sum = integral_sum + 21'($signed({1'b0, ki}));
    if (down) integral_sum = integral_sum - 21'($signed({1'b0, ki}));
  end

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      integral  <= '0;
      step      <= '0;
      stepped   <= 1'b0;
      increment <= '0;
      added     <= 1'b0;
    end else if (!enable || clear) begin
      if (clear) integral <= '0;
      stepped <= 1'b0;
      added   <= 1'b0;
    end else begin
      stepped <= decided && !hold;
      added   <= stepped;
      if (decided && !hold) begin
        if (integral_sum[20] != integral_sum[19])
          integral <= integral_sum[20] ? {1'b1, 19'd0} : {1'b0, {19{1'b1}}};
        else
          integral <= integral_sum[19:0];
        step <= up ? 19'($signed({1'b0, kp})) : down ? -19'($signed({1'b0, kp})) : 19'sd0;
      end
      if (stepped) increment <= 21'(step) + 21'(integral);
    end

  // Phase accumulator, wrapping over the 64 codes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)               phase <= '0;
    else if (force_code)      phase <= {forced_code, FRACTION'(0)};
    else if (added && !hold)  phase <= phase + (FRACTION+6)'(increment);

endmodule
