# A ppm run on a closed eye ran for many CPU-minutes and then crashed

With the planted CTLE fault (CS drawn 1.7 by 1.7 µm), bench `model` at typical and slow spent over 12 CPU-minutes in its ±300 ppm runs, against about 6 CPU-seconds on the intact circuit, and at fast it exited non-zero because training never locked. A fault run that crashes is no catch, and one that costs that much breaks the CPU budget.

The symbol checker aligns the received symbols with PRBS7 over a window of 254 symbols. When the window held too many errors, it dropped one symbol and searched every shift of the pattern again, so on a closed eye it searched once for every received symbol. The run also waited for a million compared symbols that never came, and a receiver that never locked was counted as a failure of the bench.

The checker now starts a fresh window after a failed search, so it searches once every 254 symbols. A ppm run whose words never align stops after a million received symbols and counts every one as an error (`ppm_plus_aligned` and `ppm_minus_aligned` print 0). A run that never locks counts its million symbols as errors, and training, the noise-free run, the noise-only case and the jitter runs print whether they locked instead of throwing. The bench exits non-zero only when a simulation or the model fails. With the fault, the ppm runs took 7 CPU-seconds at slow and the bench exited 0 with 2 × 10⁶ errors at every corner where it locked (`rxbench model` on patched copies of commits 8f302e4 and 56e39ca). In the CI run of ba2b5b5 the sign-off caught the fault.
