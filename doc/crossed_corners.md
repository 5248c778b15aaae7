# Crossed corners

The sign-off judges every figure at four locked corners, and each of them ties a transistor corner to one supply, one temperature and one corner of the passives. The specification's ranges (1.71 to 1.89 V, -40 to 125 °C, tt, ss and ff, res_high_po and cap_mim_m3_1 low or high) allow other combinations, and a block can be worst at one of those. We therefore run each block's shortest benches once at seven crossed corners, outside the sign-off. The crossed corners never replace the locked ones, and nothing here changes a limit or a budget.

## Corners

| Corner | Transistors | vdd (V) | Temperature (°C) | Passives | Set |
|---|---|---|---|---|---|
| typical | tt | 1.80 | 25 | nominal | locked |
| slow | ss | 1.71 | 125 | high | locked |
| slow_cold | ss | 1.71 | -40 | high | locked |
| fast | ff | 1.89 | -40 | low | locked |
| fast_hot_low | ff | 1.71 | 125 | low | crossed |
| fast_hot_low_rc_high | ff | 1.71 | 125 | high | crossed |
| fast_cold_rc_high | ff | 1.89 | -40 | high | crossed |
| slow_cold_rc_low | ss | 1.71 | -40 | low | crossed |
| slow_hot_rc_low | ss | 1.71 | 125 | low | crossed |
| typical_rc_low | tt | 1.80 | 25 | low | crossed |
| typical_rc_high | tt | 1.80 | 25 | high | crossed |

The crossed files sit in `benches/corners/crossed/` and load the kit exactly as the locked files do: the continuous parameter files of the transistor, resistor and capacitor corners, the transistor corner netlist with its specialized cells, and the matching rescap pair. The first three crossings put fast transistors hot and at low supply, and fast transistors against high passives. The next two put slow transistors against low passives. The two tt files hold the transistors at nominal and move only the passives, which set the CTLE zero, the termination and the DAC step.

## Running the benches

`benches/crossed.sh [JOBS] DECK...` runs each deck at every crossed corner through `benches/run.sh`, with decks named from the project root. `CORNERS="slow_hot_rc_low typical_rc_low"` limits it to some corners. Each run writes `build/crossed/CORNER/BENCH.out` and, in the folder `build/crossed/CORNER/BENCH/`, the run deck, `figures.txt` (every `name = number` line) and `cpu.txt` (user and system seconds). A run fails when ngspice fails or logs an error, and also when it prints no figure. The runner calls `build/bin/demuxgen --dir` on the run folder before `benches/demux.sp`.

The runner works only on the tree that holds it, so we run it from a clean export of a commit to keep uncommitted edits out:

```
mkdir -p build/crossed/snap03
git archive HEAD | tar -x -C build/crossed/snap03
cd build/crossed/snap03 && make build/bin/demuxgen
benches/crossed.sh 3 benches/ctle_pulse.sp benches/ctle_dc.sp benches/demux.sp
```

`benches/rl.sp` runs through `benches/run.sh` as it stands. It takes its models from the corner file and its cells from `spice/`, and needs nothing more outside the sign-off.

## Results

Every figure below comes from schematic-level ngspice simulations with estimated wire loads, one run a bench and corner. The trained-phase column and the second table of the front end come from the model bench, which runs its own block decks on the same cells. The crossed rows come from these commits:

| Benches | Commit |
|---|---|
| `ctle_pulse`, `rl`, `afe_cal`, model bench | d8c59eb |
| `ctle`, `ctle_dc` | a4ae7cd, which differs from d8c59eb only in the benches' slicer supply |
| `cm_window` | c8f0e33, and d8c59eb at fast_hot_low |
| `dac`, `pi` | c8f0e33 |
| `pi_step` | 73bd159, and d1dd064 in its own column |
| `slicer`, `supply` | 54bea96 |
| `demux` | d020f1a |

Between those commits and c8f0e33 the slicer, supply and demultiplexer benches and their cells did not change, except that multiplied devices gained a `mult` parameter, which only scales mismatch. The CTLE changed twice after c8f0e33: 46189a7 doubled CS and put MIM across the eye nodes, and d8c59eb halved the length of the tail units and lengthened RS by 2%. The front-end rows of the locked corners were run on the same commits as the crossed ones. The other locked rows are copied from the block notes as committed at c8f0e33. Some of those notes were written on earlier versions of their blocks, so a small difference between a locked and a crossed row can also come from a change to the block.

