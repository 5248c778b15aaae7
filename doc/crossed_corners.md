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

Every figure below is a schematic-level ngspice simulation with estimated wire loads, one run a bench and corner, and none comes from the model. The crossed rows come from these commits:

| Benches | Commit |
|---|---|
| `ctle_pulse`, `ctle_dc`, `ctle`, `cm_window`, `afe_cal`, `rl`, `dac`, `pi`, `pi_step` | c8f0e33 |
| `slicer`, `supply` | 54bea96 |
| `demux` | d020f1a |

Between those commits and c8f0e33 the slicer, supply and demultiplexer benches and their cells did not change, except that multiplied devices gained a `mult` parameter, which only scales mismatch. The locked rows are copied from the block notes as committed at c8f0e33 and were not rerun here. Some of those notes were written on earlier versions of their blocks, so a small difference between a locked and a crossed row can also come from a change to the block.

### Front end

| Corner | L = h0 (mV) | h1/h0 at the peak | Worst h1/h0 | DC gain (dB) | Gain at 1 GHz over DC (dB) |
|---|---|---|---|---|---|
| Budget | | | within ±0.10 | -3 to +1 | |
| typical | 265.4 | -0.044 | -0.044 | -1.58 | 7.07 |
| slow | 316.9 | -0.070 | -0.075 | -1.60 | 8.16 |
| slow_cold | 317.8 | -0.097 | -0.097 | -1.33 | 8.31 |
| fast | 223.6 | 0.006 | 0.095 | -1.34 | 5.61 |
| fast_hot_low | 206.9 | 0.041 | 0.132 | -2.21 | 5.62 |
| fast_hot_low_rc_high | 284.9 | -0.034 | 0.077 | -2.03 | 7.47 |
| fast_cold_rc_high | 315.4 | -0.088 | -0.088 | -1.16 | 7.84 |
| slow_cold_rc_low | 230.7 | -0.025 | 0.066 | -1.47 | 6.31 |
| slow_hot_rc_low | 230.8 | -0.001 | 0.084 | -1.74 | 6.34 |
| typical_rc_low | 221.7 | 0.001 | 0.094 | -1.68 | 5.97 |
| typical_rc_high | 308.0 | -0.077 | -0.077 | -1.51 | 8.01 |

The worst h1/h0 is taken over every phase where h0 is within 10% of its peak (`ctle_pulse`), and the gains come from `ctle`.

| Corner | Pair Vds - Vdsat (mV) | Tail Vds - Vdsat (mV) | Eye-node common mode (V) | cmref error (mV) | Window room (mV) | Return loss (dB) |
|---|---|---|---|---|---|---|
| Budget | ≥ 50 | ≥ 50 | | | | ≥ 10 (budget 15) |
| typical | 136 | 120 | 1.256 | -0.6 | 171 | 27.1 |
| slow | 75 | 62 | 1.187 | 0.8 | 167 | 19.6 |
| slow_cold | 142 | 59 | 1.232 | -3.3 | 145 | 22.7 |
| fast | 200 | 199 | 1.317 | -1.1 | 184 | 20.7 |
| fast_hot_low | 76 | 82 | 1.193 | -0.9 | 163 | 23.9 |
| fast_hot_low_rc_high | 87 | 126 | 1.176 | 0.7 | 161 | 19.6 |
| fast_cold_rc_high | 207 | 229 | 1.304 | 0.1 | 183 | 22.9 |
| slow_cold_rc_low | 131 | 31 | 1.245 | -4.8 | 125 | 20.4 |
| slow_hot_rc_low | 61 | 22 | 1.205 | -1.2 | 142 | 23.4 |
| typical_rc_low | 130 | 99 | 1.264 | -1.5 | 159 | 21.5 |
| typical_rc_high | 141 | 136 | 1.249 | 0.0 | 179 | 21.7 |

The margins are the worst over ±400 mV at the pads (`ctle_dc`), the common mode and cmref error are taken with the pads at rest (`ctle_dc` and `ctle`), and the window room is the distance from the working common mode to the nearer threshold of `cm_window`. cm_ok was high at the working point, low with pd high and low at a cold start at every crossed corner, and it rose 58 to 71 ns after pd was released. `afe_cal` left 0.12 to 0.20 mV at the eye nodes in calibration with live data.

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
| typical | 14.11 | 437.4 | 318.5 | 327 | 36.8 |
| slow | 15.63 | 484.6 | 380.3 | 280 | 34.6 |
| slow_cold | 12.77 | 395.9 | 381.4 | 285 | 30.1 |
| fast | 12.19 | 377.8 | 268.3 | 386 | 37.7 |
| fast_hot_low | 12.68 | 393.0 | 248.3 | 322 | 37.9 |
| fast_hot_low_rc_high | 16.22 | 502.8 | 341.8 | 280 | 36.8 |
| fast_cold_rc_high | 15.88 | 492.4 | 378.4 | 340 | 37.2 |
| slow_cold_rc_low | 11.73 | 363.7 | 276.8 | 290 | 36.5 |
| slow_hot_rc_low | 12.38 | 383.8 | 277.0 | 314 | 36.2 |
| typical_rc_low | 12.24 | 379.6 | 266.1 | 348 | 37.2 |
| typical_rc_high | 15.82 | 490.4 | 369.6 | 306 | 36.4 |

L is h0 of `ctle_pulse` at the same corner. The locked slow_cold row predates the reference pass gate of d277494, which brought the crossed slow_cold_rc_low supply current from 30.6 µA (54bea96) to 36.5 µA. INL, DNL and the mid error stay below 0.001 LSB at every crossed corner.

### Interpolator

