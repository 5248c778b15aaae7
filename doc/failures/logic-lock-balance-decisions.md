# Logic: lock balance counted on votes while the loop balances decisions

On commit 2a47f4f, bench `model` ended its noise-free limit-cycle run without lock (status 0x86) at typical and at slow_cold. Bench `lane` at typical had stopped with "lock lost while training" on commit c8f0e33, and the lane's model parameters on 2a47f4f lost lock in the same way once the aggressors moved to their worst delay (218.75 ps). Both came from the lock detector's early/late balance, which asked for |E - L| at most S/8 over the single votes of a window. Every other statistic passed in every window: about 2,064 symmetric transitions and no edge misses on either polarity.

## Evidence

The window counts were read from `LOCK_BALANCE` with the model parameters of each run, and the votes of each code with the code forced for one window.

| Run | Early share at the two codes | Time on the lower code | \|E - L\| per window | Outcome |
|---|---|---|---|---|
| model, typical, noise-free | code 7: 0.94, code 8: 0.34 | 40% | 0.14 to 0.18 S | never locked, 0x86 |
| model, slow_cold, noise-free | code 61: 1.00, code 62: 0.44 | 30% | 0.16 to 0.22 S | never locked, 0x86 |
| lane parameters, typical, aggressors at 218.75 ps | code 7: 0.90, code 8: 0.39 | 32% | 0.05 to 0.13 S | lost lock in the seventh window after lock |

The loop sends the sign of each 32-UI sum of votes, and it settles where up and down decisions balance. When the symmetric crossings are sharp, the lower code's decisions are all up and the upper code's more often down than up, so the limit cycle spends just enough time on each to balance the decisions. The votes of the upper code are only partly late (two thirds at typical), and they do not cancel the lower code's. The symmetric crossings of a noise-free lane move only with the residual ISI and the edge slicers' residual offsets, and at typical 60% of them fell between codes 7 and 8, so the model's noise-free run shows the effect most. On the flat-top lane of the logic bench without its post-cursor bump (2 and 4 ps of jitter, the ck0 edge moved in tenths of a step), 10 of 20 runs never locked or lost lock.

## Fix

The balance is now counted on the loop's own decisions: `rx_loop_filter` gives one pulse per up or down decision, `rx_lock_detector` counts them over the window, and a window needs |U - D| at most (U + D)/8. The rate of symmetric transitions and the split edge agreement are unchanged, and the decisions can be read in `LOCK_DECISIONS` (0x1C).

After the change, every run in the table locked at its first lock window and held lock, with |U - D| at most 9 of about 230 decisions, against a limit near 29. The 20 flat-top runs all locked at the first window with no loss, although their votes were up to 0.20 S apart. Late sampling still gives 256 down decisions and fails. The quiet line of finding S3 balances votes and decisions alike, and it is still caught only by the split edge agreement (logic bench case 8, and the model's noise-only figure).

## Tests

`tests/rtl/tb_lock_detector.sv` closes the loop filter around sharp crossings 0.2 step above a code and checks that the window passes while the votes are beyond S/8. The detector that counted votes fails this check. `tests/model/test_model_logic.cpp` puts the Verilated logic on a noise-free triangle lane with the best phase at every tenth of a step between two codes and asks for lock at the first window with no loss in eight windows. The detector that counted votes lost lock at 0.5 and 0.6 of a step and never locked at 0.9.
