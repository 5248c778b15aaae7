// Offset calibration: trims found for known slicer offsets, and range flags
`timescale 1ns / 1ps

module tb_offset_cal;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic [23:0] data = '0;
  logic [7:0]  edges = '0;
  logic [47:0] trim;
  logic [7:0]  flagged;
  logic        done;

  int passed = 0, failed = 0;
  int seed = 11;
  real offset [8];       // in trim steps, positive reads more ones
  real noise_sigma = 0.5;
  logic [23:0] data_delay [2];
  logic [7:0]  edges_delay [2];

  rx_offset_cal dut (.*);

  always #2 clk = ~clk;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  function automatic real trim_value(input int n);
    return trim[6*n+5] ? real'(trim[6*n +: 5]) : -real'(trim[6*n +: 5]);
  endfunction

  // A decision reads one when its offset, less the trim, plus noise is above zero
  function automatic bit decide(input int n);
    real noise = $dist_normal(seed, 0, 100000) / 100000.0 * noise_sigma;
    return offset[n] - trim_value(n) + noise > 0.0;
  endfunction

  // Two cycles of demultiplexer latency ahead of the logic
  always @(posedge clk) begin
    logic [23:0] next_data;
    logic [7:0]  next_edges;
    for (int m = 0; m < 4; m++) begin
      for (int b = 0; b < 3; b++) begin
        next_data[3*(2*m)+b]   = decide(2 - b);
        next_data[3*(2*m+1)+b] = decide(5 - b);
      end
      next_edges[2*m]   = decide(6);
      next_edges[2*m+1] = decide(7);
    end
    data_delay[0]  <= next_data;
    data_delay[1]  <= data_delay[0];
    data           <= data_delay[1];
    edges_delay[0] <= next_edges;
    edges_delay[1] <= edges_delay[0];
    edges          <= edges_delay[1];
  end

  task automatic calibrate(output int cycles);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 1;
    while (!done && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  task automatic set_offsets(input real o0, o1, o2, o3, o4, o5, o6, o7);
    offset[0] = o0; offset[1] = o1; offset[2] = o2; offset[3] = o3;
    offset[4] = o4; offset[5] = o5; offset[6] = o6; offset[7] = o7;
  endtask

  task automatic run_case(input string name, input logic [7:0] expect_flags);
    int cycles;
    calibrate(cycles);
    check(done, {name, ": done"});
    check(cycles <= 6 * 25 + 2, $sformatf("%s: took %0d cycles", name, cycles));
    check(flagged == expect_flags, $sformatf("%s: flags %b, expected %b", name, flagged, expect_flags));
    for (int n = 0; n < 8; n++) begin
      real expected = offset[n] > 31.0 ? 31.0 : offset[n] < -31.0 ? -31.0 : offset[n];
      real error = trim_value(n) - expected;
      check(error <= 1.0 && error >= -1.0,
            $sformatf("%s: slicer %0d trim %0.0f for offset %0.2f", name, n, trim_value(n), offset[n]));
      if (offset[n] >= 2.0 || offset[n] <= -2.0)
        check(trim[6*n+5] == (offset[n] > 0.0), $sformatf("%s: slicer %0d sign bit", name, n));
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    check(trim == '0 && flagged == '0 && !done, "reset values");

    set_offsets(3.3, -7.6, 0.2, 15.5, -20.4, 29.0, -0.8, 11.2);
    run_case("mixed offsets", 8'h00);
    set_offsets(-3.3, 7.6, -0.2, -15.5, 20.4, -29.0, 0.8, -11.2);
    run_case("mirrored offsets", 8'h00);
    set_offsets(1.0, -1.0, 16.0, -16.0, 8.0, -8.0, 30.0, -30.0);
    run_case("whole steps", 8'h00);
    set_offsets(40.0, -2.0, 0.0, 5.0, -45.0, 12.0, 33.5, -6.0);
    run_case("out of range", 8'b0101_0001);

    // Beyond full scale by less than a quarter of the rate: at 31 but not flagged
    noise_sigma = 2.0;
    set_offsets(31.6, -31.6, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    run_case("just beyond", 8'h00);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
