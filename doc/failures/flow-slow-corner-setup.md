# Flow: rx_logic misses setup by 6 ns at the slow corner

With the stock OpenROAD flow on sky130hd, the routed rx_logic meets setup at the fast corner but misses it at the slow one (sky130_fd_sc_hd__ss_100C_1v60, 5% derate) by about 6 ns against the 4 ns period of clk250. In the flow run of the working tree on 2026-12-21 with the settings of `flow/config.mk`, the worst setup slack after routing and extraction was -6.07 ns, the flow's own shortest period at that corner was 10.07 ns, and 1,152 endpoints missed setup. These figures come from the routed layout as the flow extracted it. The detailed router finished with no violation, and hold was met at both corners.

## Cause

The RTL does too much in one clk250 cycle for this library at the slow corner, where a full adder cell takes about 1 ns and a flip-flop's clock-to-output 0.8 ns. The worst path families after the clock tree, from the best synthesis below, are:

| Registers | Worst slack (ns) | What the cycle holds |
|---|---|---|
| u_loop_filter integral | -6.0 | sequencer state to the Kp/Ki select, the 21-bit add of ±Ki and the saturation |
| u_prbs window_errors, errors, clean, in_sync | -5.4 | the generator's 16-bit run, the 16-bit error popcount, then a 10-bit or 24-bit add and a compare |
| u_loop_filter step, increment | -4.2 | the Kp select and negation, the 21-bit add |
| u_threshold_search count, addend, numerator, denominator, quotient | -3.3 to -4.0 | counters with compares, and the interpolation arithmetic |
| u_decoder bubbles, u_sequencer timer and state, u_registers reg_rdata | -3.1 to -3.2 | a 24-bit counter with a 4-bit addend, 20-bit time-out compares, the read multiplexer |

Even at the typical corner (tt_025C_1v80) the same netlist missed 4 ns by about 1.5 ns before any repair at that corner.

## Attempts

Each row is the flow to the clock tree at 40% utilisation, slow corner, worst setup slack after the clock tree's repair.

| Synthesis | Cells after synthesis | Worst slack (ns) |
|---|---|---|
| `-noabc`, the platform's full-adder map | 7,363 | -8.80 |
| `-noabc`, no adder map | 7,799 | -6.43 |
| no adder map, without `-noabc` | 7,541 | -8.66 |
| `SWAP_ARITH_OPERATORS` (with `OPENROAD_HIERARCHICAL`) | 6,800 | -9.84 |
| `SWAP_ARITH_OPERATORS`, no adder map | 7,817 | -6.83 |
| `SYNTH_HIERARCHICAL`, the platform's full-adder map | 8,031 | -8.63 |
| `SYNTH_HIERARCHICAL`, no adder map (kept) | 8,570 | -5.92 |

Setting ABC's clock period to 2,000, 1,500 or 4 ps left the netlist unchanged. Adding `OPENROAD_HIERARCHICAL` to the kept row changed nothing.

## Fix

No setting of the flow closes a gap of 2.5 times the period, so the fix is in the RTL and is not made yet. The paths in the table need a pipeline stage or a narrower add, for example registering the PRBS error count before it is accumulated, registering the Kp and Ki selection ahead of the loop filter's adds, and comparing time-outs against a registered terminal count. Each stage added to the proportional or integral path adds one cycle (8 UI) to the loop delay that the architecture counts, so the loop's delay and gains must be checked again. Until then the row flow_setup stays open.
