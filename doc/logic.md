# Logic (rx_logic)

rx_logic sits between rx_top and the chip. Every clk250 cycle (250 MHz) brings eight symbols from the demultiplexer as three thermometer decisions each, and eight edge samples. We decode them into a 32-bit word every second cycle, steer the interpolator with a bang-bang clock recovery loop, and train the slicer trims and the outer threshold in a wake-up sequence that ends in lock, or in a failed state with a status code. The RTL is under `rtl/`, one module a file, and is synchronous to the rising edge of clk250 apart from the resets.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk250 | in | word clock from rx_top |
| rst_n | in | asynchronous reset, active low |
| pd | in | power-down from the chip, also clears the training side asynchronously |
| dout[23:0] | in | symbol i (s0 the oldest) is dout[3i+2] upper, dout[3i+1] middle, dout[3i] lower |
| eout[7:0] | in | eout[i] is the edge between symbols i and i+1, eout[7] between s7 and the next word's s0 |
| cm_ok | in | CTLE output common mode inside its window, asynchronous |
| reg_addr[7:0], reg_write, reg_wdata[31:0] | in | register port |
| reg_rdata[31:0] | out | read data, one cycle after the address |
| pi_sel[7:0], pi_wt[63:0] | out | interpolator selection and weights, registered |
| dac_code[4:0] | out | outer threshold magnitude |
| trim[47:0] | out | slicer N trim in trim[6N+5:6N], sign then magnitude |
| cal_en | out | CTLE tails into the dummy pair |
| word[31:0], word_valid | out | 16 symbols of two bits, s0 of the older cycle in bits 31:30, valid every second cycle |
| lock | out | result of the last complete lock window, in the locked state only |
| status[7:0], state[3:0] | out | sequencer status code and state |
| pi_code[5:0] | out | the code that pi_sel and pi_wt carry |

## Data path

The input register takes dout and eout on every edge. The decoder maps each thermometer to Gray bits with the middle decision as the MSB (111 gives 10, 011 gives 11, 001 gives 01, 000 gives 00). A thermometer that no level can give (upper without middle, or middle without lower) is a bubble. It is still decoded by the same rule and counted in `BUBBLES`. The gearbox holds one cycle's 16 bits and sends them with the next cycle's as one word, so the first symbol of the older cycle lands in word[31:30] and the bit stream reads from bit 31 down. Which two cycles pair up is set by reset and has no meaning to the data.

The PRBS7 checker runs on the 16 decoded bits of every cycle. Out of sync it predicts each bit from the seven before it (x^7 + x^6 + 1). Four clean cycles, not all zero, load a local generator and set the sync flag. In sync, every bit is compared with the generator, so one bit error counts once. More than 64 errors in 32 cycles (512 bits) drop sync.

## Clock recovery

The phase detector looks at eight boundaries a cycle. The first pairs the previous cycle's s7 and eout[7] with this cycle's s0, the others lie inside the word. On a transition, an edge sample equal to the new symbol's sign means we sample late, and a late vote moves the code down (earlier). During acquisition every sign change of the middle decisions votes. During tracking only the transitions symmetric about zero vote (+3 to -3, +1 to -1 and back), because their crossing sits exactly between the two symbols. The same boundaries feed the lock detector in every mode.

Votes (early minus late) are summed over four cycles (32 UI), and the sign of the sum is one decision. A decision adds ±Ki to the integral register and then ±Kp plus the new integral to the phase accumulator. The accumulator has 6 integer bits (the code) and 16 fraction bits, and wraps over the 64 codes. The integral register is 20 bits signed in the same units, so it covers ±8 steps per update and saturates there. Gains are register values in units of 2^-16 step, so any value can be tried without a multiplier.

| Gear | Used in | Kp | Ki |
|---|---|---|---|
| acquisition | acquire, threshold search | 3/8 step (24576) | 2^-8 step (256) |
| tracking | track, lock window, locked | 3/32 step (6144) | 2^-12 step (16) |

The tracking defaults are placeholders until the model's jitter transfer picks them from the range of the design review (Kp 3/32 to 3/16, Ki 2^-10 to 2^-13).

