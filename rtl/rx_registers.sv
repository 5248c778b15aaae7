// Register block: settings written from the chip, counters and codes read back
module rx_registers
  import rx_logic_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  reg_addr,
  input  logic        reg_write,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,

  // Settings
  output logic        restart,
  output logic        clear_counters,
  output logic        hold_code,
  output logic        force_code,
  output logic        force_analog,
  output logic [5:0]  forced_code,
  output logic [4:0]  forced_dac,
  output logic [47:0] forced_trim,
  output logic [17:0] acquire_kp,
  output logic [15:0] acquire_ki,
  output logic [17:0] track_kp,
  output logic [15:0] track_ki,
  output logic [19:0] power_up_timeout,
  output logic [15:0] acquire_cycles,
  output logic [8:0]  search_cycles,
  output logic [7:0]  search_settle,
  output logic [15:0] track_cycles,
  output logic [19:0] lock_timeout,

  // Read-back words
  input  logic [31:0] status_word,
  input  logic [31:0] phase_word,
  input  logic [31:0] integral_word,
  input  logic [31:0] dac_word,
  input  logic [47:0] trim,
  input  logic [31:0] balance_word,
  input  logic [31:0] positive_word,
  input  logic [31:0] negative_word,
  input  logic [31:0] decision_word,
  input  logic [31:0] search_word,
  input  logic [23:0] prbs_errors,
  input  logic [23:0] bubbles
);

  logic [31:0] scratch;
  logic [11:0] search_decisions;

  // Decisions a code are counted eight a cycle
  assign search_cycles = search_decisions[11:3];

  // Writes; restart and counter clear are one-cycle pulses
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart          <= 1'b0;
      clear_counters   <= 1'b0;
      hold_code        <= 1'b0;
      force_code       <= 1'b0;
      force_analog     <= 1'b0;
      forced_code      <= '0;
      forced_dac       <= '0;
      forced_trim      <= '0;
      acquire_kp       <= DEFAULT_ACQUIRE_KP;
      acquire_ki       <= DEFAULT_ACQUIRE_KI;
      track_kp         <= DEFAULT_TRACK_KP;
      track_ki         <= DEFAULT_TRACK_KI;
      power_up_timeout <= DEFAULT_POWER_UP_TIMEOUT;
      acquire_cycles   <= DEFAULT_ACQUIRE_CYCLES;
      search_decisions <= DEFAULT_SEARCH_DECISIONS;
      search_settle    <= DEFAULT_SEARCH_SETTLE;
      track_cycles     <= DEFAULT_TRACK_CYCLES;
      lock_timeout     <= DEFAULT_LOCK_TIMEOUT;
      scratch          <= '0;
    end else begin
      restart        <= 1'b0;
      clear_counters <= 1'b0;
      if (reg_write)
        case (reg_addr)
          REG_CONTROL: begin
            restart        <= reg_wdata[0];
            hold_code      <= reg_wdata[1];
            force_code     <= reg_wdata[2];
            force_analog   <= reg_wdata[3];
            clear_counters <= reg_wdata[4];
            forced_code    <= reg_wdata[13:8];
          end
          REG_FORCE_DAC:        forced_dac         <= reg_wdata[4:0];
          REG_FORCE_TRIM_LOW:   forced_trim[29:0]  <= reg_wdata[29:0];
          REG_FORCE_TRIM_HIGH:  forced_trim[47:30] <= reg_wdata[17:0];
          REG_ACQUIRE_KP:       acquire_kp         <= reg_wdata[17:0];
          REG_ACQUIRE_KI:       acquire_ki         <= reg_wdata[15:0];
          REG_TRACK_KP:         track_kp           <= reg_wdata[17:0];
          REG_TRACK_KI:         track_ki           <= reg_wdata[15:0];
          REG_POWER_UP_TIMEOUT: power_up_timeout   <= reg_wdata[19:0];
          REG_ACQUIRE_CYCLES:   acquire_cycles     <= reg_wdata[15:0];
          REG_SEARCH_DECISIONS: {search_settle, search_decisions} <= {reg_wdata[23:16], reg_wdata[11:0]};
          REG_TRACK_CYCLES:     track_cycles       <= reg_wdata[15:0];
          REG_LOCK_TIMEOUT:     lock_timeout       <= reg_wdata[19:0];
          REG_SCRATCH:          scratch            <= reg_wdata;
          default: ;
        endcase
    end

  // Reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else
      case (reg_addr)
        REG_CONTROL:          reg_rdata <= {18'd0, forced_code, 4'd0, force_analog, force_code, hold_code, 1'b0};
        REG_FORCE_DAC:        reg_rdata <= {27'd0, forced_dac};
        REG_FORCE_TRIM_LOW:   reg_rdata <= {2'd0, forced_trim[29:0]};
        REG_FORCE_TRIM_HIGH:  reg_rdata <= {14'd0, forced_trim[47:30]};
        REG_ACQUIRE_KP:       reg_rdata <= {14'd0, acquire_kp};
        REG_ACQUIRE_KI:       reg_rdata <= {16'd0, acquire_ki};
        REG_TRACK_KP:         reg_rdata <= {14'd0, track_kp};
        REG_TRACK_KI:         reg_rdata <= {16'd0, track_ki};
        REG_POWER_UP_TIMEOUT: reg_rdata <= {12'd0, power_up_timeout};
        REG_ACQUIRE_CYCLES:   reg_rdata <= {16'd0, acquire_cycles};
        REG_SEARCH_DECISIONS: reg_rdata <= {8'd0, search_settle, 4'd0, search_decisions};
        REG_TRACK_CYCLES:     reg_rdata <= {16'd0, track_cycles};
        REG_LOCK_TIMEOUT:     reg_rdata <= {12'd0, lock_timeout};
        REG_SCRATCH:          reg_rdata <= scratch;
        REG_STATUS:           reg_rdata <= status_word;
        REG_PHASE:            reg_rdata <= phase_word;
        REG_INTEGRAL:         reg_rdata <= integral_word;
        REG_DAC:              reg_rdata <= dac_word;
        REG_TRIM_LOW:         reg_rdata <= {2'd0, trim[29:0]};
        REG_TRIM_HIGH:        reg_rdata <= {14'd0, trim[47:30]};
        REG_LOCK_BALANCE:     reg_rdata <= balance_word;
        REG_LOCK_POSITIVE:    reg_rdata <= positive_word;
        REG_LOCK_NEGATIVE:    reg_rdata <= negative_word;
        REG_LOCK_DECISIONS:   reg_rdata <= decision_word;
        REG_SEARCH:           reg_rdata <= search_word;
        REG_PRBS_ERRORS:      reg_rdata <= {8'd0, prbs_errors};
        REG_BUBBLES:          reg_rdata <= {8'd0, bubbles};
        default:              reg_rdata <= '0;
      endcase

endmodule