### Front end

| Corner | L = h0 (mV) | h1/h0, 1/8 UI early | h1/h0 at the peak | Worst h1/h0 over the span | h1/h0 at the trained phase (model) | DC gain (dB) | Gain at 1 GHz over DC (dB) |
|---|---|---|---|---|---|---|---|
| Budget | | | | | within ±0.10 | -3 to +1 | |
| typical | 276.0 | +0.018 | -0.018 | +0.113 | +0.002 | -1.59 | 6.70 |
| slow | 316.0 | +0.067 | +0.006 | +0.164 | +0.042 | -1.66 | 6.46 |
| slow_cold | 318.0 | +0.022 | -0.026 | +0.114 | +0.007 | -1.38 | 7.08 |
| fast | 236.1 | +0.024 | +0.018 | +0.111 | +0.020 | -1.29 | 6.25 |
| fast_hot_low | 220.8 | +0.055 | +0.024 | +0.152 | +0.041 | -2.22 | 5.70 |
| fast_hot_low_rc_high | 291.3 | +0.083 | +0.024 | +0.175 | +0.059 | -2.02 | 5.97 |
| fast_cold_rc_high | 324.0 | +0.015 | -0.024 | +0.115 | -0.001 | -1.10 | 7.14 |
| slow_cold_rc_low | 236.2 | +0.014 | -0.004 | +0.109 | +0.005 | -1.54 | 6.45 |
| slow_hot_rc_low | 239.2 | +0.032 | 0.000 | +0.137 | +0.015 | -1.85 | 6.20 |
| typical_rc_low | 232.9 | +0.027 | +0.006 | +0.128 | +0.011 | -1.69 | 6.26 |
| typical_rc_high | 313.7 | +0.038 | -0.013 | +0.133 | +0.008 | -1.51 | 6.83 |

The h0 and h1/h0 columns come from `ctle_pulse` and the gains from `ctle`. The span is every phase where h0 is within 10% of its peak. The trained phase is the one that the model's logic chose with the aggressors at zero delay, from its own pulse deck at that corner. The rule applies there, and the span figure is kept only as a bound. It lies above 0.10 at every corner since 46189a7, always on the early side of the peak (`doc/failures/crossed-ctle-equalization-hot.md`).

The model bench (`rxbench model --corner NAME` in a clean export of d8c59eb, with the corner files of `benches/corners/` and `benches/corners/crossed/`) trained without a lock loss at every corner. It predates bdddeef, after which the model measures its pulses with the slicers clocked, so its eyes and cursors will move with that change. Its eyes are noise free over 4,094 symbols, and the ppm runs count errors over 10⁶ symbols at each sign with the aggressors at the worst delay.

| Corner | Trained code | Quiet eye (mV) | Eye, aggressors at worst delay (mV) | Worst delay (ps) | ppm symbol errors | ppm lock losses | CTLE noise (µV rms) |
|---|---|---|---|---|---|---|---|
| typical | 11 | 148.6 | 73.7 | 250.0 | 0 | 0 | 464 |
| slow | 4 | 118.8 | 52.4 | 289.1 | 0 | 0 | 489 |
| slow_cold | 2 | 152.3 | 74.7 | 250.0 | 0 | 0 | 403 |
| fast | 49 | 128.0 | 48.7 | 226.6 | 0 | 0 | 458 |
| fast_hot_low | 12 | 111.6 | 50.6 | 250.0 | 0 | 0 | 483 |
| fast_hot_low_rc_high | 14 | 109.8 | 47.9 | 289.1 | 0 | 0 | 476 |
| fast_cold_rc_high | 49 | 165.2 | 75.9 | 242.2 | 0 | 0 | 451 |
| slow_cold_rc_low | 2 | 133.0 | 61.0 | 234.4 | 0 | 0 | 407 |
| slow_hot_rc_low | 3 | 131.7 | 66.8 | 250.0 | 0 | 0 | 492 |
| typical_rc_low | 11 | 132.5 | 61.1 | 250.0 | 0 | 0 | 464 |
| typical_rc_high | 12 | 152.8 | 77.6 | 265.6 | 0 | 0 | 459 |

