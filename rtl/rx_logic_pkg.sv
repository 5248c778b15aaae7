// Encodings shared by the receiver logic
package rx_logic_pkg;

  // Sequencer states, also the low nibble of every status code
  typedef enum logic [3:0] {
    ST_OFF         = 4'h0,
    ST_POWER_UP    = 4'h1,
    ST_CALIBRATE   = 4'h2,
    ST_ACQUIRE     = 4'h3,
    ST_SEARCH      = 4'h4,
    ST_TRACK       = 4'h5,
    ST_LOCK_WINDOW = 4'h6,
    ST_LOCKED      = 4'h7,
    ST_FAILED      = 4'hF
  } state_t;

  // Failure codes: bit 7 set, bit 6 set for a failed check rather than a time-out
  localparam logic [7:0] STATUS_POWER_UP_TIMEOUT  = 8'h81;
  localparam logic [7:0] STATUS_CALIBRATE_TIMEOUT = 8'h82;
  localparam logic [7:0] STATUS_CALIBRATE_RANGE   = 8'hC2;
  localparam logic [7:0] STATUS_ACQUIRE_QUIET     = 8'hC3;
  localparam logic [7:0] STATUS_SEARCH_TIMEOUT    = 8'h84;
  localparam logic [7:0] STATUS_LOCK_TIMEOUT      = 8'h86;

  // Phase accumulator fraction, in steps
  localparam int FRACTION = 16;

  // Register addresses
  localparam logic [7:0] REG_CONTROL        = 8'h00;
  localparam logic [7:0] REG_FORCE_DAC      = 8'h01;
  localparam logic [7:0] REG_FORCE_TRIM_LOW = 8'h02;
  localparam logic [7:0] REG_FORCE_TRIM_HIGH = 8'h03;
  localparam logic [7:0] REG_ACQUIRE_KP     = 8'h04;
  localparam logic [7:0] REG_ACQUIRE_KI     = 8'h05;
  localparam logic [7:0] REG_TRACK_KP       = 8'h06;
  localparam logic [7:0] REG_TRACK_KI       = 8'h07;
  localparam logic [7:0] REG_POWER_UP_TIMEOUT = 8'h08;
  localparam logic [7:0] REG_ACQUIRE_CYCLES = 8'h09;
  localparam logic [7:0] REG_SEARCH_DECISIONS = 8'h0A;
  localparam logic [7:0] REG_TRACK_CYCLES   = 8'h0B;
  localparam logic [7:0] REG_LOCK_TIMEOUT   = 8'h0C;
  localparam logic [7:0] REG_SCRATCH        = 8'h0F;
  localparam logic [7:0] REG_STATUS         = 8'h10;
  localparam logic [7:0] REG_PHASE          = 8'h11;
  localparam logic [7:0] REG_INTEGRAL       = 8'h12;
  localparam logic [7:0] REG_DAC            = 8'h13;
  localparam logic [7:0] REG_TRIM_LOW       = 8'h14;
  localparam logic [7:0] REG_TRIM_HIGH      = 8'h15;
  localparam logic [7:0] REG_LOCK_BALANCE   = 8'h16;
  localparam logic [7:0] REG_LOCK_POSITIVE  = 8'h17;
  localparam logic [7:0] REG_LOCK_NEGATIVE  = 8'h18;
  localparam logic [7:0] REG_SEARCH         = 8'h19;
  localparam logic [7:0] REG_PRBS_ERRORS    = 8'h1A;
  localparam logic [7:0] REG_BUBBLES        = 8'h1B;
  localparam logic [7:0] REG_LOCK_DECISIONS = 8'h1C;

  // Register defaults (gains in units of 2^-16 step)
  localparam logic [17:0] DEFAULT_ACQUIRE_KP = 18'd24576;   // 3/8 step
  localparam logic [15:0] DEFAULT_ACQUIRE_KI = 16'd256;     // 2^-8 step
  localparam logic [17:0] DEFAULT_TRACK_KP   = 18'd6144;    // 3/32 step
  localparam logic [15:0] DEFAULT_TRACK_KI   = 16'd16;      // 2^-12 step
  localparam logic [19:0] DEFAULT_POWER_UP_TIMEOUT = 20'd500000;  // 2 ms
  localparam logic [15:0] DEFAULT_ACQUIRE_CYCLES   = 16'd512;
  localparam logic [11:0] DEFAULT_SEARCH_DECISIONS = 12'd256;
  localparam logic [7:0]  DEFAULT_SEARCH_SETTLE    = 8'd32;   // 128 ns after each one-step DAC change
  localparam logic [15:0] DEFAULT_TRACK_CYCLES     = 16'd256;
  localparam logic [19:0] DEFAULT_LOCK_TIMEOUT     = 20'd8192;

endpackage
