// Interpolator controls of every code: pi_sel[0..7] then pi_wt[0..63], one line a code
`timescale 1ns / 1ps

module encoder_dump;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [5:0]  code = '0;
  logic [7:0]  pi_sel;
  logic [63:0] pi_wt;
  logic [5:0]  pi_code;

  rx_pi_encoder dut (.*);

  task automatic print(input string label);
    string line = "";
    for (int i = 0; i < 8; i++)  line = {line, pi_sel[i] ? "1" : "0"};
    for (int i = 0; i < 64; i++) line = {line, pi_wt[i] ? "1" : "0"};
    $display("%s %s", label, line);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 print("reset");
    rst_n = 1'b1;
    for (int c = 0; c < 64; c++) begin
      code = 6'(c);
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      if (pi_code != 6'(c)) $fatal(1, "pi_code %0d after code %0d", pi_code, c);
      print($sformatf("%0d", c));
    end
    $finish(0);
  end

endmodule
