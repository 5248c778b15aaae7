// Wake-up sequencer
//
// After reset or pd we wait for cm_ok to stay high for 64 cycles, calibrate the slicer
// offsets, acquire the phase on every sign change, search the outer threshold while the
// loop keeps acquiring, track on symmetric transitions and then wait for a good lock
// window. Every step has a time-out or a check that records a status code and stops in
// the failed state, where we stay until a restart, reset or pd.
module rx_sequencer
  import rx_logic_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        cm_ok,
  input  logic [19:0] power_up_timeout,
  input  logic [15:0] acquire_cycles,
  input  logic [15:0] track_cycles,
  input  logic [19:0] lock_timeout,
  input  logic        cal_done,
  input  logic [7:0]  cal_flagged,
  input  logic        search_done,
  input  logic        search_failed,
  input  logic [3:0]  sign_changes,
  input  logic        window_done,
  input  logic        window_ok,
  output logic        cal_start,
  output logic        search_start,
  output logic        lock_restart,
  output logic        loop_enable,
  output logic        loop_clear,
  output logic        acquire,
  output logic        cal_en,
  output logic        lock,
  output logic [7:0]  status,
  output state_t      state
);

  // Calibration takes 6 x 25 cycles, and a full sweep 32 x (256 + 512) at the largest settings
  localparam logic [19:0] CALIBRATE_TIMEOUT = 20'd1023;
  localparam logic [19:0] SEARCH_TIMEOUT    = 20'd32767;

  logic [19:0] timer;
  logic [6:0]  cm_run;
  logic [19:0] changes;
  logic        timer_hit;

  always_comb
    case (state)
      ST_POWER_UP:    timer_hit = timer == power_up_timeout;
      ST_CALIBRATE:   timer_hit = timer == CALIBRATE_TIMEOUT;
      ST_ACQUIRE:     timer_hit = timer == 20'(acquire_cycles);
      ST_SEARCH:      timer_hit = timer == SEARCH_TIMEOUT;
      ST_TRACK:       timer_hit = timer == 20'(track_cycles);
      ST_LOCK_WINDOW: timer_hit = timer == lock_timeout;
      default:        timer_hit = 1'b0;
    endcase

  assign acquire     = state == ST_ACQUIRE || state == ST_SEARCH;
  assign loop_enable = acquire || state == ST_TRACK || state == ST_LOCK_WINDOW || state == ST_LOCKED;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= ST_OFF;
      status       <= 8'h00;
      timer        <= '0;
      cm_run       <= '0;
      changes      <= '0;
      cal_start    <= 1'b0;
      search_start <= 1'b0;
      lock_restart <= 1'b0;
      loop_clear   <= 1'b0;
      cal_en       <= 1'b0;
      lock         <= 1'b0;
    end else begin
      cal_start    <= 1'b0;
      search_start <= 1'b0;
      lock_restart <= 1'b0;
      loop_clear   <= 1'b0;
      timer        <= timer + 20'd1;

      if (restart || state == ST_OFF) begin
        state  <= ST_POWER_UP;
        status <= {4'h0, ST_POWER_UP};
        timer  <= '0;
        cm_run <= '0;
        cal_en <= 1'b0;
        lock   <= 1'b0;
      end else begin
        case (state)
          ST_POWER_UP:
            if (cm_run == 7'd64) begin
              state     <= ST_CALIBRATE;
              status    <= {4'h0, ST_CALIBRATE};
              timer     <= '0;
              cal_start <= 1'b1;
              cal_en    <= 1'b1;
            end else if (timer_hit) begin
              state  <= ST_FAILED;
              status <= STATUS_POWER_UP_TIMEOUT;
            end else begin
              cm_run <= cm_ok ? cm_run + 7'd1 : 7'd0;
            end

          ST_CALIBRATE:
            if (cal_done && !cal_start) begin
              cal_en <= 1'b0;
              if (|cal_flagged) begin
                state  <= ST_FAILED;
                status <= STATUS_CALIBRATE_RANGE;
              end else begin
                state      <= ST_ACQUIRE;
                status     <= {4'h0, ST_ACQUIRE};
                timer      <= '0;
                changes    <= '0;
                loop_clear <= 1'b1;
              end
            end else if (timer_hit) begin
              state  <= ST_FAILED;
              status <= STATUS_CALIBRATE_TIMEOUT;
              cal_en <= 1'b0;
            end

          // At least one sign change a cycle on average, against four for PAM4 data
          ST_ACQUIRE: begin
            if (!(&changes)) changes <= changes + 20'(sign_changes);
            if (timer_hit) begin
              if (changes >= 20'(acquire_cycles)) begin
                state        <= ST_SEARCH;
                status       <= {4'h0, ST_SEARCH};
                timer        <= '0;
                search_start <= 1'b1;
              end else begin
                state  <= ST_FAILED;
                status <= STATUS_ACQUIRE_QUIET;
              end
            end
          end

          ST_SEARCH:
            if (search_done && !search_start) begin
              state  <= ST_TRACK;
              status <= {4'h0, ST_TRACK};
              timer  <= '0;
            end else if ((search_failed && !search_start) || timer_hit) begin
              state  <= ST_FAILED;
              status <= STATUS_SEARCH_TIMEOUT;
            end

          ST_TRACK:
            if (timer_hit) begin
              state        <= ST_LOCK_WINDOW;
              status       <= {4'h0, ST_LOCK_WINDOW};
              timer        <= '0;
              lock_restart <= 1'b1;
            end

          ST_LOCK_WINDOW:
            if (window_done && window_ok) begin
              state  <= ST_LOCKED;
              status <= {4'h0, ST_LOCKED};
              lock   <= 1'b1;
            end else if (timer_hit) begin
              state  <= ST_FAILED;
              status <= STATUS_LOCK_TIMEOUT;
            end

          ST_LOCKED:
            if (window_done) lock <= window_ok;

          default: begin
            state <= ST_FAILED;
            lock  <= 1'b0;
          end
        endcase
      end
    end

endmodule