| Corner | Pair Vds - Vdsat (mV) | Tail Vds - Vdsat (mV) | Eye-node common mode (V) | cmref error (mV) | Window room (mV) | Return loss (dB) | CTLE supply (mA) |
|---|---|---|---|---|---|---|---|
| Budget | ≥ 50 | ≥ 50 | | | | ≥ 10 (budget 15) | |
| typical | 136 | 154 | 1.255 | -1.1 | 172 | 26.9 | 3.05 |
| slow | 74 | 96 | 1.181 | 1.0 | 173 | 19.5 | 2.47 |
| slow_cold | 142 | 86 | 1.237 | -4.6 | 140 | 22.5 | 2.40 |
| fast | 200 | 233 | 1.319 | -2.2 | 182 | 20.7 | 3.83 |
| fast_hot_low | 75 | 120 | 1.186 | -1.2 | 170 | 23.9 | 3.24 |
| fast_hot_low_rc_high | 86 | 159 | 1.170 | 0.6 | 167 | 19.5 | 2.51 |
| fast_cold_rc_high | 207 | 259 | 1.308 | -0.8 | 179 | 22.8 | 2.93 |
| slow_cold_rc_low | 132 | 61 | 1.249 | -6.0 | 121 | 20.4 | 3.12 |
| slow_hot_rc_low | 59 | 59 | 1.198 | -0.8 | 149 | 23.4 | 3.18 |
| typical_rc_low | 129 | 135 | 1.262 | -2.0 | 161 | 21.5 | 3.52 |
| typical_rc_high | 141 | 168 | 1.249 | -0.5 | 179 | 21.5 | 2.72 |

The margins are the worst over ±400 mV at the pads (`ctle_dc`), and the common mode, the cmref error and the supply of the CTLE, its bias and iref are taken with the pads at rest (`ctle_dc` and `ctle`). The window room is the distance from that common mode to the nearer threshold of `cm_window`. We took the thresholds from the runs on c8f0e33, because they do not depend on the CTLE (at fast_hot_low they were the same to 0.1 mV on 19da234 and d8c59eb), so the room is good to about 1 mV. On c8f0e33 cm_ok was high at the working point, low with pd high and low at a cold start at every crossed corner, and it rose 58 to 71 ns after pd was released. On d8c59eb at fast_hot_low it behaved the same and rose after 44 ns, against 58 ns on 19da234, most likely because the shorter tail units load the tail reference with half the gate area. `afe_cal` left 0.05 to 0.09 mV at the eye nodes in calibration with live data.

Before d8c59eb the tail under the low gate kept only 22 mV at slow_hot_rc_low and 31 mV at slow_cold_rc_low (19da234, schematic). The other front-end figures moved little with the change. These are the figures of 19da234 that moved most:

| Corner | L = h0 (mV) | h1/h0 at the peak | Worst h1/h0 over the span | DC gain (dB) | Gain at 1 GHz over DC (dB) | Tail Vds - Vdsat (mV) | cmref error (mV) |
|---|---|---|---|---|---|---|---|
| typical | 277.4 | -0.020 | +0.113 | -1.58 | 6.74 | 120 | -0.6 |
| slow | 318.2 | +0.003 | +0.170 | -1.60 | 6.43 | 62 | 0.8 |
| slow_cold | 321.7 | -0.029 | +0.113 | -1.33 | 7.13 | 59 | -3.2 |
| fast | 236.4 | +0.014 | +0.105 | -1.34 | 6.33 | 200 | -1.2 |
| fast_hot_low | 222.4 | +0.021 | +0.153 | -2.21 | 5.75 | 82 | -1.0 |
| fast_hot_low_rc_high | 292.0 | +0.024 | +0.178 | -2.03 | 5.99 | 126 | 0.7 |
| fast_cold_rc_high | 324.4 | -0.028 | +0.110 | -1.15 | 7.23 | 230 | 0.0 |
| slow_cold_rc_low | 240.9 | -0.011 | +0.105 | -1.47 | 6.57 | 31 | -4.8 |
| slow_hot_rc_low | 243.4 | -0.002 | +0.127 | -1.74 | 6.22 | 22 | -1.2 |
| typical_rc_low | 234.6 | +0.001 | +0.109 | -1.68 | 6.32 | 99 | -1.5 |
| typical_rc_high | 314.8 | -0.014 | +0.133 | -1.51 | 6.86 | 136 | 0.0 |

### Slicer

