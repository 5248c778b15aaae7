# The whole CI run is over its CPU budget

Once every bench had to simulate its own blocks, the whole `.ci/run` on a clean clone was bound to cost more. Benches `lane` and `model` each run the seven block decks at four corners, and the planted fault on a model row runs bench `model` at four corners again, so the block decks run twelve times where the deck cache had run them about four times. The budget for this part of the work is 100 CPU-minutes on an otherwise idle 8-core machine like that of the runs of 460af3e and 151718b (131.3 and 125.4 CPU-minutes with the cache, 39.6 and 38.3 minutes of wall time), aiming at 30 minutes of wall time.

## Where the time goes

The lane transients dominate. Each is one ngspice run of the whole `rx_top` over 91 ns, and its cost is device evaluation of the kit's BSIM4 models at about four Newton iterations a time point (`doc/failures/lane-transient-cost.md`). Four of them cost 998 to 1,279 CPU-seconds each on the machine of the earlier runs, 67 to 85 CPU-minutes in all, before any block deck, the offset bench or the build. Twelve block sets at the 291 to 338 CPU-seconds that one set cost there add about 60 CPU-minutes, and the 20 offset samples about 9. With nothing else changed, a run without the cache would therefore cost about 150 CPU-minutes on that machine. The step-control settings that would shorten the lane transient (bypass, trtol, gear, a 40 ps ceiling) all move its clock crossings or bits and were rejected before, so the savings must come from what the benches simulate.

## Attempts

Every figure below is schematic and from one machine (8 cores, AMD EPYC under KVM, with one or two other simulations running beside the clean-clone runs for most of their time), which is slower than that of 460af3e and a little faster than that of eb68628 (279 CPU-minutes with the cache).

1. **Cheaper block decks and a shorter lead-in (commits 40fa3ea and 93dbf9d).** The interpolator units got numeric sizes, the pulse runs start 7 ns earlier and the run that places the clocks steps the victim alone, the interpolator bench runs four codes of quadrants 2 and 3 and mirrors the rest, and the lane's lead-in is 6 ns in place of 10 ns. At typical, outside the sign-off, the interpolator bench went from 292 to 188 CPU-seconds, the pulse runs from 163 to 108 and the clock-load bench from 85 to 68, with the phases within 0.07 ps and the pulses within 0.05 mV (`doc/failures/lane-shared-block-runs.md`). The lane transient at typical took 1,425 CPU-seconds in a run beside a few others, with the same codes and eyes as before.
2. **Five block decks at once (clean-clone run of 7fb3328).** Each bench ran its independent decks side by side to shorten its chain. The run took 302.7 CPU-minutes and 71.6 minutes. With every corner of benches `lane` and `model` starting together there were about 40 ngspice runs on 8 cores, and the block decks cost 599 to 735 CPU-seconds a corner in bench `lane`. The same decks under the planted fault, when only four model benches ran, cost 446 to 563.
3. **Two threads (clean-clone run of 8513c7c).** The interpolator deck runs beside the other six, which run in turn. The run took 278.2 CPU-minutes and 62.2 minutes, with block decks of 577 to 683 CPU-seconds a corner in bench `lane`, lane transients of 1,657 to 1,962 and the sign-off's rows in 49.5 minutes. Every figure of the specification came out the same as in the run of 7fb3328.
4. **A window for the threshold transient and a shorter quiet lead-in (clean-clone run of c8610fa, extracted afe, an otherwise idle machine).** The in-place threshold transient covers only the eye levels from 0.9 to 1.2 times the DAC step that it measures, 23.5 to 24.5 ns in place of 45.5 ns, with the gain within 0.11% of the full ramp (model note), and it runs after the pulse runs while the interpolator and DAC benches lead the other thread. The lane's new run-in (17 ns of transient, design review, case V10) is paid in part by a quiet lead-in of 4 ns in place of 6 ns. The threshold transient fell from 307 to 362 to 107 to 128 CPU-seconds, and the run took 214.6 CPU-minutes and 44.6 minutes against 321.6 and 64.5 for 55d0766. The decks that did not change ran 20 to 40% faster in this run, so most of the drop is the machine's and not the tree's.

## Where it stands

The run costs 278 CPU-minutes on this machine. On the machine of 460af3e, where the lane transients took 998 to 1,279 CPU-seconds, the same work would come to about 165 to 180 CPU-minutes by the ratio of the lane transients (1.53 to 1.66), not 100. The lane transients alone are 65 to 85 of those minutes, and the step-control settings that would cut them move the clock crossings. What remains to try is in the block decks and the offset bench, which now cost about as much as the four lane transients together:

- The offset bench takes 60 to 78 CPU-seconds a sample here (about 23 CPU-minutes for 20 samples), about twice the architecture's 20 a sample at the ratio of the machines.
- The DAC bench's DC sweep falls back on gmin stepping at most codes and takes 29 to 112 CPU-seconds a corner, where the same sweep without the slicers took 5.
- The interpolator bench is still the largest block deck at 271 to 295 CPU-seconds, almost all of it the 5 ps step ceiling over 2 ns a code. A 10 ps ceiling moved the phases by 0.41 ps on average and was not kept.
- The planted fault on a model row reruns bench `model` at four corners, about 28 CPU-minutes here.

Until then the whole run stays listed as `signoff-cpu` in `signoff/pending`, with these four attempts.
