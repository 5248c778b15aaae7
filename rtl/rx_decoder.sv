// Thermometer to Gray decoder, 2:1 gearbox and bubble counter
module rx_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [23:0] data,
  input  logic        clear,
  output logic [15:0] bits,
  output logic [31:0] word,
  output logic        word_valid,
  output logic [23:0] bubbles
);

  logic [7:0]  bubble;
  logic [3:0]  bubble_count;
  logic [15:0] held;
  logic        second;

  // Symbol i goes to bits[15-2i] (msb) and bits[14-2i] (lsb)
  always_comb begin
    bubble_count = '0;
    for (int i = 0; i < 8; i++) begin
      bits[15-2*i] = data[3*i+1];
      bits[14-2*i] = data[3*i+1] ? ~data[3*i+2] : data[3*i];
      bubble[i]    = (data[3*i+2] & ~data[3*i+1]) | (data[3*i+1] & ~data[3*i]);
    end
    for (int i = 0; i < 8; i++) bubble_count = bubble_count + 4'(bubble[i]);
  end

  // Gearbox
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held       <= '0;
      second     <= 1'b0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      second     <= ~second;
      word_valid <= second;
      if (second) word <= {held, bits};
      else        held <= bits;
    end

  // Bubbles stop counting within 16 of full scale
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                bubbles <= '0;
    else if (clear)            bubbles <= '0;
    else if (!(&bubbles[23:4])) bubbles <= bubbles + 24'(bubble_count);

endmodule
