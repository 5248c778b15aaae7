// Wake-up, pd and reset of rx_logic on a behavioural front end
`timescale 1ns / 1ps

module tb_power_down;

  import rx_logic_pkg::*;

  logic        clk250 = 1'b0;
  logic        rst_n;
  logic        pd = 1'b0;
  logic [23:0] dout = '0;
  logic [7:0]  eout = '0;
  logic        cm_ok = 1'b0;
  logic [7:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic [7:0]  pi_sel;
  logic [63:0] pi_wt;
  logic [4:0]  dac_code;
  logic [47:0] trim;
  logic        cal_en;
  logic [31:0] word;
  logic        word_valid;
  logic        lock;
  logic [7:0]  status;
  logic [3:0]  state;
  logic [5:0]  pi_code;

  int  passed = 0, failed = 0;
  int  seed = 3;
  bit  running = 1'b0;

  // Front end: levels and thresholds in mV, phase in interpolator steps
  real outer_level = 300.0;
  real dac_step = 14.0;
  real trim_step = 2.35;
  real noise = 1.5;
  real offset [8];
  int  centre_code = 37;
  logic [6:0] prbs = 7'h7F;
  int  upcoming = 0;
  logic [23:0] dout_delay;
  logic [7:0]  eout_delay;

  rx_logic dut (.*);

  // The clock stops under pd, as clk250 does
  always #2 if (running && !pd) clk250 = ~clk250;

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

  function automatic real trim_mv(input int n);
    return (trim[6*n+5] ? 1.0 : -1.0) * real'(trim[6*n +: 5]) * trim_step;
  endfunction

  // Slicer n reads one when the input plus its offset clears the threshold and its trim
  function automatic bit slice(input int n, input real input_mv, input real threshold);
    return input_mv + offset[n] + gauss(noise) > threshold + trim_mv(n);
  endfunction

  function automatic int next_level();
    logic msb, lsb;
    msb  = prbs[6] ^ prbs[5];
    prbs = {prbs[5:0], msb};
    lsb  = prbs[6] ^ prbs[5];
    prbs = {prbs[5:0], lsb};
    return msb ? (lsb ? 1 : 3) : (lsb ? -1 : -3);
  endfunction

  // Edge samples see the line between two symbols, late by the code's distance from centre
  always @(posedge clk250) begin
    int    level [9];
    real   late_ui, threshold, sample, crossing;
    int    phase_slicers;
    logic [23:0] next_dout;
    logic [7:0]  next_eout;
    late_ui   = real'((int'(pi_code) - centre_code + 96) % 64 - 32) / 32.0;
    threshold = real'(dac_code) * dac_step;
    level[0]  = upcoming;
    for (int i = 1; i < 9; i++) level[i] = next_level();
    for (int i = 0; i < 8; i++) begin
      sample        = cal_en ? 0.0 : level[i] * outer_level / 3.0;
      crossing      = cal_en ? 0.0 : (level[i] + (level[i+1] - level[i]) * (0.5 + late_ui)) * outer_level / 3.0;
      phase_slicers = 3 * (i % 2);
      next_dout[3*i+2] = slice(phase_slicers, sample, threshold);
      next_dout[3*i+1] = slice(phase_slicers + 1, sample, 0.0);
      next_dout[3*i]   = slice(phase_slicers + 2, sample, -threshold);
      next_eout[i]     = slice(6 + i % 2, crossing, 0.0);
    end
    upcoming   = level[8];
    dout_delay <= next_dout;
    eout_delay <= next_eout;
    dout       <= dout_delay;
    eout       <= eout_delay;
  end

  task automatic cycles(input int count);
    repeat (count) @(negedge clk250);
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk250);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk250);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk250);
    reg_addr = address;
    @(negedge clk250);
    value = reg_rdata;
  endtask

  task automatic wait_state(input state_t target, input int limit, output int taken);
    taken = 0;
    while (state != target && state != ST_FAILED && taken < limit) begin
      @(negedge clk250);
      taken++;
    end
  endtask

  // pd with the clock stopped must clear state, status and lock at once
  task automatic power_down(input string name);
    #1 pd = 1'b1;
    #1;
    check(state == ST_OFF && status == 8'h00 && !lock && !cal_en, {name, ": pd clears state, status and lock"});
    #20 pd = 1'b0;
    #1;
    check(state == ST_OFF, {name, ": no step before clk250 runs"});
  endtask

  task automatic restart_from_register();
    int taken;
    write_register(REG_CONTROL, 32'h1);
    for (taken = 0; state != ST_POWER_UP && taken < 4; taken++) @(negedge clk250);
    check(state == ST_POWER_UP, "restart bit returns to power-up");
  endtask

  initial begin
    int taken;
    logic [31:0] value;
    offset = '{4.0, -6.5, 1.2, 9.8, -3.3, 0.0, 5.1, -8.2};

    #1 rst_n = 1'b0;
    #10;
    check(state == ST_OFF && status == 8'h00 && !lock && !cal_en && dac_code == 0, "reset values");
    rst_n = 1'b1;
    running = 1'b1;

    // Power-up waits for 64 cycles of cm_ok
    cycles(200);
    check(state == ST_POWER_UP && status == 8'h01, "waits in power-up without cm_ok");
    cm_ok = 1'b1;
    cycles(40);
    cm_ok = 1'b0;
    cycles(2);
    cm_ok = 1'b1;
    wait_state(ST_CALIBRATE, 200, taken);
    check(state == ST_CALIBRATE && taken >= 64, $sformatf("cm_ok glitch restarts the count (%0d cycles)", taken));
    cycles(2);
    check(dac_code == 0 && cal_en, "dac_code 0 and cal_en during calibration");

    // Whole wake-up
    wait_state(ST_LOCKED, 20000, taken);
    check(state == ST_LOCKED && status == 8'h07 && lock, $sformatf("locked, status %h", status));
    // One-shot successive approximation on 64 decisions can miss by more than a step at
    // this noise, so the residual is held to its 5 mV budget here and to one step in tb_offset_cal
    for (int n = 0; n < 8; n++)
      check(trim_mv(n) - offset[n] <= 5.0 && offset[n] - trim_mv(n) <= 5.0,
            $sformatf("slicer %0d trim %0.2f mV for %0.2f mV", n, trim_mv(n), offset[n]));
    check(dac_code == 5'd14, $sformatf("dac_code %0d, expected 14 for L = 300 mV", dac_code));
    check((int'(pi_code) - centre_code + 96) % 64 - 32 <= 3 && (int'(pi_code) - centre_code + 96) % 64 - 32 >= -3,
          $sformatf("code %0d near the centre %0d", pi_code, centre_code));
    write_register(REG_CONTROL, 32'h10);
    cycles(300);
    read_register(REG_STATUS, value);
    check(value[13], "PRBS checker in sync");
    read_register(REG_PRBS_ERRORS, value);
    check(value == 0, $sformatf("%0d PRBS errors", value));
    write_register(REG_SCRATCH, 32'hA5C3_0F96);
    write_register(REG_TRACK_KI, 32'd64);

    // pd in the locked state keeps the register block, clears the integral, restarts at power-up
    power_down("locked");
    wait_state(ST_POWER_UP, 10, taken);
    check(state == ST_POWER_UP && taken >= 2 && taken <= 4,
          $sformatf("wake-up after pd starts again at power-up (%0d cycles)", taken));
    read_register(REG_SCRATCH, value);
    check(value == 32'hA5C3_0F96, "pd keeps the register block");
    read_register(REG_TRACK_KI, value);
    check(value == 32'd64, "pd keeps the loop gains");
    read_register(REG_INTEGRAL, value);
    check(value == 0, "pd clears the integral register");
    write_register(REG_TRACK_KI, 32'(DEFAULT_TRACK_KI));

    // pd in every step on the way
    for (int target = ST_POWER_UP; target <= ST_LOCK_WINDOW; target++) begin
      wait_state(state_t'(target), 20000, taken);
      check(state == state_t'(target), $sformatf("reached state %0d", target));
      cycles(5);
      power_down($sformatf("state %0d", target));
      wait_state(ST_POWER_UP, 10, taken);
      check(state == ST_POWER_UP, $sformatf("state %0d: restarts at power-up", target));
    end
    wait_state(ST_LOCKED, 20000, taken);
    check(state == ST_LOCKED && lock, "locks again after pd in every step");
    $display("wake_cycles = %0d", taken);

    // Power-up time-out
    write_register(REG_POWER_UP_TIMEOUT, 32'd1000);
    cm_ok = 1'b0;
    restart_from_register();
    wait_state(ST_FAILED, 5000, taken);
    check(state == ST_FAILED && status == STATUS_POWER_UP_TIMEOUT && taken >= 995 && taken <= 1005,
          $sformatf("power-up time-out: status %h after %0d cycles", status, taken));
    cm_ok = 1'b1;

    // A slicer beyond the trim range
    offset[3] = 90.0;
    restart_from_register();
    wait_state(ST_FAILED, 5000, taken);
    check(state == ST_FAILED && status == STATUS_CALIBRATE_RANGE, $sformatf("calibration range: status %h", status));
    read_register(REG_STATUS, value);
    check(value[23:16] == 8'h08, $sformatf("flagged slicers %b", value[23:16]));
    offset[3] = 9.8;

    // An outer level beyond the DAC's full scale
    outer_level = 600.0;
    restart_from_register();
    wait_state(ST_FAILED, 40000, taken);
    check(state == ST_FAILED && status == STATUS_SEARCH_TIMEOUT, $sformatf("search time-out: status %h", status));
    outer_level = 300.0;

    // Reset in the failed state, with the clock stopped
    #1 rst_n = 1'b0;
    #1;
    check(state == ST_OFF && status == 8'h00 && pi_sel == 8'hB4 && pi_wt == 64'hFFFF_0000_FFFF_0000,
          "reset clears the sequencer and applies code 0");
    #10 rst_n = 1'b1;
    wait_state(ST_LOCKED, 20000, taken);
    check(state == ST_LOCKED, "locks after reset");
    read_register(REG_POWER_UP_TIMEOUT, value);
    check(value == 32'(DEFAULT_POWER_UP_TIMEOUT), "reset restores the register defaults");

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