| Corner | Mean step (ps) | INL (steps) | DNL (steps) | Duty cycle error (%) | Buffer edge (ps) | Code steps (`pi_step`) |
|---|---|---|---|---|---|---|
| Budget | | ±1 | ±0.5 | | 50 (target) | excess ≤ 1 step |
| fast_hot_low | 15.73 | 0.72 | 0.41 | 3.4 | 52 | 5 steps fail |
| fast_hot_low_rc_high | 15.72 | 0.76 | 0.38 | 4.0 | 52 | 5 steps fail |
| fast_cold_rc_high | 15.66 | 0.59 | 0.19 | 1.4 | 38 | excess 0.36 |
| slow_cold_rc_low | 15.70 | 0.60 | 0.31 | 7.8 | 56 | 5 steps fail |
| slow_hot_rc_low | 15.73 | 0.43 | 0.49 | 2.8 | 59 | 3 steps fail |
| typical_rc_low | 15.68 | 0.23 | 0.22 | 2.3 | 47 | 5 steps fail |
| typical_rc_high | 15.66 | 0.19 | 0.18 | 1.9 | 47 | 5 steps fail |

The committed interpolator note gives its corner figures for the slice before c6f7afb, so no locked rows are set beside these.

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
| `ctle_pulse` | 276 | 23, 63 |
| `ctle_dc` | 89 | 11, 16 |
| `ctle` | 94 | 12, 15 |
| `cm_window` | 482 | 55, 92 |
| `afe_cal` | 450 | 55, 74 |
| `rl` | 93 | 11, 15 |
| `slicer` | 172 | 21, 28 |
| `dac` | 297 | 27, 77 |
| `pi` | 1819 | 216, 303 |
| `pi_step` | 2637 | 327, 431 |
| `demux` | 2009 | 257, 349 |
| `supply` | 2535 | 328, 416 |
| All | 10,955 | |

These are user and system seconds of one thread a run, for the runs whose figures are given above. With the front-end and DAC runs on earlier commits that were later repeated, every crossed run took 13,039 CPU-seconds in all. The extra `ctle_pulse` runs and `pi_step` at typical took about 540 more.

## Failures and misses

These miss a budget at a crossed corner:

1. The CTLE tail under the low gate keeps only 22 mV of Vds - Vdsat at slow_hot_rc_low and 31 mV at slow_cold_rc_low, against 50 mV (`ctle_dc`). The tail reference sets its current as (vdd - vgs)/rg, with rg a 12 kΩ res_high_po, so with low passives the tails carry about 30% more current than at the locked ss corners (1.43 against 1.11 mA a side), which raises Vdsat and lowers the tail node. The locked corners never pair ss with low passives. The details are in `doc/failures/crossed-ctle-tail-headroom.md`.
2. The CTLE under-equalizes at fast_hot_low, with a worst h1/h0 of +0.132 against ±0.10 (`ctle_pulse`). Two extra runs show that temperature causes it, not supply (ff at 1.89 V and 125 °C gives +0.136, ff at 1.71 V and -40 °C gives +0.086). Hot, the ff pair loses about 40% of its gm, so there is less boost above the zero. slow_hot_rc_low has the same gm·RS/2 and passes at +0.084, so part of the cause is still unknown (`doc/failures/crossed-ctle-equalization-hot.md`).
3. `pi_step` fails at six of the seven crossed corners, because three to five judged steps move the phase by 0.6 to 7.7 ps instead of one step. Every failed step enters a quadrant-boundary code (31 to 32, 47 to 48 or 63 to 0), and the same launch times (256.1, 303.0, 312.4, 359.3 and 368.6 ns) recur at most corners. We ran the same bench at typical on the same commit, and it fails at the same five launch times (moves of 3.8 to 5.2 ps), so the failure is not caused by the crossings. Only fast_cold_rc_high passes, with an excess of 0.36 step.

These meet their budgets with little to spare, or miss a target that is not a budget:

- The interpolator DNL is 0.49 step at slow_hot_rc_low, against ±0.5.
- The worst h1/h0 is +0.094 at typical_rc_low, and the pair keeps 61 mV at slow_hot_rc_low.
- With tt transistors, L moves from 222 mV (passives low) to 308 mV (passives high), because the zero and with it the pulse peak follow the RC product. The DAC step moves the same way, so full scale stays above 1.2 L, but L at typical_rc_low lies below the 250 to 320 mV that the budget sets at typical.
- The clock buffer edge is 52 to 59 ps at fast_hot_low, fast_hot_low_rc_high, slow_cold_rc_low and slow_hot_rc_low, over the 50 ps target.
- The working common mode sits only 125 mV below the upper `cm_window` threshold at slow_cold_rc_low, against at least 145 mV at the locked corners.
- In power-down at ff and 125 °C, `cm_window` draws 0.65 µA (the front-end note gives under 0.15 µA at the locked corners) and the interpolator slice and buffer take 19 µW (under 1 µW at the other crossed corners). Both are leakage.
- cmref is 4.8 mV below the eye-node common mode at slow_cold_rc_low, against at most 3.3 mV at the locked corners.

The slicer, the DAC, the demultiplexer and the supply network meet every budget at every crossed corner, and so do the front end's DC gain, common mode, window and return loss.

## Not run

- Resistors and capacitors at opposite corners (the kit's `res_high__cap_low` and `res_low__cap_high`). Every locked and crossed corner moves them together.
- ss at 1.89 V, and ff at 1.89 V and 125 °C except for the one `ctle_pulse` run above.
- The lane, the model, the offset bench, `dac_settle`, `dac_kick`, the channel benches and any mismatch run at a crossed corner.
- The locked corners, whose rows above are the block notes' figures. The one exception is `pi_step` at typical, named in the list above.
