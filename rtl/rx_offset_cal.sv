// Offset calibration of the eight slicers in parallel
//
// With cal_en high every slicer sees zero input, so its ones rate shows the sign of its
// offset. Six steps of successive approximation follow, sign first and then the magnitude
// MSB first, each on 64 decisions counted after a short settling wait. A slicer that ends
// at full-scale magnitude with its ones rate still beyond 1/4 or 3/4 is flagged.
module rx_offset_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [23:0] data,
  input  logic [7:0]  edges,
  output logic [47:0] trim,
  output logic [7:0]  flagged,
  output logic        done
);

  // Demultiplexer latency plus input register, with margin
  localparam logic [3:0] SETTLE_CYCLES = 4'd8;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} phase_t;

  phase_t      phase;
  logic [2:0]  step;
  logic [3:0]  cycle;
  logic [2:0]  ones [8];
  logic [6:0]  count [8];
  logic [7:0]  sign;
  logic [4:0]  magnitude [8];
  logic [4:0]  trial;

  // Four decisions a cycle for each slicer (u0 m0 l0 u180 m180 l180 e90 e270)
  always_comb begin
    for (int n = 0; n < 8; n++) ones[n] = '0;
    for (int m = 0; m < 4; m++) begin
      for (int b = 0; b < 3; b++) begin
        ones[2-b] = ones[2-b] + 3'(data[3*(2*m)+b]);
        ones[5-b] = ones[5-b] + 3'(data[3*(2*m+1)+b]);
      end
      ones[6] = ones[6] + 3'(edges[2*m]);
      ones[7] = ones[7] + 3'(edges[2*m+1]);
    end
  end

  always_comb
    for (int n = 0; n < 8; n++) trim[6*n +: 6] = {sign[n], magnitude[n]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase   <= IDLE;
      step    <= '0;
      cycle   <= '0;
      sign    <= '0;
      trial   <= '0;
      flagged <= '0;
      done    <= 1'b0;
      for (int n = 0; n < 8; n++) begin
        count[n]     <= '0;
        magnitude[n] <= '0;
      end
    end else begin
      case (phase)
        IDLE:
          if (start) begin
            phase   <= SETTLE;
            step    <= '0;
            cycle   <= '0;
            sign    <= '0;
            trial   <= 5'b10000;
            flagged <= '0;
            done    <= 1'b0;
            for (int n = 0; n < 8; n++) magnitude[n] <= '0;
          end

        SETTLE: begin
          cycle <= cycle + 4'd1;
          if (cycle == SETTLE_CYCLES - 4'd1) begin
            phase <= COUNT;
            cycle <= '0;
            for (int n = 0; n < 8; n++) count[n] <= '0;
          end
        end

        COUNT: begin
          cycle <= cycle + 4'd1;
          for (int n = 0; n < 8; n++) count[n] <= count[n] + 7'(ones[n]);
          if (&cycle) phase <= DECIDE;
        end

        // Step 0 sets the sign and tries the MSB, later steps keep the trial bit while
        // the slicer still reads on the side of its sign
        DECIDE: begin
          cycle <= '0;
          for (int n = 0; n < 8; n++) begin
            if (step == 3'd0) begin
              sign[n]      <= count[n] > 7'd32;
              magnitude[n] <= trial;
            end else begin
              magnitude[n] <= ((count[n] > 7'd32) == sign[n] ? magnitude[n] : magnitude[n] & ~trial)
                              | (trial >> 1);
            end
          end
          if (step == 3'd5) begin
            phase <= IDLE;
            done  <= 1'b1;
            for (int n = 0; n < 8; n++)
              flagged[n] <= (count[n] > 7'd32) == sign[n] && &magnitude[n]
                            && (count[n] > 7'd48 || count[n] < 7'd16);
          end else begin
            phase <= SETTLE;
            step  <= step + 3'd1;
            if (step != 3'd0) trial <= trial >> 1;
          end
        end
      endcase
    end

endmodule
