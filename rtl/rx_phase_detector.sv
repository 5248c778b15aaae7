// Bang-bang phase detector over the eight boundaries of a word
//
// Each boundary pairs two neighbouring symbols with the edge sample between them, and the
// first one pairs the previous word's s7 and eout[7] with this word's s0. On a transition
// the edge sample takes the new symbol's sign when we sample late. In acquisition every
// sign change votes, in tracking only the transitions symmetric about zero. The same-sign
// boundaries are counted for the lock detector, with the edge samples that disagree.
module rx_phase_detector (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [23:0] data,
  input  logic [7:0]  edges,
  input  logic        acquire,
  output logic [3:0]  early,
  output logic [3:0]  late,
  output logic [3:0]  symmetric_early,
  output logic [3:0]  symmetric_late,
  output logic [3:0]  positive_total,
  output logic [3:0]  positive_miss,
  output logic [3:0]  negative_total,
  output logic [3:0]  negative_miss
);

  logic [2:0]  last_symbol;
  logic        last_edge;
  logic [26:0] symbols;
  logic [7:0]  edge_at;
  logic [7:0]  change, symmetric, is_late, positive, negative, edge_bit;

  assign symbols = {data, last_symbol};
  assign edge_at = {edges[6:0], last_edge};

  // Boundary j lies between symbols[3j+2:3j] (older) and symbols[3j+5:3j+3]
  for (genvar j = 0; j < 8; j++) begin : g_boundary
    logic [2:0] older, newer;
    logic       valid, same_outer;

    assign older        = symbols[3*j +: 3];
    assign newer        = symbols[3*j+3 +: 3];
    assign edge_bit[j]  = edge_at[j];
    assign valid        = ~(older[2] & ~older[1]) & ~(older[1] & ~older[0])
                        & ~(newer[2] & ~newer[1]) & ~(newer[1] & ~newer[0]);
    assign same_outer   = (older[2] | ~older[0]) == (newer[2] | ~newer[0]);
    assign change[j]    = older[1] ^ newer[1];
    assign symmetric[j] = change[j] & valid & same_outer;
    assign is_late[j]   = edge_at[j] == newer[1];
    assign positive[j]  = ~change[j] & newer[1];
    assign negative[j]  = ~change[j] & ~newer[1];
  end

  function automatic logic [3:0] ones(input logic [7:0] value);
    logic [3:0] total = '0;
    for (int i = 0; i < 8; i++) total = total + 4'(value[i]);
    return total;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_symbol     <= '0;
      last_edge       <= 1'b0;
      early           <= '0;
      late            <= '0;
      symmetric_early <= '0;
      symmetric_late  <= '0;
      positive_total  <= '0;
      positive_miss   <= '0;
      negative_total  <= '0;
      negative_miss   <= '0;
    end else begin
      last_symbol     <= data[23:21];
      last_edge       <= edges[7];
      early           <= ones((acquire ? change : symmetric) & ~is_late);
      late            <= ones((acquire ? change : symmetric) & is_late);
      symmetric_early <= ones(symmetric & ~is_late);
      symmetric_late  <= ones(symmetric & is_late);
      positive_total  <= ones(positive);
      positive_miss   <= ones(positive & ~edge_bit);
      negative_total  <= ones(negative);
      negative_miss   <= ones(negative & edge_bit);
    end

endmodule