| Corner | Trim range (mV) | Trim LSB (mV) | Decision time (ps) | Power (µW) |
|---|---|---|---|---|
| Budget | ±45 (±60 at typical) | ≤ 3 | ≤ 300 at slow | |
| typical | +74.1, -74.0 | 2.39 | 215 | 466 |
| slow | +68.4, -68.2 | 2.20 | 285 | 457 |
| slow_cold | +49.8, -49.7 | 1.61 | 274 | 413 |
| fast | +83.6, -83.5 | 2.69 | 156 | 481 |
| fast_hot_low | +82.4, -82.2 | 2.65 | 215 | 450 |
| fast_hot_low_rc_high | +82.4, -82.2 | 2.65 | 215 | 450 |
| fast_cold_rc_high | +83.9, -83.5 | 2.70 | 156 | 481 |
| slow_cold_rc_low | +49.8, -49.7 | 1.61 | 274 | 413 |
| slow_hot_rc_low | +68.4, -68.2 | 2.20 | 285 | 457 |
| typical_rc_low | +74.1, -74.0 | 2.39 | 215 | 466 |
| typical_rc_high | +74.1, -74.0 | 2.39 | 215 | 466 |

The slicer holds no res_high_po or MIM, so the two fast_hot_low corners give the same figures.

### DAC

| Corner | LSB (mV) | Full scale (mV) | 1.2 L (mV) | Top headroom (mV) | Supply (µA) |
|---|---|---|---|---|---|
| Budget | 14 to 16 at typical | ≥ 1.2 L | | ≥ 200 | |
| typical | 14.11 | 437.4 | 331.2 | 327 | 36.8 |
| slow | 15.63 | 484.6 | 379.2 | 280 | 34.6 |
| slow_cold | 12.77 | 395.9 | 381.6 | 285 | 30.1 |
| fast | 12.19 | 377.8 | 283.3 | 386 | 37.7 |
| fast_hot_low | 12.68 | 393.0 | 265.0 | 322 | 37.9 |
| fast_hot_low_rc_high | 16.22 | 502.8 | 349.6 | 280 | 36.8 |
| fast_cold_rc_high | 15.88 | 492.4 | 388.8 | 340 | 37.2 |
| slow_cold_rc_low | 11.73 | 363.7 | 283.4 | 290 | 36.5 |
| slow_hot_rc_low | 12.38 | 383.8 | 287.0 | 314 | 36.2 |
| typical_rc_low | 12.24 | 379.6 | 279.5 | 348 | 37.2 |
| typical_rc_high | 15.82 | 490.4 | 376.4 | 306 | 36.4 |

L is h0 of `ctle_pulse` at the same corner on d8c59eb, and the other columns are from c8f0e33. The DAC's mid tap sits on cmref, which moved by -8 to +4 mV between the two commits, so the top headroom moves by as much the other way. The locked slow_cold row predates the reference pass gate of d277494, which brought the crossed slow_cold_rc_low supply current from 30.6 µA (54bea96) to 36.5 µA. INL, DNL and the mid error stay below 0.001 LSB at every crossed corner.

### Interpolator

The slice changed twice more after c8f0e33. d1dd064 brought select latches with clocked feedback, a slower ramp return and smaller end units, and 73bd159 the overlap gate on buffered copies of the selects and the join and leave windows of the end units. `benches/pi_step.sp` also gained 26 launches of 16 to 15 and 15 to 16, every 5 ps around the end of the slow_cold latch pulse. `pi_step` was rerun on both slices at every crossed corner, and `pi` on neither.

| Corner | `pi_step` on d1dd064, worst excess (steps) | `pi_step` on 73bd159 with the fine launches, worst excess (steps) |
|---|---|---|
| Budget | every judged step settles, excess ≤ 1 step | |
| fast_hot_low | fails: the last step of every quadrant is 7.0 to 7.1 ps | 0.09 |
| fast_hot_low_rc_high | fails: the last step of every quadrant is 7.8 ps | 0.14 |
| fast_cold_rc_high | 0.29 | 0.25 |
| slow_cold_rc_low | 0.44 | 0.23 |
| slow_hot_rc_low | 0.51 | 0.26 |
| typical_rc_low | 0.88 | 0.05 |
| typical_rc_high | 0.96 | 0.12 |

On the slice of c8f0e33 before it, `pi` gave these, and `pi_step` failed at six of the seven crossings and at typical (three to five judged steps into a quadrant-boundary code moved the phase by 0.6 to 7.7 ps).

