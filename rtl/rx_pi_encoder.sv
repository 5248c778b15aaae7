// Interpolator code to per-slice selection and weight
module rx_pi_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  code,
  output logic [7:0]  pi_sel,
  output logic [63:0] pi_wt,
  output logic [5:0]  pi_code
);

  // Returns {pi_wt, pi_sel}
  function automatic logic [71:0] controls(input logic [5:0] value);
    logic [7:0]  select;
    logic [63:0] weight;
    logic [5:0]  slice_code;
    logic [4:0]  on_b;
    for (int s = 0; s < 4; s++) begin
      slice_code    = value + 6'(16 * s);
      select[2*s]   = slice_code[5] ^ slice_code[4];
      select[2*s+1] = slice_code[5];
      on_b = slice_code[4] ? 5'd16 - {1'b0, slice_code[3:0]} : {1'b0, slice_code[3:0]};
      for (int k = 0; k < 16; k++) weight[16*s+k] = 5'(k) < on_b;
    end
    return {weight, select};
  endfunction

  // Code 0 is applied without a clock so that clk250 can start
  localparam logic [71:0] RESET_CONTROLS = controls(6'd0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {pi_wt, pi_sel} <= RESET_CONTROLS;
      pi_code         <= '0;
    end else begin
      {pi_wt, pi_sel} <= controls(code);
      pi_code         <= code;
    end

endmodule
