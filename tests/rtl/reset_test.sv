// Unknown outputs of rx_logic under reset and pd, with the clock stopped and running
`timescale 1ns / 1ps

module reset_test;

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

  logic [11:0] unknown = '0;
  int          checks = 0;

  rx_logic dut (.*);

  task automatic check(input string when);
    logic [11:0] now;
    now = {$isunknown(reg_rdata), $isunknown(pi_sel), $isunknown(pi_wt), $isunknown(dac_code),
           $isunknown(trim), $isunknown(cal_en), $isunknown(word), $isunknown(word_valid),
           $isunknown(lock), $isunknown(status), $isunknown(state), $isunknown(pi_code)};
    if (now != '0) $display("unknown outputs %b %s", now, when);
    unknown = unknown | now;
    checks++;
  endtask

  task automatic clocks(input int count);
    repeat (count) begin
      #2 clk250 = 1'b1;
      #2 clk250 = 1'b0;
      check("with the clock running");
    end
  endtask

  initial begin
    // rst_n starts unknown so that its fall is an edge
    #1 rst_n = 1'b0;
    #10 check("in reset, clock stopped");
    pd = 1'b1;
    #10 check("in reset and pd, clock stopped");
    rst_n = 1'b1;
    #10 check("in pd after reset, clock stopped");
    pd = 1'b0;
    #10 check("after reset and pd, clock stopped");
    clocks(20);

    // pd stops the clock first
    pd = 1'b1;
    #10 check("in pd while running");
    rst_n = 1'b0;
    #10 check("in pd and reset");
    pd = 1'b0;
    #10 check("in reset after pd");
    rst_n = 1'b1;
    #10 check("after pd and reset, clock stopped");
    cm_ok = 1'b1;
    clocks(100);

    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