| Corner | Mean step (ps) | INL (steps) | DNL (steps) | Duty cycle error (%) | Buffer edge (ps) |
|---|---|---|---|---|---|
| Budget | | ±1 | ±0.5 | | 50 (target) |
| fast_hot_low | 15.73 | 0.72 | 0.41 | 3.4 | 52 |
| fast_hot_low_rc_high | 15.72 | 0.76 | 0.38 | 4.0 | 52 |
| fast_cold_rc_high | 15.66 | 0.59 | 0.19 | 1.4 | 38 |
| slow_cold_rc_low | 15.70 | 0.60 | 0.31 | 7.8 | 56 |
| slow_hot_rc_low | 15.73 | 0.43 | 0.49 | 2.8 | 59 |
| typical_rc_low | 15.68 | 0.23 | 0.22 | 2.3 | 47 |
| typical_rc_high | 15.66 | 0.19 | 0.18 | 1.9 | 47 |

The interpolator note (`doc/blocks/pi.md`) gives the locked corners on 73bd159.

### Demultiplexer

| Corner | Bit errors | Setup (ps) | Hold (ps) | Inner margin (ps) | Power (µW) |
|---|---|---|---|---|---|
| Budget | 0 | ≥ 1000 | ≥ 1000 | | |
| typical | 0 of 320 | 1642 | 1665 | 118 | 1368 |
| slow_cold | 0 of 320 | 1659 | 1653 | 162 | 1198 |
| fast | 0 of 320 | 1619 | 1672 | 92 | 1482 |
| fast_hot_low | 0 of 320 | 1656 | 1659 | 108 | 1306 |
| fast_hot_low_rc_high | 0 of 320 | 1656 | 1659 | 108 | 1306 |
| fast_cold_rc_high | 0 of 320 | 1619 | 1672 | 92 | 1482 |
| slow_cold_rc_low | 0 of 320 | 1659 | 1653 | 162 | 1198 |
| slow_hot_rc_low | 0 of 320 | 1670 | 1658 | 157 | 1272 |
| typical_rc_low | 0 of 320 | 1642 | 1665 | 118 | 1368 |
| typical_rc_high | 0 of 320 | 1642 | 1665 | 118 | 1368 |

The demultiplexer has no passives either, so the two fast_hot_low corners agree. The block note gives no slow row for the present bench.

### Supply

| Corner | Ripple (mV) | Peak impedance (Ω) | Q |
|---|---|---|---|
| Budget | ≤ 30 | | |
| typical | 21.3 | 3.60 | 0.60 |
| slow | 19.7 | 3.97 | 0.70 |
| slow_cold | 18.5 | 3.92 | 0.69 |
| fast | 19.8 | 3.46 | 0.60 |
| fast_hot_low | 18.1 | 3.49 | 0.58 |
| fast_hot_low_rc_high | 20.7 | 3.94 | 0.69 |
| fast_cold_rc_high | 22.6 | 3.84 | 0.67 |
| slow_cold_rc_low | 16.7 | 3.52 | 0.61 |
| slow_hot_rc_low | 17.8 | 3.51 | 0.59 |
| typical_rc_low | 19.8 | 3.45 | 0.59 |
| typical_rc_high | 22.5 | 3.98 | 0.70 |

### CPU time

| Bench | CPU-seconds, seven corners | Shortest and longest run |
|---|---|---|
| `ctle_pulse` | 385 | 20, 179 |
| `ctle_dc` | 32 | 3, 9 |
| `ctle` | 32 | 3, 13 |
| `cm_window` | 482 | 55, 92 |
| `afe_cal` | 481 | 57, 74 |
| `rl` | 19 | 2, 4 |
| `slicer` | 172 | 21, 28 |
| `dac` | 297 | 27, 77 |
| `pi` | 1819 | 216, 303 |
| `pi_step` | 2637 | 327, 431 |
| `demux` | 2009 | 257, 349 |
| `supply` | 2535 | 328, 416 |
| model bench | 2374 | 288, 386 |
| All | 13,274 | |

These are user and system seconds of one thread a run, for the runs whose figures are given above. The front-end runs of d8c59eb and a4ae7cd ran in the sign-off's simulator mode on a machine whose eight cores were all busy, and the longest `ctle_pulse` run (fast_cold_rc_high) was the first one started. In that mode `cm_window` took 431 CPU-seconds at fast_hot_low on d8c59eb and 598 on 19da234, against 55 to 92 before, and two runs at other corners were stopped after 7 and 20 CPU-minutes. With the front-end and DAC runs on earlier commits that were later repeated, every crossed run up to c8f0e33 took 13,039 CPU-seconds, and the extra `ctle_pulse` runs and `pi_step` at typical about 540 more. The reruns for d8c59eb and a4ae7cd took about 3,050, 1,620 of them in the two stopped runs, and the model bench at the four locked corners took 1,333.

