# Bench model read bench lane's block runs

Bench `model` took its slicer, DAC, interpolator, clock-load, pulse and noise runs from a content-keyed cache under `build/` that bench `lane` had filled at the same corner. Its own cost fell to about 8 CPU-seconds a corner, but its figures then came from another bench's simulations, and the cache kept simulation results between runs. Our sign-off rules forbid both: every bench simulates what it reports in its own folder.

The cache is gone (`measure/lib/deck_cache.*` and its tests), so each of benches `lane` and `model`, and the planted fault that reruns bench `model`, runs all seven block decks at each corner. To keep the wall time of one bench near that of its longest deck, `model::measure_parameters` runs the interpolator deck on one thread and the other decks in turn on a second, each with one ngspice in its own folder, and `run_deck` reads each run's CPU time from its own child process, so the per-block figures that the benches print stay correct while several decks run at once (a unit test runs a busy and a sleeping command on two threads).

The block decks were also made cheaper, each change checked against the run before it at typical:

| change | CPU-seconds at typical before and after | effect on the figures |
|---|---|---|
| interpolator units written with numeric sizes (`spice/pi_slice.sp`) | clock-load bench 85 and 68 | phase per code unchanged at all 64 codes |
| pulse runs start their steps at 3 ns, and the run that only places the clocks steps the victim alone | pulses 163 and 108 | h0 and h1 within 0.01 mV, model eye with aggressors +0.05 mV |
| interpolator bench runs four codes of quadrants 2 and 3 and mirrors the rest from 0 and 1 | interpolator 259 and 188 | every phase within 0.07 ps, INL and DNL within 0.002 step |

These figures come from `rxbench model --corner typical` and `benches/run.sh benches/pi.sp typical` outside the sign-off, on a shared machine, on the working trees of e61a117 and 40fa3ea (schematic). Shorter interpolator bench runs were tried and not kept: a 10 ps step ceiling in place of 5 ps cut it from 292 to 213 CPU-seconds but moved the phase per code by 0.41 ps on average (0.56 ps at worst), a 20 ps ceiling by 1.45 ps, and one code a nanosecond instead of one every two read code 1 of two quadrants on the old code (14.5 ps off) and left up to 0.8 ps of the previous code on the others.
