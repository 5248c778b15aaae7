# The DAC settling bench stopped before the step it measured

`benches/dac_settle.sp` steps the code from 31 to 0 at 10 ns and back at 610 ns, and it stopped at 1,200 ns. At slow_cold the step from 0 to 31 takes 860.5 ns to come within half an LSB, so the bench failed there with "code 31 not reached", on eb68628 as well as on 7fb3328. The DAC note gave 517 ns from an older run and advised a wait of 0.6 µs.

The bench now runs to 1,810 ns, 1.2 µs after the step up, and gives 102, 110, 860.5 and 75.5 ns at typical, slow, slow_cold and fast (schematic, cells of 6b729eb). The slow step is the ladder and its 0.8 pF decaps charging through the select tree from the reduced slow_cold reference current. The logic's threshold search steps one code at a time and waits 128 ns a code, so it never makes a full-scale step; a wait of at least 0.9 µs is now the advice for one.
