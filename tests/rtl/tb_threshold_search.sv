// Threshold search: trained code against two thirds of a known outer level
`timescale 1ns / 1ps

module tb_threshold_search;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic [8:0]  cycles = 9'd32;
  logic [7:0]  settle_cycles = 8'd8;
  logic [3:0]  upper_ones = '0;
  logic [4:0]  dac_code;
  logic [4:0]  crossing;
  logic [11:0] count_above;
  logic [11:0] count_below;
  logic        done;
  logic        failed;

  int  passed = 0, failed_checks = 0;
  real level = 20.0;     // outer level L in DAC steps
  real sigma = 1.0;      // noise in DAC steps, 0 for a linear ramp one step wide
  real owed = 0.0;

  rx_threshold_search dut (.*, .failed(failed));

  always #2 clk = ~clk;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed_checks++;
      $display("FAIL %s", name);
    end
  endtask

  // Gaussian tail, Abramowitz and Stegun 7.1.26 (error below 1e-7)
  function automatic real tail(input real x);
    real z = x < 0.0 ? -x : x;
    real t = 1.0 / (1.0 + 0.3275911 * z / 1.4142135623730951);
    real erfc = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027
                + t * 1.061405429)))) * $exp(-z * z / 2.0);
    return x < 0.0 ? 1.0 - erfc / 2.0 : erfc / 2.0;
  endfunction

  function automatic real above(input real level_mean, input real threshold);
    if (sigma > 0.0) return tail((threshold - level_mean) / sigma);
    if (threshold <= level_mean - 0.5) return 1.0;
    if (threshold >= level_mean + 0.5) return 0.0;
    return level_mean + 0.5 - threshold;
  endfunction

  // Share of the four equally likely levels above the upper threshold
  function automatic real share(input real threshold);
    return (above(level, threshold) + above(level / 3.0, threshold)
            + above(-level / 3.0, threshold) + above(-level, threshold)) / 4.0;
  endfunction

  // Ones spread over the cycles so that every run of them carries the share to one count
  always @(posedge clk) begin
    int ones;
    owed = owed + 8.0 * share(real'(dac_code));
    ones = int'($floor(owed));
    owed = owed - ones;
    upper_ones <= 4'(ones);
  end

  task automatic search(input string name, input real outer, input real noise, input bit expect_fail);
    int count = 0;
    real target = 2.0 * outer / 3.0;
    level = outer;
    sigma = noise;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done && !failed && count < 40000) begin
      @(negedge clk);
      count++;
    end
    if (expect_fail) begin
      check(failed && !done, {name, ": no crossing reported"});
    end else begin
      check(done && !failed, {name, ": finished"});
      check(real'(dac_code) - target <= 0.5 && target - real'(dac_code) <= 0.5,
            $sformatf("%s: code %0d for L = %0.2f (2L/3 = %0.3f)", name, dac_code, outer, target));
      check(real'(crossing) >= outer && real'(crossing) <= outer + 1.0,
            $sformatf("%s: crossing at code %0d", name, crossing));
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    check(dac_code == 0 && !done && !failed, "reset values");

    // Crossing between codes
    search("L 19.8", 19.8, 1.0, 0);
    search("L 22.6", 22.6, 1.0, 0);
    search("L 25.1", 25.1, 1.5, 0);
    search("L 17.3 ramp", 17.3, 0.0, 0);
    search("L 20.7 ramp", 20.7, 0.0, 0);

    // Crossing on a code
    search("L 21", 21.0, 1.0, 0);
    search("L 18 ramp", 18.0, 0.0, 0);

    // Rounding: the first code below 1/8 would give 2 x 24 / 3 = 16 for L = 23.2
    search("L 23.2", 23.2, 1.0, 0);

    // Longer count a code
    cycles = 9'd128;
    search("L 24.4, 1024 decisions", 24.4, 1.0, 0);
    cycles = 9'd32;

    // Beyond full scale
    search("L 36", 36.0, 1.0, 1);

    $display("%0d passed, %0d failed", passed, failed_checks);
    $finish(0);
  end

endmodule