## Failures and misses

No run above misses a budget at a crossed corner on its latest commit. These missed one earlier and are now met:

- `pi_step` failed at fast_hot_low and fast_hot_low_rc_high on d1dd064, because the last step of every quadrant was 7.0 to 7.8 ps, a DNL of 0.50 to 0.55 step. The three-input gate that starts the latch pulse sat on both select nodes and slowed the later selected phase's ramp by 2 to 3 ps, and at a quadrant boundary that lag came off the last step (`doc/failures/pi-overlap-gate-load.md`). Since 477d965 the gate reads buffered copies of the selects, and the last step is 9.5 to 10.0 ps there. On c8f0e33 the bench had failed at six crossings and at typical for another reason, a select latch left half written and a reference edge that had not settled, both mended in d1dd064.

- The CTLE tail under the low gate kept only 22 mV of Vds - Vdsat at slow_hot_rc_low and 31 mV at slow_cold_rc_low, against 50 mV (`ctle_dc`). The tail reference sets the current as (vdd - vgs)/rg, with rg a 12 kΩ res_high_po, so with low passives the tails carry about 25% more current than at the locked ss corners, and no locked corner pairs ss with low passives. Since d8c59eb the tail units are 4/0.5 instead of 4/1, at the same count and current, and the tails keep 59 and 61 mV there. The tails' noise power at the eye nodes rose by about 17%, so the front end's output noise rose by 3 to 5% (`doc/failures/crossed-ctle-tail-headroom.md`).
- The CTLE under-equalized at fast_hot_low, with a worst h1/h0 of +0.132 over the span on c8f0e33, because the hot ff pair loses about 40% of its gm. On the present CTLE the ratio at that corner is +0.024 at the peak, +0.055 at 1/8 UI early and +0.041 at the trained phase of the model. No change to the CTLE was needed for it. The span figure still exceeds 0.10 there (+0.152), as it does at every locked corner since 46189a7 (`doc/failures/crossed-ctle-equalization-hot.md`).

These meet their budgets with little to spare, or miss a target that is not a budget:

- The interpolator DNL was 0.49 step at slow_hot_rc_low on c8f0e33, against ±0.5, and `pi` was not rerun at the crossings on d1dd064 or 73bd159.
- The pair and the tail both keep 59 mV at slow_hot_rc_low. At fast_hot_low_rc_high, h1/h0 is +0.083 at 1/8 UI early and +0.059 at the trained phase, and the cascode, which has no budget, keeps 54 mV.
- With tt transistors, L moves from 233 mV (passives low) to 314 mV (passives high), because the zero and with it the pulse peak follow the RC product. The DAC step moves the same way, so full scale stays above 1.2 L, but L at typical_rc_low lies below the 250 to 320 mV that the budget sets at typical.
- The clock buffer edge is 52 to 59 ps at fast_hot_low, fast_hot_low_rc_high, slow_cold_rc_low and slow_hot_rc_low, over the 50 ps target.
- The working common mode sits only 121 mV below the upper `cm_window` threshold at slow_cold_rc_low, against at least 140 mV at the locked corners.
- In power-down at ff and 125 °C, `cm_window` draws 0.65 µA (the front-end note gives under 0.15 µA at the locked corners) and the interpolator slice and buffer take 19 µW (under 1 µW at the other crossed corners). Both are leakage.
- cmref is 6.0 mV below the eye-node common mode at slow_cold_rc_low, against at most 4.6 mV at the locked corners. The shorter tail units added about 1.3 mV of this at the cold corners.

The slicer, the DAC, the demultiplexer and the supply network meet every budget at every crossed corner, and so do the front end's headroom, DC gain, common mode, window and return loss.

## Not run

- Resistors and capacitors at opposite corners (the kit's `res_high__cap_low` and `res_low__cap_high`). Every locked and crossed corner moves them together.
- ss at 1.89 V, and ff at 1.89 V and 125 °C except for the `ctle_pulse` run of the equalization note on c8f0e33.
- The lane, the offset bench, `dac_settle`, `dac_kick`, the channel benches and any mismatch run at a crossed corner. The model bench ran there on d8c59eb.
- The locked corners outside the front end, whose rows above are the block notes' figures. The exceptions are `pi_step` at typical on c8f0e33, named in the list above, and the CTLE benches.