The update is spread over three cycles so that no cycle holds more than one wide add. Counted in the logic, from the edge sample at the input register to new controls at the interpolator, the last sample of a decimation window waits 7 cycles (56 UI): input register, detector, decision, integral and step, sum, phase, control register. The average sample waits 1.5 cycles more (12 UI). With the 16 UI of the demultiplexer and about 2 UI in the interpolator, the loop delay is about 86 UI on average. The integral reaches the phase in the same update as the proportional step, so both paths have this delay. These counts come from the RTL and are not yet checked against the model's H(z).

## Interpolator controls

Slice s runs at code (c + 16 s) mod 64, with quadrant q = code div 16 and fine step f = code mod 16. The A bit is 1 in quadrants 1 and 2 (ph180), the B bit is 1 in quadrants 2 and 3 (ph270), and n = f units mix B in even quadrants and 16 - f in odd ones, with pi_wt bit k high for k < n. The controls are registered. rst_n sets code 0's controls without a clock (pi_sel = 0xB4, pi_wt = 0xFFFF0000FFFF0000), so clk250 can start.

## Training sequence

The sequence starts on the first clk250 edges after rst_n and pd are both released. Every step has a status code, and the low nibble of the status is the step. A failed step records its code and stops in the failed state, where the loop is frozen until a restart (register `CONTROL`), reset or pd.

| State | Step | Leaves when | Fails with |
|---|---|---|---|
| 0 | off, during reset or pd | at once | |
| 1 | power-up: synchronised cm_ok high for 64 consecutive cycles | 64 cycles counted | 0x81 after `POWER_UP_TIMEOUT` cycles (default 500,000, 2 ms) |
| 2 | offset calibration, cal_en high and dac_code 0 | 150 cycles | 0xC2 if a slicer is flagged, 0x82 after 1023 cycles |
| 3 | acquisition on every sign change, integral cleared on entry | `ACQUIRE_CYCLES` (default 512) | 0xC3 if fewer sign changes than cycles were seen |
| 4 | threshold search, loop still in acquisition | search done | 0x84 if no code falls below 1/8, or after 32,767 cycles |
| 5 | tracking on symmetric transitions | `TRACK_CYCLES` (default 256) | |
| 6 | lock window, detector restarted on entry | first passing window | 0x86 after `LOCK_TIMEOUT` cycles (default 8192) |
| 7 | locked, lock follows the last complete window | | |
| 15 | failed | restart, reset or pd | |

A warm wake-up on the pd/reset test's behavioural front end (L = 300 mV, 14 mV DAC step, cm_ok already high) took 3,548 cycles (14.2 µs) from power-up to locked. This is an RTL simulation with an ideal front end, not a model or lane figure. The threshold search takes about half of it.

### Offset calibration

All eight slicers (u0 m0 l0 u180 m180 l180 e90 e270) calibrate in parallel, each with 4 decisions a cycle. Each of six steps waits 8 cycles for the trim to reach the decisions and then counts 64 decisions. Step 0 reads the sign: a slicer with more than 32 ones needs a positive code. Steps 1 to 5 try the magnitude bits MSB first and keep a bit while the slicer still reads on the side of its sign. A slicer that ends at magnitude 31 and still reads beyond 48 or below 16 ones in its last step is flagged. Any flag ends the sequence with 0xC2, and the flags are read in `STATUS`.

### Threshold search

The search sweeps dac_code up from 0. At each code it waits `SEARCH_SETTLE` cycles (default 32, 128 ns) for the DAC and then counts the upper slicers' ones over N = `SEARCH_DECISIONS` decisions (default 256, eight a cycle, so N must be a multiple of 8). The share of ones is about 1/2 below L/3, about 1/4 between L/3 and L, and falls through 1/8 at the outer level L. The first code k whose count drops below N/8 and the code before it bracket L. With c(k-1) and c(k) the two counts,

    L = (k - 1) + (c(k-1) - N/8) / (c(k-1) - c(k))

