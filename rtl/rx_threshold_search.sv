// Outer threshold search
//
// We sweep dac_code upward from 0 and count the upper slicers' ones over N = 8 x cycles
// decisions a code. The share above the threshold falls through 1/8 at the outer level L,
// so the first code k whose count drops below N/8 and the code before it bracket L. We
// interpolate L between them and round once at two thirds of it:
//   T = floor((4 (k-1) den + 4 num + 3 den) / (6 den)),  num = c(k-1) - N/8,  den = c(k-1) - c(k)
// The product and the quotient are formed bit by bit, one add a cycle.
module rx_threshold_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [8:0]  cycles,
  input  logic [7:0]  settle_cycles,
  input  logic [3:0]  upper_ones,
  output logic [4:0]  dac_code,
  output logic [4:0]  crossing,
  output logic [11:0] count_above,
  output logic [11:0] count_below,
  output logic        done,
  output logic        failed
);

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, EVALUATE, MULTIPLY, ROUND, DIVIDE, FINISH} phase_t;

  phase_t      phase;
  logic [7:0]  settle;
  logic [8:0]  cycle;
  logic [11:0] count;
  logic [11:0] share;
  logic [11:0] denominator;
  logic [20:0] numerator;
  logic [20:0] addend;
  logic [20:0] divisor;
  logic [4:0]  multiplier;
  logic [2:0]  bit_index;
  logic [4:0]  quotient;

  assign share = {3'b000, cycles};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      settle      <= '0;
      cycle       <= '0;
      count       <= '0;
      dac_code    <= '0;
      crossing    <= '0;
      count_above <= '0;
      count_below <= '0;
      denominator <= '0;
      numerator   <= '0;
      addend      <= '0;
      divisor     <= '0;
      multiplier  <= '0;
      bit_index   <= '0;
      quotient    <= '0;
      done        <= 1'b0;
      failed      <= 1'b0;
    end else begin
      case (phase)
        IDLE:
          if (start) begin
            phase    <= SETTLE;
            settle   <= '0;
            dac_code <= '0;
            done     <= 1'b0;
            failed   <= 1'b0;
          end

        SETTLE: begin
          settle <= settle + 8'd1;
          if (settle >= settle_cycles) begin
            phase <= COUNT;
            cycle <= '0;
            count <= '0;
          end
        end

        COUNT: begin
          cycle <= cycle + 9'd1;
          count <= count + 12'(upper_ones);
          if (cycle == cycles - 9'd1) phase <= EVALUATE;
        end

        // Below N/8: k = dac_code brackets L with the code before it
        EVALUATE:
          if (count < share) begin
            crossing    <= dac_code;
            count_below <= count;
            if (dac_code == 5'd0) begin
              phase <= IDLE;
              done  <= 1'b1;
            end else begin
              phase       <= MULTIPLY;
              denominator <= count_above - count;
              numerator   <= 21'({count_above - share, 2'b00});
              addend      <= 21'({count_above - count, 2'b00});
              multiplier  <= dac_code - 5'd1;
              bit_index   <= '0;
            end
          end else if (dac_code == 5'd31) begin
            phase  <= IDLE;
            failed <= 1'b1;
          end else begin
            phase       <= SETTLE;
            settle      <= '0;
            count_above <= count;
            dac_code    <= dac_code + 5'd1;
          end

        // numerator = 4 num + 4 (k-1) den
        MULTIPLY: begin
          if (multiplier[0]) numerator <= numerator + addend;
          multiplier <= multiplier >> 1;
          addend     <= addend << 1;
          bit_index  <= bit_index + 3'd1;
          if (bit_index == 3'd4) begin
            phase   <= ROUND;
            addend  <= 21'({denominator, 1'b0}) + 21'(denominator);
            divisor <= 21'({denominator, 2'b00}) + 21'({denominator, 1'b0});
          end
        end

        ROUND: begin
          phase     <= DIVIDE;
          numerator <= numerator + addend;
          bit_index <= 3'd4;
          quotient  <= '0;
        end

        DIVIDE: begin
          if (numerator >= divisor << bit_index) begin
            numerator           <= numerator - (divisor << bit_index);
            quotient[bit_index] <= 1'b1;
          end
          bit_index <= bit_index - 3'd1;
          if (bit_index == 3'd0) phase <= FINISH;
        end

        FINISH: begin
          phase    <= IDLE;
          dac_code <= quotient;
          done     <= 1'b1;
        end

      endcase
    end

endmodule
