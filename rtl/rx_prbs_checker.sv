// PRBS7 checker on the decoded bits, 16 a cycle
//
// Out of sync, every received bit is predicted from the seven before it (x^7 + x^6 + 1),
// and four clean cycles that are not all zero load the local generator. In sync, every
// bit is compared with the generator, so one bit error counts once. More than 64 errors
// in a window of 32 cycles (512 bits) drops sync.
module rx_prbs_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic [15:0] bits,
  output logic        in_sync,
  output logic [23:0] errors
);

  logic [6:0]  history;
  logic [6:0]  generator;
  logic [22:0] received, expected;
  logic [15:0] predicted_miss, error_bits;
  logic [4:0]  error_count;
  logic [2:0]  clean;
  logic [4:0]  window_cycle;
  logic [9:0]  window_errors;

  // The oldest bit has the highest index, so b[n] = b[n-7] ^ b[n-6] reads n+7 and n+6
  function automatic logic [22:0] run(input logic [6:0] seed);
    logic [22:0] sequence_bits = {seed, 16'd0};
    for (int n = 15; n >= 0; n--) sequence_bits[n] = sequence_bits[n+7] ^ sequence_bits[n+6];
    return sequence_bits;
  endfunction

  always_comb begin
    received = {history, bits};
    expected = run(generator);
    for (int n = 0; n < 16; n++) begin
      predicted_miss[n] = received[n] ^ received[n+7] ^ received[n+6];
      error_bits[n]     = received[n] ^ expected[n];
    end
    error_count = '0;
    for (int n = 0; n < 16; n++) error_count = error_count + 5'(error_bits[n]);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history       <= '0;
      generator     <= '0;
      in_sync       <= 1'b0;
      clean         <= '0;
      window_cycle  <= '0;
      window_errors <= '0;
    end else begin
      history <= bits[6:0];
      if (!in_sync) begin
        clean <= predicted_miss == '0 && received != '0 ? clean + 3'd1 : 3'd0;
        if (clean == 3'd3 && predicted_miss == '0 && received != '0) begin
          in_sync       <= 1'b1;
          generator     <= bits[6:0];
          window_cycle  <= '0;
          window_errors <= '0;
        end
      end else begin
        generator    <= expected[6:0];
        window_cycle <= window_cycle + 5'd1;
        if (&window_cycle) begin
          window_errors <= '0;
          if (window_errors + 10'(error_count) > 10'd64) begin
            in_sync <= 1'b0;
            clean   <= '0;
          end
        end else begin
          window_errors <= window_errors + 10'(error_count);
        end
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                          errors <= '0;
    else if (clear)                      errors <= '0;
    else if (in_sync && !(&errors[23:5])) errors <= errors + 24'(error_count);

endmodule