and the trained code is 2L/3 rounded once, computed exactly as floor((4 (k-1) den + 4 num + 3 den) / (6 den)) with num = c(k-1) - N/8 and den = c(k-1) - c(k). The product and quotient are formed by shift and add over 12 cycles. For example, with N = 256, c(23) = 40 and c(24) = 20, L = 23.4 and the code is 16 (2L/3 = 15.6). Taking the first code below 1/8 and rounding two thirds of it would also give 16 here, but for L = 23.2 it gives 16 against 15.47, more than half a step off. The DAC block note asks for 0.5 µs after a full-scale step, and our sweep only makes one-step changes, so the default settle is shorter. It is a register so that the model can check it at slow_cold.

### Lock detector

The detector counts over windows of 1024 cycles (8192 boundaries) and latches the counts at the end of each window, which are then judged over two cycles. A window passes when all of these hold:

- the symmetric transitions S = E + L lie between 1536 and 2560 (3/16 to 5/16 of the boundaries),
- the loop's up decisions U and down decisions D in the window (256 decision slots) differ by at most (U + D)/8,
- positive same-sign boundaries (both symbols positive) number at least 256 with at most 1/8 of their edge samples negative,
- negative same-sign boundaries number at least 256 with at most 1/8 of their edge samples positive.

The split by polarity keeps lock low on a quiet line with small offsets of one sign, which gives too few negative boundaries.

The early/late balance is taken on the loop's decisions and not on the single votes E and L, because the loop settles where the signs of its 32-UI sums balance, not where the votes do. When the symmetric crossings are sharp, one code votes early on nearly every transition and its neighbour late on only part of them. For example, in the noise-free model at typical code 7 voted early on 94% and code 8 on 34%. The loop then balances its decisions by spending about 40% of the time on code 7, and the votes of a window come out at 0.14 to 0.18 S apart although the loop tracks correctly. A loop that cannot follow, or that samples off the balance point, still gives decisions of one sign (all 256 down for late sampling). A window with no votes at all has no decisions, so it passes this test, but it fails the rate of symmetric transitions. The vote counts are still latched and read in `LOCK_BALANCE`, and the decisions in `LOCK_DECISIONS`. The case and its evidence are in the failure note "Logic: lock balance counted on votes while the loop balances decisions".

In a closed loop, the decisions of a window differ by about the phase that the loop travels over the window divided by Kp, plus the part that the integral carries. With the default tracking Kp of 3/32 step, one step of travel is about 11 decisions, against a limit near 29 for the usual 230 decisions (ties give none). A much smaller tracking Kp would therefore bring a normal wander of the limit cycle close to the limit.

## pd and reset

rst_n clears everything asynchronously, the register block included. pd clears the sequencer, lock, status, cal_en, the calibration, the threshold search, the lock detector and the loop's integral and decimator asynchronously, because clk250 stops within a few nanoseconds of it. Its release passes a two-stage synchroniser, so the sequence resumes from the common-mode wait within three clk250 edges. The register block, the phase accumulator, the interpolator controls, dac_code and the trims keep their values under pd. cm_ok passes its own two-stage synchroniser.

## Registers

Addresses are in words. Writes take effect on the edge where reg_write is high. Read data appears on reg_rdata one cycle after reg_addr. Unused bits read 0.

| Address | Name | Access | Fields (default) |
|---|---|---|---|
| 0x00 | CONTROL | rw | 0 restart (pulse, reads 0), 1 hold code, 2 force code, 3 force dac_code and trims, 4 clear PRBS errors and bubbles (pulse, reads 0), 13:8 forced code |
| 0x01 | FORCE_DAC | rw | 4:0 forced dac_code |
| 0x02 | FORCE_TRIM_LOW | rw | 29:0 forced trims of slicers 0 to 4 |
| 0x03 | FORCE_TRIM_HIGH | rw | 17:0 forced trims of slicers 5 to 7 |
| 0x04 | ACQUIRE_KP | rw | 17:0 (24576) |
| 0x05 | ACQUIRE_KI | rw | 15:0 (256) |
| 0x06 | TRACK_KP | rw | 17:0 (6144) |
| 0x07 | TRACK_KI | rw | 15:0 (16) |
| 0x08 | POWER_UP_TIMEOUT | rw | 19:0 cycles (500,000) |
| 0x09 | ACQUIRE_CYCLES | rw | 15:0 (512) |
| 0x0A | SEARCH_DECISIONS | rw | 11:0 decisions a code (256), 23:16 settling cycles a code (32) |
| 0x0B | TRACK_CYCLES | rw | 15:0 (256) |
| 0x0C | LOCK_TIMEOUT | rw | 19:0 cycles (8192) |
| 0x0F | SCRATCH | rw | 31:0 (0) |
| 0x10 | STATUS | r | 7:0 status, 11:8 state, 12 lock, 13 PRBS sync, 14 cal_en, 15 last window passed, 23:16 calibration flags |
| 0x11 | PHASE | r | 21:0 phase accumulator (code in 21:16), 29:24 pi_code |
| 0x12 | INTEGRAL | r | integral register, sign-extended |
| 0x13 | DAC | r | 4:0 dac_code, 12:8 crossing code k |
| 0x14 | TRIM_LOW | r | 29:0 trims of slicers 0 to 4 |
| 0x15 | TRIM_HIGH | r | 17:0 trims of slicers 5 to 7 |
| 0x16 | LOCK_BALANCE | r | 13:0 late L, 29:16 early E of the last window |
| 0x17 | LOCK_POSITIVE | r | 13:0 positive same-sign boundaries, 29:16 edge misses on them |
| 0x18 | LOCK_NEGATIVE | r | 13:0 negative same-sign boundaries, 29:16 edge misses on them |
| 0x19 | SEARCH | r | 11:0 count at k - 1, 27:16 count at k |
| 0x1A | PRBS_ERRORS | r | 23:0 bit errors while in sync |
| 0x1B | BUBBLES | r | 23:0 thermometer bubbles |
| 0x1C | LOCK_DECISIONS | r | 8:0 down decisions D, 24:16 up decisions U of the last window |

Hold freezes the phase and the integral. Force code loads the phase with the forced code every cycle. Force dac_code and trims applies the forced values at all times except during calibration, when dac_code is 0 and the trims come from the calibration. The error and bubble counters stop within 32 and 16 of full scale.

## Verification

| Command | What it checks | Result |
|---|---|---|
| `make rtl-lint` | Verilator `--lint-only -Wall`, no waivers, and Yosys `read_slang` with `synth -top rx_logic` | clean, 7,306 generic cells |
| `make reset-test` | Icarus, rst_n and pd asserted and released in both orders with the clock stopped, then running. Prints `reset_unknown_outputs` | 0 for the RTL, 2 for the copy patched with `tests/rtl/missing_reset.patch` (pi_sel and pi_wt) |
| `make encoder-check` | the 72 controls of every code and of reset against `interpolator_controls` | `encoder_mismatches = 0` |
| `make rtl-tests` | unit tests below, each printing `N passed, M failed` | 0 failed in all four |

The unit tests are `tests/rtl/tb_offset_cal.sv` (known offsets of both signs, whole steps and out of range, trims within one step, flags), `tb_threshold_search.sv` (known L between codes, on a code, on a linear ramp and with Gaussian noise, trained code within ±0.5 step of 2L/3, and no crossing), `tb_lock_detector.sv` (the detector with the phase detector and the loop filter, whose code sets the tracking votes ten cycles later: exact counts and decisions of a fixed word, clean PAM4 locks, sharp crossings 0.2 step above a code lock with the votes beyond S/8, and late sampling, swapped edges, a quiet line with one-sign offsets and noise do not) and `tb_power_down.sv` (a whole wake-up on a behavioural front end, pd in every step with the clock stopped, the register block kept, restart, and the power-up, calibration and search failures). The logic's timing through the stock OpenROAD flow is in the flow note (`doc/flow.md`): routed with no violation and with hold met at both corners, it misses setup by 6.07 ns at the slow corner.
