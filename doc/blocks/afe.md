# Analog front end

The front end takes the AC-coupled pads to the eye nodes that feed all eight slicers. It is five subcircuits: `esd` on each pad, the 100 Ω termination `term`, its centre tap `vcm`, the CTLE `ctle` and its bias `ctle_bias`. The last four make up `afe`, the cell that is drawn in Magic (section Layout). The lane and every bench place one `esd` on each pad and one `afe`, never the four cells by name, because ngspice keeps the first definition of a subcircuit and a bench that placed `ctle` itself would go on simulating its schematic once the drawn afe arrives. A sixth cell, `cm_window`, sits on the eye nodes and tells the logic when their common mode has settled. Every figure below comes from schematic-level ngspice runs with junction areas and estimated wire loads, except in the section Layout, which says for each figure whether it is schematic or extracted.

## Design

### Pads, termination and centre tap

Each pad has two kit ESD diodes, 26 × 2 µm each (`sky130_fd_pr__diode_pw2nd_05v5_esd` to vss and `sky130_fd_pr__diode_pd2nw_05v5_esd` to vdd). At a 1.2 V pad they add 72 fF and 52 fF at typical. A 76 fF wire estimate for the pad metal brings the pad to the 200 fF of the channel model. The plain `_05v5` diodes must not be used here (see `doc/failures/afe-esd-diode-rs.md`).

The termination is six 300 Ω res_high_po strips per side, 5.73 µm wide so that each poly head is only 59 Ω. One side measures 50.0 Ω at typical, 59.3 Ω at slow and 42.0 Ω at fast, and this spread, not the pad capacitance, sets the worst return loss at slow and fast.

The centre tap is seven equal 980 Ω strips (2.85 × 7.355 µm), two above the output and five below, so it sits at exactly 5/7 of vdd (1.286 V at typical, 1.221 V at 1.71 V). Its Thevenin resistance is 1.4 kΩ, as before, so the coupling capacitors still charge with a 0.29 ms time constant, and it draws 0.26 mA (0.47 mW). It has no power-down. A 20 pF MIM decap (12 plates of 28.7 × 28.7 µm, drawn as a 6 × 2 array) holds it to 8 Ω at 1 GHz. The differential return loss does not depend on this decap, because a balanced signal puts no current into the centre tap. The decap only sets the common-mode match.

The level 5/7 comes from the headroom of the CTLE. At 2/3 of vdd, a ±400 mV differential at the pads took the tail under the low gate 33 to 50 mV into triode at slow_cold and slow. A higher vcm helps the tails but lifts the sources of the pair, whose drains are held by the cascodes at vdd minus a cascode vgs. At 0.8 of vdd the gates would sit 147 mV higher than at 5/7 at 1.71 V, while the high-side pair device has only 75 mV to spare at slow. The details are in `doc/failures/afe-ctle-headroom.md`.

### CTLE

The CTLE is one nfet_01v8 pair (80 µm / 0.15 µm) with split tails. Each pad reaches its gate through a 214 Ω res_high_po strip (5.73 × 2.5 µm), after the termination, and two 3 × 3 µm MIM plates sit across the gates, one each way round. With the gate capacitance they make a pole near 4.3 GHz. The degeneration RS (740 Ω at typical) and CS (0.61 pF, 17.3 × 17.3 µm) sit between the two sources. The loads are two 800 Ω strips per side, 401 Ω in all. Each side carries 1.36 mA at typical, so the eye nodes sit 0.54 V below vdd. With gm near 15.6 mS, gm·RS/2 is about 5.5 and the DC gain is -1.6 dB. Two MIM plates of 5 × 5 µm sit across the eye nodes, one each way round, so that both nodes see the same bottom plate. In differential mode they add about 0.21 pF a side to the eye nodes.

We set RS, CS, the output pole and the gate pole from the eyes at the eye nodes with both aggressors running, not from a peaking figure. The first cut (850 Ω and 0.67 pF, 9.7 dB of peaking) over-equalized this channel (design review, case E1). The second (700 Ω and 0.30 pF, no output capacitor) met the h1/h0 rule on the channel alone, but its gain peaked at 2 to 3 GHz, where only crosstalk is left, and the eye at the worst aggressor delay was -13 to 40 mV (failure note "Crosstalk closed the eye behind a wide CTLE"). The third (0.60 pF and 5.6 µm output plates, no gate pole) left 38 to 72 mV at the worst delay and 21 to 57 mV at the worst aggressor alignment. The zero now sits near 370 MHz and the gain peaks near Nyquist. The gate pole cuts it above 3 GHz, and the output plates are smaller than before so that slow keeps its gain at 1 to 2 GHz. From the pads to the eye nodes at typical the gain is 5.9 dB at 1 GHz, 4.5 dB at 2 GHz, -1.7 dB at 4 GHz and -11.7 dB at 8 GHz, against 5.1, 4.0, 0.0 and -5.7 dB with the third cut (the circuit of `benches/ctle.sp`, read at each frequency, schematic). The zero, the output pole and the gate pole are all RC products of the same res_high_po and MIM, so they move together over the corners. The rule is that h1 stays within ±10% of h0 at the phase that the logic trains. The gate-pole section below gives the eyes and cursors at that phase.

The tails are not copies of nbias. A copy of the fixed 20 µA reference drops I·R across a res_high_po load, and R moves by -16% to +20% over the corners, so the common mode would wander by more than the DAC headroom allows (`doc/failures/afe-ctle-cm-corners.md`). Instead, a reference inside the CTLE passes (vdd - vgs)/rg through a 12 kΩ res_high_po into eight 4/0.5 units, and 128 equal units per side mirror it (1:16, 10 µA a unit). The load drop is then a resistor ratio times (vdd - vgs), and the eye-node common mode stays at 0.69 to 0.72 of vdd over the corners. The tail units were doubled in number against the first cut and later halved in length. With ±400 mV at the pads, the tail under the low gate then has a vdsat of 75 mV at slow_cold, 126 mV at slow and 138 mV at ss, 125 °C and low passives, where the current is about 25% higher than at slow (`doc/failures/crossed-ctle-tail-headroom.md`). We halved L rather than adding units, because more units put their drain area on the sources, where it adds to CS. The shorter tails have a lower output resistance, which sits across RS, so RS is 2% longer than before to keep the DC gain.

nbias still switches the CTLE. A detector (a 2/1 nfet on nbias against a 0.42/8 pfet pull-up) drives `det` high when ctle_bias pulls nbias to vss, which opens the pfet above rg and grounds the tail gates. In power-down the CTLE draws only leakage and its outputs rise to vdd.

For offset calibration, cal_en moves each tail from its signal-pair source to the source of a dummy pair (also 80 µm) whose gates sit at vcm and whose drains share the loads. The steering switches are 60 µm, so they drop only 25 mV at typical. A cascode (60 µm) sits between each signal-pair drain and its eye node, with its gate on the complement of cal_en. In calibration it turns off, so the pads reach the eye nodes only through an off device (`doc/failures/afe-cal-feedthrough.md`). In operation its gate is at vdd, so the pair's drain sits one cascode vgs below vdd (0.85 V at typical, 0.73 V at slow_cold). That is why the cascode is wider than before. The CTLE makes its own complement of cal_en.

`ctle` holds no eye-node wire estimate, because `rx_top` places 40 fF on each eye node. The AFE benches load the eye nodes as the lane does: eight slicer instances with their clocks low plus the same 40 fF of wire.

### Crosstalk

Both aggressors reach the eye nodes through the same front end as the data, so the front end can only choose which frequencies it passes. The ratio of crosstalk to data at any one frequency is set by the channel. At the eye nodes the far-end aggressor a (PRBS9) is 22 dB below the victim at 1 GHz and 15 dB below it at 2 GHz, while the near-end aggressor b (PRBS11) reaches the eye nodes at -33 to -39 dB of its open-circuit swing everywhere from 0.5 to 8 GHz, because its 40 ps edges never pass the channel's loss. These ratios come from AC runs from each transmitter to the eye nodes (the pulse deck of the model with AC sources, schematic).

We split each aggressor's eye-node pulse into frequency bands and took the peak-to-peak crosstalk that each band alone leaves at the phase of the best quiet eye, at its own worst delay. The bands do not add, but they show where the crosstalk sits. The figures are from the old front end (RS 700 Ω, CS 0.30 pF, no output capacitor) and the third cut (CS 0.60 pF, 5.6 µm output plates, no gate pole), at typical, schematic.

| Band (GHz) | a, old | b, old | a, third cut | b, third cut |
|---|---|---|---|---|
| 0 to 0.5 | 21.1 | 26.9 | 24.2 | 31.2 |
| 0.5 to 1 | 51.5 | 31.9 | 51.9 | 32.7 |
| 1 to 1.5 | 50.6 | 25.3 | 46.1 | 24.1 |
| 1.5 to 2 | 24.0 | 13.4 | 18.6 | 10.4 |
| 2 to 3 | 30.2 | 17.0 | 18.4 | 10.0 |
| 3 to 4 | 23.1 | 12.0 | 13.6 | 6.7 |
| above 4 | 5.6 | 13.0 | 2.9 | 6.8 |
| whole pulse | 66.3 | 54.4 | 62.6 | 44.8 |

The far-end aggressor dominates, and most of it lies between 0.5 and 1.5 GHz, inside the victim's own band. With the old front end each band from 1.5 to 4 GHz, where the CTLE had its most gain, still left 23 to 30 mV of it, and the third cut took these bands down by about 40%. The near-end aggressor is smaller and spread from DC to beyond 4 GHz. The slow_cold figures have the same shape and are 20 to 25% larger. With both aggressors at one delay the crosstalk was 116 mV peak-to-peak at typical and 136 mV at slow_cold, and 98 and 108 mV with the third cut.

The eyes below are evaluated as the model does it. The eye-node pulses of the victim and both aggressors come from the model's pulse deck at each corner. The Verilated logic trains on the model, the aggressor delay is swept over one UI in steps of 1/64 UI, training is repeated at the worst delay, and the worst of the three vertical eyes is taken over 4,094 symbols, noise free. The slicer, DAC and interpolator figures that training needs come from earlier runs of their own benches at the same corner, not from this tree. On the old front end at slow_cold this reproduces the model bench's figures (138.5 and 22.5 mV at 218.8 ps, against 138.3 and 22.3 mV).

| Corner | Trained code | h1/h0 | Quiet eye (mV) | Eye, aggressors at worst delay (mV) | Worst delay (ps) | Aggressor cost |
|---|---|---|---|---|---|---|
| typical, old | 8 | -0.011 | 127.4 | 39.0 | 218.8 | 69% |
| typical, third cut | 11 | 0.001 | 148.8 | 73.5 | 250.0 | 51% |
| slow, old | 0 | -0.063 | 146.2 | 39.6 | 226.6 | 73% |
| slow, third cut | 4 | 0.049 | 114.5 | 47.1 | 289.1 | 59% |
| slow_cold, old | 62 | -0.071 | 138.5 | 22.5 | 218.8 | 84% |
| slow_cold, third cut | 2 | 0.009 | 151.7 | 74.6 | 250.0 | 51% |
| fast, old | 15 | 0.086 | 71.5 | -13.4 | 210.9 | 119% |
| fast, third cut | 49 | 0.016 | 130.6 | 50.8 | 226.6 | 61% |

At fast the third cut trained to code 49 with the aggressors at zero delay, and the logic lost lock when it was trained again at the worst delay, so the row gives code 49. At the phase of the best quiet eye the third cut's eyes are 71.3, 66.2, 71.0 and 50.8 mV at typical, slow, slow_cold and fast. The slow corner is the tightest, because the logic trains it about 45 ps ahead of its best quiet eye, where h2 is -22 mV.

The model bench itself (`rxbench model` outside `signoff`, with the corner files of `benches/corners/` and every block of the tree of that time, schematic) gave the same eyes where it was run:

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| `trained_pi_code` | 11 | 4 | 2 | 49 |
| `h1_over_h0_pct` | 0.13 | 4.93 | 0.96 | 1.56 |
| `eye_quiet_mv` | 148.7 | 114.5 | 151.6 | 130.6 |
| `eye_aggressors_mv` | 73.5 | 47.1 | 74.6 | 50.8 |
| `aggressor_delay_ps` | 250.0 | 289.1 | 250.0 | 226.6 |
| `aggressor_cost_pct` | 50.6 | 58.9 | 50.8 | 61.1 |
| `ppm_symbol_errors` (10⁶ symbols at each sign) | 0 | 0 | 0 | 0 |

The model bench trains once with the aggressors at zero delay and takes that code, and the ppm runs place the aggressors at the worst delay with the stated noise and jitter of the model note. With the old front end the same bench gave 3 symbol errors at slow_cold, all from crosstalk. The `rxbench` used here was built before the model counted lock losses in training, so those two figures are not in the table. At fast that `rxbench`, which still had the logic's earlier lock criterion, did not lock in the noise-free run within 200 µs. With the lock detector that balances decisions (`doc/failures/logic-lock-balance-decisions.md`) the sign-off run of commit f908011 locked there with no lock loss and a 0.5-step limit cycle. The old front end gave 3,258 ppm symbol errors and an eye of -13.4 mV at fast.

The figures above and the crosstalk eyes are from the CTLE before d8c59eb, whose tail units were 4/1. The model bench on a clean export of d8c59eb, whose tails are 4/0.5 with RS 2% longer, gives these (schematic, one run a corner, before the model measured its pulses with the slicers clocked in bdddeef):

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| `trained_pi_code` | 11 | 4 | 2 | 49 |
| `h1_over_h0_pct` | 0.17 | 4.17 | 0.74 | 2.02 |
| `eye_quiet_mv` | 148.6 | 118.8 | 152.3 | 128.0 |
| `eye_aggressors_mv` | 73.7 | 52.4 | 74.7 | 48.7 |
| `aggressor_delay_ps` | 250.0 | 289.1 | 250.0 | 226.6 |
| `aggressor_cost_pct` | 50.4 | 55.9 | 51.0 | 61.9 |
| `training_lock_losses` | 0 | 0 | 0 | 0 |
| `ppm_symbol_errors` (10⁶ symbols at each sign) | 0 | 0 | 0 | 0 |
| `noise_ctle_mv` | 0.464 | 0.489 | 0.403 | 0.458 |

The trained codes are unchanged. The eye at the worst delay moved by at most 5.3 mV (up at slow, down 2.1 mV at fast), and h1/h0 at the trained phase by at most 0.8 percentage points. The tails are the largest noise source of the CTLE, and the shorter units raised the front end's output noise by about 5% at typical (`doc/failures/crossed-ctle-tail-headroom.md`).

The aggressor cost stayed near 50 to 60% with the third cut and is 51 to 56% with the gate pole. The stretch limit of 15% cannot be met by any linear front end here, because the far-end aggressor's share between 0.5 and 1.5 GHz alone is about 50 mV peak-to-peak at typical against a quiet eye near 150 mV, and a filter that removes it removes the victim's own band with it.

### Gate pole

Above Nyquist the victim has little left, and the aggressors have a good deal. At the eye nodes of the third cut at typical, the victim's pulse keeps 6.5% of its energy above 1 GHz and 0.2% above 2 GHz, the far-end aggressor's 43% and 9.5%, and the near-end aggressor's 22% and 5.4%. Above 2 GHz fast has the most crosstalk (0.5%, 16% and 10%) and slow the least (0.1%, 6% and 2%). A single pole takes from each as follows at typical, for the victim's main cursor at the trained phase and each aggressor's peak-to-peak crosstalk at its own worst delay:

| Pole | victim h0 | victim h1 (mV) | far-end crosstalk | near-end crosstalk | eye, 4,094 symbols (mV) |
|---|---|---|---|---|---|
| none | 268.1 mV | 8.5 | 61.1 mV | 41.9 mV | 71.6 |
| 3 GHz | -4.8% | 23.6 | -9.1% | -10.1% | 69.1 |
| 2 GHz | -9.4% | 36.4 | -15.4% | -17.5% | 56.4 |

These come from the model's pulses of the third cut (`modelplots --corner typical` on commit 475e083, schematic) filtered by the pole. A pole alone costs the victim more than it takes from the aggressors, because it adds post-cursor, so it must come with a little more peaking, and it must sit well above Nyquist.

The corners then pull apart. From fast to slow every RC of the kit's res_high_po and MIM grows by 1.8:1 (0.74 to 1.34 of typical for one strip and one plate), and the pair's gm falls by 2:1 (24.0, 15.7, 15.2 and 11.8 mS at fast, typical, slow_cold and slow). Fast therefore has the most gain above 2 GHz and wants a cut, while slow has the least and loses its eye to any cut that reaches 2 GHz there. Three attempts did not reach the target: a gate pole near 2.5 GHz (failure note "A gate pole with 4 µm plates closed the slow eye"), CS and the output plates alone (failure note "The zero and the output plates alone left the worst alignment short") and a resistor in series with CS (failure note "A resistor in series with CS did not make the CTLE track the corners").

We kept a gate pole near 4.3 GHz: 214 Ω strips of res_high_po (5.73 × 2.5 µm) between the pads and the gates, after the termination, and two 3 × 3 µm plates (20 fF each) across the gates. From the pads to the gates it is 3 dB down at 4.3 GHz at typical, 3.3 GHz at slow, 3.6 GHz at slow_cold and 5.6 GHz at fast (AC, schematic). CS went from 17 to 17.3 µm to keep h1 small at fast, and the output plates from 5.6 to 5 µm to give slow back its gain at 1 to 2 GHz. The pole takes the near-end aggressor's fast edges and the far-end share above 2 GHz at fast and typical, and at slow it sits high enough to leave the victim alone. We chose the sizes from 13 front ends with fresh schematic pulses and about 30 more estimated from the pulses of the third cut, filtered by the ratio of the two front ends' AC responses from the victim transmitter to the eye nodes (on one design the estimate came within 2.5 mV of the eyes of its own pulses). Each was judged by the smallest of the two eyes with aggressors over the four corners.

The design eyes of this section and of the three failure notes were evaluated like this: fresh pulses from the two pulse transients of bench `model` (as in commit 475e083) on the working tree with only the CTLE changed, every other block figure from `modelplots` at the same corner on commit 475e083, then the model of commit 677b596, which trains the logic, reads h1/h0 at the trained phase, takes the eye over 4,094 symbols at the worst of 64 delays (`eye_aggressors_mv`) and searches the worst aggressor alignment for the lane bench's 127 symbols (`eye_worst_alignment_mv`, model note). On the third cut this gives the figures of `modelplots` again. The table below gives the kept front end from bench `model` itself.

| Figure | Bench, run | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| trained interpolator code, third cut | `modelplots`, 475e083 | 14 | 9 | 7 | 52 |
| trained interpolator code, gate pole | `model` | 16 | 12 | 10 | 53 |
| `h1_over_h0_pct`, third cut | design evaluation | +3.2 | +6.8 | +3.5 | +3.9 |
| `h1_over_h0_pct`, gate pole | `model` | -1.2 | +1.7 | -1.7 | +0.4 |
| `eye_quiet_mv`, third cut | `modelplots`, 475e083 | 135.4 | 102.8 | 134.3 | 118.5 |
| `eye_quiet_mv`, gate pole | `model` | 150.5 | 133.1 | 148.1 | 132.8 |
| `eye_aggressors_mv` (4,094 symbols), third cut | `modelplots`, 475e083 | 71.6 | 38.4 | 66.1 | 44.3 |
| `eye_aggressors_mv` (4,094 symbols), gate pole | `model` | 74.0 | 64.5 | 64.6 | 63.0 |
| `eye_worst_alignment_mv`, third cut | design evaluation | 57.2 | 21.1 | 47.4 | 36.9 |
| `eye_worst_alignment_mv`, gate pole | `model` | 71.5 | 49.9 | 62.8 | 51.2 |
| `noise_ctle_mv`, third cut | `modelplots`, 475e083 | 0.464 | 0.489 | 0.403 | 0.458 |
| `noise_ctle_mv`, gate pole | `model` | 0.555 | 0.588 | 0.490 | 0.551 |
| `return_loss_db`, third cut | `rl`, sign-off run of 7fb3328 | 26.9 | 19.5 | 22.5 | 20.7 |
| `return_loss_db`, gate pole | `rl` | 24.7 | 19.3 | 21.8 | 20.1 |
| headroom, smaller of pair and tail Vds - Vdsat (mV), third cut | `ctle_dc`, a4ae7cd | 136 | 74 | 86 | 200 |
| headroom, smaller of pair and tail Vds - Vdsat (mV), gate pole | `ctle_dc` | 136 | 74 | 86 | 200 |

Every figure in the table is schematic. The gate-pole rows come from the working tree of commit 3d0aaf3 with this CTLE: bench `model` as `rxbench model --corner C` built from commit 677b596 (outside `signoff`, corner files of `benches/corners/`), and `benches/run.sh` for `rl` and `ctle_dc`. The third-cut rows marked "design evaluation" are the model of commit 677b596 on the parameters that `modelplots` measured on 475e083. With the gate pole bench `model` counted no symbol error in 10⁶ symbols at each sign and no lock loss at any corner, and the noise-free limit cycle stayed at 0.5 step.

The eye at the worst alignment rose by 14 to 29 mV at every corner, and the 4,094-symbol eye rose at every corner except slow_cold, where it fell by 1.5 mV. The quiet eye rose by 14 to 30 mV at every corner, because h1 at the trained phase fell to within 2% of h0. The DC operating point does not change, because the gate strips carry no current, so the headroom is that of the third cut to the millivolt. The return loss fell by up to 2.2 dB at typical and by 0.1 dB at slow, the worst corner, because the pads now see the gate capacitance through the strips. The CTLE's output noise rose by about 20%, from the strips' own thermal noise and the added gain at 1 to 2 GHz. With the slicer's 1 mV rms the total noise of the model note rises from 1.10 to 1.16 mV rms at slow, so 4.9 σ costs 0.2 mV more of each half-eye against the 29 mV that the alignment eye gained there. Extraction will add wiring capacitance to the eye nodes, which acts like larger output plates: that trades slow against fast, as the failure note on the output plates shows, and the alignment eyes of 49.9 and 51.2 mV at slow and fast leave about 10 mV for it.

### Bias

`ctle_bias` holds the reference diode that the DAC mirrors: a diode-connected nfet_01v8, W = 2 µm, L = 1 µm, one finger, carrying the bench's 20 µA at 0.87 V (typical). The bench current enters at `iref` and passes a switch into `nbias`. With pd asserted, `iref` and `nbias` are both pulled to vss and the 20 µA goes to vss. A 0.53 pF MIM decap sits on nbias, and `rx_top` adds 50 fF wire estimates on nbias and cmref.

`cmref` is a one-eighth copy of a CTLE half circuit: about 3.2 kΩ of the CTLE's load strips in series, a 10 µm input device, a 7.5 µm steering switch and sixteen tail units, fed from its own half-size (vdd - vgs)/rg reference with four units. The last 200 Ω of the load string is a separate strip whose top end drives the replica gate. The gate then sits about 33 mV above cmref, as the CTLE pair's gates at vcm sit about 30 mV above the eye nodes at typical, so the replica's tail sees nearly the same Vds as the CTLE's. cmref follows the eye-node common mode within +1.0 to -4.6 mV at the locked corners with the pads at rest. The replica's tail sits 10 to 50 mV higher in Vds than the CTLE's there, and that sets most of the error at the cold corners. It has about 3 kΩ of source resistance and is off in power-down.

### Common-mode window comparator

`cm_window` averages the eye nodes through two 200 kΩ res_high_po strips into a sense node and compares that node with two taps of a vdd divider (five 60 kΩ strips, taps at 0.8 and 0.6 of vdd). Each comparison is a five-transistor amplifier on a 2.5 µA tail mirrored from nbias, followed by an inverter whose nfet is long (0.42/1), because an amplifier output only falls to its tail node, about 0.5 V. A NAND of the two inverters and of the complement of pd, followed by an inverter, gives cm_ok.

The window follows vdd because the eye-node common mode does. The working common mode lies 0.69 to 0.72 of vdd at every corner, so it sits at least 145 mV inside both thresholds. We average through resistors rather than on gates, because a pair of gates senses the mean of the squares and would read high by an amount that grows with the square of the data swing. With the resistors the thresholds are the same, to the millivolt, with 330 mV across the eye nodes as with none. The sense resistors add 2.7 to 4.3 fF to each eye node and 400 kΩ across them, against 802 Ω of loads (a 0.2% loss of gain). The cell draws 9 to 13 µA.

cm_ok is low whenever pd is high, whatever the eye nodes do. A cold start with the eye nodes at vdd (the pads at vss, the pair without current) reads above the upper threshold, and so does the CTLE in power-down. In power-down the divider is opened by a pfet and the amplifier tails lose nbias, so the cell draws under 0.15 µA.

## Ports

| Subcircuit | Port | Direction | Meaning |
|---|---|---|---|
| esd | pad | inout | pad |
| esd | vdd, vss | supply | clamp rails |
| term | inp, inn | inout | pads |
| term | vcm | inout | centre tap, to `vcm.out` |
| term | vss | supply | resistor body tie |
| vcm | out | out | 5/7 vdd, 1.4 kΩ Thevenin, always on |
| vcm | vdd, vss | supply | |
| ctle_bias | iref | in | 20 µA into the pin from the reference |
| ctle_bias | pd | in | power-down, active high, CMOS level |
| ctle_bias | nbias | out | gate of the 2/1 reference diode, to the CTLE, DAC and cm_window |
| ctle_bias | cmref | out | replica of the eye-node common mode, to the DAC mid tap (about 3 kΩ) |
| ctle_bias | vdd, vss | supply | |
| ctle | inp, inn | in | pads |
| ctle | outp, outn | out | eye nodes, outp in phase with inp |
| ctle | vcm | in | centre tap, for the dummy pair gates |
| ctle | cal_en | in | calibration, active high, CMOS level |
| ctle | nbias | in | enable from ctle_bias (a gate load only) |
| ctle | vdd, vss | supply | |
| cm_window | ep, en | in | eye nodes, 200 kΩ each to the sense node |
| cm_window | pd | in | power-down, active high, forces cm_ok low |
| cm_window | nbias | in | bias from ctle_bias (two gate loads) |
| cm_window | cm_ok | out | high while the eye-node common mode lies between 0.6 and 0.8 of vdd, CMOS level, asynchronous |
| cm_window | vdd, vss | supply | |

## Results

All numbers are schematic-level simulations, run from the project root with `benches/run.sh benches/NAME.sp CORNER RUNDIR`. The ctle_pulse, ctle, ctle_dc, afe_cal and rl rows come from the working tree of commit 3d0aaf3 with the gate pole, CS of 17.3 µm and 5 µm output plates of this note. The cm_window rows are from earlier trees, as follows, and the cm_window bench was run again with the gate pole only at slow, where it gave the same thresholds, eye-node load, current and wake-up time to 1 mV, 0.1 fF, 0.1 µA and 0.1 ns (57.36 ns). At typical it was stopped after its threshold sweep, which gave 1.0645 and 1.4265 V. The cm_window rows, except the wake-up time, are from the CTLE before 46189a7. The wake-up row is from the cm_window bench in its afe form on the cells of eb68628 (the tree of 7fb3328 with the 2 µm strips). Its thresholds do not depend on the CTLE (they were the same to 0.1 mV on 19da234 and d8c59eb at fast_hot_low), but its wake-up time does. At fast_hot_low cm_ok rose 58 ns after the release of pd on 19da234 and 44 ns on d8c59eb, most likely because the shorter tails load the reference with half the gate area.

| Figure | Bench | typical | slow | slow_cold | fast | Target |
|---|---|---|---|---|---|---|
| h-1 at the pulse peak (mV) | ctle_pulse | 3.4 | 9.4 | 6.3 | 0.3 | |
| h0 at the pulse peak, L (mV) | ctle_pulse | 289.5 | 332.3 | 335.0 | 247.8 | 250 to 320 at typical |
| h1 at the pulse peak (mV) | ctle_pulse | -14.8 | -10.6 | -22.0 | -5.5 | |
| h2 at the pulse peak (mV) | ctle_pulse | -8.5 | -25.2 | -20.2 | 2.3 | |
| h1/h0 at the peak | ctle_pulse | -0.051 | -0.032 | -0.066 | -0.022 | |
| worst h1/h0 where h0 ≥ 0.9 of its peak | ctle_pulse | 0.082 | 0.122 | -0.110 | 0.064 | |
| width of that span (ps) | ctle_pulse | 242 | 219 | 234 | 266 | |
| ctle_dc_gain_db (pad to eye node, 1 MHz) | ctle | -1.59 | -1.66 | -1.38 | -1.29 | -3 to +1 |
| frequency where the gain is 3 dB under its peak (GHz) | ctle | 2.53 | 1.85 | 2.16 | 3.66 | |
| ctle_gain_1ghz_db | ctle | 5.89 | 5.61 | 6.54 | 5.60 | |
| ctle_peak_db (1 GHz over DC) | ctle | 7.47 | 7.27 | 7.93 | 6.89 | |
| pair Vds - Vdsat, worst at ±400 mV (mV) | ctle_dc | 136 | 74 | 142 | 200 | ≥ 50 |
| tail Vds - Vdsat, worst at ±400 mV (mV) | ctle_dc | 154 | 96 | 86 | 233 | ≥ 50 |
| cascode Vds - Vdsat, worst at ±400 mV (mV) | ctle_dc | 141 | 99 | 259 | 142 | |
| eye nodes at +400 mV at the pads (mV) | ctle_dc | 332 | 329 | 342 | 344 | |
| vcm (V) | ctle_dc | 1.286 | 1.221 | 1.221 | 1.350 | |
| eye-node common mode (V) | ctle_dc | 1.255 | 1.181 | 1.237 | 1.319 | 1.15 to 1.22 at slow |
| cmref (V) | ctle_dc | 1.254 | 1.182 | 1.233 | 1.317 | |
| cmref_error_mv (pads at rest) | ctle | -1.1 | 1.0 | -4.6 | -2.2 | |
| ctle_supply_ma (CTLE, bias, iref) | ctle | 3.05 | 2.47 | 2.40 | 3.83 | about 3.3 (6 mW) |
| ctle_cal_cm_shift_mv (pads at rest) | ctle | -2.3 | -1.6 | -2.3 | -2.6 | |
| cal_leak_mv | afe_cal | 0.04 | 0.04 | 0.05 | 0.02 | a few mV |
| cal_cm_shift_mv (with the square wave) | afe_cal | 2.0 | 6.7 | 6.9 | -0.8 | |
| cm_window lower threshold (V) | cm_window | 1.065 | 1.013 | 1.010 | 1.118 | |
| cm_window upper threshold (V) | cm_window | 1.427 | 1.354 | 1.377 | 1.501 | |
| cm_window eye-node capacitance (fF) | cm_window | 3.5 | 4.3 | 4.3 | 2.7 | |
| cm_window eye-node differential while cm_ok switches (µV) | cm_window | 0 | 0 | 0 | 0 | |
| cm_window supply (µA) | cm_window | 11.1 | 9.7 | 8.9 | 12.9 | |
| cm_ok rise after pd is released, vcm charged (ns) | cm_window | 51.2 | 57.4 | 61.4 | 44.8 | afe form of the bench on the 2 µm strips |
| return_loss_db (10 MHz to 1 GHz) | rl | 24.7 | 19.3 | 21.8 | 20.1 | at least 10, budget 15 |

At typical the CTLE and its bias take 5.5 mW, the centre tap 0.47 mW and cm_window 20 µW. The centre tap shares the afe's supply pin with the CTLE, so the ctle and ctle_dc benches read the divider's current in its top strip and take it out of ctle_supply_ma, which still counts the CTLE, its bias and iref. Before a4ae7cd the supply row also counted the eight slicers of the bench, whose latches can settle mid-rail in the operating point. They drew 0.25 mA at typical and 0.37 mA at fast, which is why earlier notes give 3.29 mA at typical. The CTLE's own current did not change with the tails (3.047 mA before and 3.054 mA after at typical, and within 1.1% at the other locked corners).

The pulse is one +3 symbol of the bench transmitter (0.4 V open circuit a side about its common mode, 50 Ω a side, 40 ps edges) through the channel with both aggressors quiet, so h0 is the outer level L that the lane's stand-in rule reads from its step. The pulse bench first runs its cursor code on three triangle pulses with known cursors and stops with an error if any figure is off, so a shifted index, a wrong neighbourhood or a dropped sign does not pass silently. It takes about one CPU-minute a corner.

The DC sweep holds the pads at ±200 mV a side about vcm, as the coupling capacitors would over a long run of outer symbols. At slow the high-side pair device is the tightest (74 mV), and the low-side tail keeps at least 86 mV at the locked corners. With low passives the tail current is about 25% higher, and at ss, 125 °C the pair and the tail then both keep 59 mV (`doc/crossed_corners.md`). The eye-node common mode rises by 2 to 5 mV at ±400 mV because the pair expands slightly.

cm_ok was high at the working point, and low both with pd high and at a cold start (pads at vss, pd low), at every corner. In the wake-up run pd falls at 20 ns with the pads at vcm. cm_ok rises 45 to 61 ns after the release, as the eye nodes fall through the upper threshold, and the common mode is within 1 mV of its working value at the end of the 400 ns run. The logic then waits for 64 cycles (256 ns) of cm_ok high before it calibrates. The differential figure is zero because the schematic is symmetric. Mismatch in the two sense strips would put a small share of any comparator kick on the eye nodes, and it has not been simulated.

The afe_cal shift of 2 to 7 mV at typical, slow and slow_cold is a large-signal effect of the bench's square wave, which drives the pads straight from the source with unequalized 40 ps edges. It was 2.9 to 8.7 mV before the gate pole, -1.2 to 9.1 mV with the CTLE before 46189a7 and 5 to 15 mV before the tail change, and the cause of these moves has not been traced. The gate pole slows those edges at the pair, which may be why the shift fell. With the pads at rest the shift is -1.6 to -2.6 mV at every corner (ctle_cal_cm_shift_mv).

### Centre-tap strips

The kit's Magic generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 µm wide, so the centre tap's old 2 µm strips could not have come from them. The strips are now 2.85 µm wide and 7.355 µm long. We set the length by simulating one strip alone at typical with the kit's model, where it measures 980.1 Ω. The old 2 × 5.05 µm strip measured 1019.5 Ω in the same run, 4% above the 980 Ω it was meant to have. 980 Ω is what the 325 Ω/sq body and the head give for the drawn length, but the model also adds 0.247 µm to the length of the body. The Thevenin resistance therefore falls from 1.46 to 1.40 kΩ, and the divider current rises from 0.25 to 0.26 mA at typical. vcm is a ratio of seven equal strips and does not move, and neither do the CTLE or the return loss:

| Figure (bench) | typical, eb68628 | typical, 7fb3328 | slow, eb68628 | slow, 7fb3328 | slow_cold, eb68628 | slow_cold, 7fb3328 | fast, eb68628 | fast, 7fb3328 |
|---|---|---|---|---|---|---|---|---|
| vcm, V (ctle_dc, `ctle_vcm_v`) | 1.2857 | 1.2857 | 1.2214 | 1.2214 | 1.2214 | 1.2214 | 1.3500 | 1.3500 |
| `ctle_dc_gain_db` (ctle) | -1.588 | -1.588 | -1.663 | -1.663 | -1.385 | -1.385 | -1.292 | -1.292 |
| eye-node common mode, V (ctle, `ctle_out_cm_v`) | 1.2547 | 1.2547 | 1.1814 | 1.1814 | 1.2372 | 1.2372 | 1.3193 | 1.3193 |
| `return_loss_db` (rl) | 26.89 | 26.89 | 19.46 | 19.46 | 22.50 | 22.50 | 20.71 | 20.71 |

Every figure in this table is schematic, from `benches/run.sh` at the corner named. The runs of commit eb68628 use that commit's own benches, which still placed term, vcm, ctle_bias and ctle by name and had the 2 µm strips. The runs of 7fb3328 use the benches that place esd and afe, with the 2.85 µm strips. The clean-clone sign-off run of 7fb3328 gave the same return loss at all four corners.

Before the strips were changed, those benches were also run on the cells of eb68628 at all four corners. rl, ctle and dac gave the same figures to the printed digit, apart from the last digits of the DAC's code-0 step and error figures, which are all below 10⁻⁵ mV or LSB. ctle_dc agreed within 4 µV, and dac_settle gave the same times at typical, slow and fast. At slow_cold it stopped on both versions because code 31 was not reached within the run. Two figures moved:

- `cm_window_wake_ns` rose by 0.45 to 0.54 ns at every corner. The two comparators on ideal sources now take their bias from the front end's nbias rather than from a second ctle_bias, and their gates load it during the wake-up. With a separate ctle_bias the deck gives the old 50.70 ns at typical again.
- `cal_cm_shift_mv` of afe_cal moved by up to 0.19 mV (8.72 to 8.52 mV at slow). That is the default tolerance of the transient. With reltol = 1e-4 the old and new benches give 8.523 mV at slow, 0.3 µV apart.

The other figures of cm_window and afe_cal agreed within 0.02%.

Every other res_high_po strip and MIM plate of the afe already has a size that a generator draws. In the kit's `sky130A.tcl` the res_high_po generators take the five widths above and a length of at least 0.5 µm, and cap_mim_m3_1 takes w and l from 2 to 30 µm. The resistances are those of one strip alone at typical (schematic).

| Cell | Devices | Generator | w × l (µm) | One strip at typical |
|---|---|---|---|---|
| term | xrp1 to xrp6, xrn1 to xrn6 | res_high_po_5p73 | 5.73 × 4.02 | 300.2 Ω |
| vcm | xrt1, xrt2, xrb1 to xrb5 | res_high_po_2p85 | 2.85 × 7.355 (was 2 × 5.05, no generator) | 980.1 Ω (was 1019.5 Ω) |
| vcm | xcd, 12 plates | cap_mim_m3_1 | 28.7 × 28.7 (was 11 plates of 30 × 30) | |
| ctle | xrlp1, xrlp2, xrln1, xrln2 | res_high_po_5p73 | 5.73 × 12.85 | 799.9 Ω |
| ctle | xrs | res_high_po_2p85 | 2.85 × 5.25 | 740.6 Ω |
| ctle | xrg | res_high_po_0p69 | 0.69 × 24.4 | 12.01 kΩ |
| ctle | xrip, xrin | res_high_po_5p73 | 5.73 × 2.5 | 214.2 Ω |
| ctle | xcs | cap_mim_m3_1 | 15.8 × 15.8 (17.3 × 17.3 before the layout) | |
| ctle | xcf1, xcf2 | cap_mim_m3_1 | 3.7 × 3.7 (5 × 5 before the layout) | |
| ctle | xcg1, xcg2 | cap_mim_m3_1 | 2.3 × 2.3 (3 × 3 before the layout) | |
| ctle_bias | xrg1, xrg2 | res_high_po_0p69 | 0.69 × 24.4 | 12.01 kΩ |
| ctle_bias | xrc1 to xrc3 | res_high_po_5p73 | 5.73 × 12.85 | 799.9 Ω |
| ctle_bias | xrc4 | res_high_po_5p73 | 5.73 × 8.92 | 577.5 Ω |
| ctle_bias | xrc5 | res_high_po_5p73 | 5.73 × 2.49 | 213.6 Ω |
| ctle_bias | xnbdecap | cap_mim_m3_1 | 16 × 16 | |

## Layout

`layout/afe.tcl` draws the cell in Magic from the kit's own generators and wires it by hand, with every coordinate written in the script. `make layout` runs it and writes `build/layout/afe.gds`, and `make afe-plot` draws `doc/plots/afe_layout.png` from that GDS. The cell is 194.1 × 272.5 µm (52,894 µm², signoff's `afe.area_um2`, commit fdb647a). `signoff run signoff/afe.toml` passes it: no error in the kit's KLayout deck or in Magic's full rules, an LVS match against the five schematic files, and `afe_return_loss` met at every corner on the extracted netlist.

### Floorplan

The CTLE is drawn about a vertical axis, with the A half (inp, gp, sa, xa, da, ta, outn) on the left and the B half mirrored on the right. From the top down:

- The four load strips and a dummy strip at each end, in the order dummy, P, N, N, P, dummy. The dummies have both ends on vdd.
- Five rows of single 10 µm fingers at 0.15 µm: the cascodes (6 a side), the dummy pair (8), the signal pair (8) and the two rows of steering switches (6 each). Every row reads A B B A A B ... from one end and the same from the other, so both devices of a row share one centroid, and a dummy finger on vss closes each end. The fingers are 10 µm wide because the kit's models put 5 µm fingers in another width bin than the schematic's 60 and 80 µm devices (`doc/failures/afe-layout-finger-bin.md`).
- The tail block: four rows of 16 µm units (four fingers of 4/0.5 µm, the schematic's own unit), 8 units a side in each row, with the reference diode's two units in a short row in the middle. The rows alternate A and B, so the two tails and the diode share one centroid.
- RS, turned across the axis between the two source trunks, and CS below it.

Each row carries its source and drain nets on metal2 buses over the diffusion and its gates on metal2 buses above and below. Vertical metal3 trunks, 0.8 µm wide and placed in mirrored pairs about the axis, join the rows. The termination strips (turned so that the pad ends face outwards), the gate strips, the gate-pole plates and the output-pole plates stand at either side of the core, each the mirror image of the other. The output-pole and gate-pole plates are drawn one each way round, as in the schematic. The bias, the CTLE's reference and power-down devices, the small resistors, the centre-tap divider and the nbias plate fill the band under the core, and the twelve centre-tap decap plates, in a 6 × 2 array, run along the bottom. Every tap strip is tied to vss in metal, not only through the substrate (`doc/failures/afe-layout-substrate-ties.md`), and all pfets sit in one well with a vdd tap strip above and below.

### What extraction changed

The plates and CS were first sized for the schematic alone, and the drawn wiring adds capacitance across the same pairs of nodes and from each node to ground. We set them again on the extraction of the drawn core, so that the extracted CTLE has the gain that the schematic had before the layout, which is what the eyes were tuned on: the output-pole plates from 5 to 3.7 µm, the gate-pole plates from 3 to 2.3 µm and CS from 17.3 to 15.8 µm. The schematic carries the new sizes, so LVS still compares them, and the schematic alone now has more gain above 1 GHz than the extraction. It took three attempts, each with its own failure note:

1. The first draw coupled the two eye nodes, the two gates and the two sources more than the plates allowed for (`doc/failures/afe-layout-eye-node-coupling.md`). The buses moved apart and the plates shrank by the coupling alone (4.2 µm, 2.4 µm and 16.8 µm).
2. That draw (3701b24) drew the core from 5 µm fingers, which the kit's models put in another width bin than the schematic's 60 and 80 µm devices. Its model eye at slow_cold was 38.4 mV (`doc/failures/afe-layout-finger-bin.md`).
3. Redrawn from 10 µm fingers (eab4910), the extraction had the schematic's DC gain but 0.3 to 0.8 dB less gain from 2 to 4 GHz than before the layout, because the plates did not yet take up the wiring to ground, and 0.2 to 0.45 dB more at 0.5 GHz. Bench `lane` on that tree (`signoff sim`, stopped after training) gave model eyes at the worst alignment of 64.2, 32.1, 56.4 and 56.7 mV at typical, slow, slow_cold and fast. The slow middle eye was below the 40 mV of row `eye`. The present sizes (fdb647a) take up all of the wiring.

The table gives the CTLE's gain from the pads to the eye nodes in dB (`make afe-compare` on commit fdb647a, which runs `benches/ctle_gain.sp` on the schematic and, with `AFE_NETLIST`, on `signoff extract`'s netlist of the same tree). The last row of each corner is the schematic of commit 35bde39, from before the layout (CS 17.3 µm, 5 µm and 3 µm plates), on the same deck with that commit's `spice/` files.

| Corner | Netlist | DC | 0.5 GHz | 1 GHz | 2 GHz | 3 GHz | 4 GHz | 8 GHz |
|---|---|---|---|---|---|---|---|---|
| typical | schematic | -1.59 | 3.51 | 6.26 | 6.04 | 3.68 | 0.97 | -8.41 |
| typical | extracted | -1.59 | 3.84 | 5.99 | 4.58 | 1.44 | -1.80 | -12.20 |
| typical | schematic before the layout | -1.59 | 3.80 | 5.89 | 4.51 | 1.47 | -1.68 | -11.72 |
| slow | schematic | -1.66 | 4.77 | 6.50 | 4.22 | 0.66 | -2.76 | -13.29 |
| slow | extracted | -1.66 | 4.84 | 5.77 | 2.35 | -1.89 | -5.75 | -17.31 |
| slow | schematic before the layout | -1.66 | 4.84 | 5.61 | 2.11 | -2.07 | -5.85 | -16.92 |
| slow_cold | schematic | -1.38 | 4.82 | 7.24 | 6.07 | 3.04 | -0.13 | -10.29 |
| slow_cold | extracted | -1.38 | 5.01 | 6.72 | 4.40 | 0.65 | -2.96 | -14.02 |
| slow_cold | schematic before the layout | -1.38 | 5.00 | 6.54 | 4.11 | 0.38 | -3.19 | -13.92 |
| fast | schematic | -1.29 | 2.38 | 5.55 | 7.20 | 6.41 | 4.77 | -2.87 |
| fast | extracted | -1.29 | 2.90 | 5.76 | 6.38 | 4.74 | 2.44 | -6.44 |
| fast | schematic before the layout | -1.29 | 2.76 | 5.60 | 6.35 | 4.87 | 2.73 | -5.81 |

Up to 4 GHz the extraction follows the schematic from before the layout within 0.3 dB at every corner. The eyes that matter are those of the lane at the worst aggressor alignment, given in the README for the run that made them.

Extracted wiring capacitance (signoff's pex, commit fdb647a, 2,347 fF in all):

| Net | Wiring (fF) | Of it to the other half (fF) |
|---|---|---|
| ep, en | 77.9, 77.9 | 12.4 |
| gp, gn (`xctle_gp`, `xctle_gn`) | 25.5, 25.1 | 7.7 |
| sa, sb | 98.2, 107.2 | 26.5 |
| xa, xb | 60.9, 60.7 | |
| inp, inn | 12.4, 12.6 | |

The eye nodes agree to 0.1 fF. The sources differ by 9 fF because sb reaches the bottom plate of CS by a longer metal4 path than sa reaches its top plate. That is under 2% of CS on one side. The planted layout fault `afe_tail_strap` (`tests/faults/afe_tail_strap.patch`) moves the first tail row's gate via stack onto the trunk of tb, a slip of one coordinate, and LVS catches it.

## Not run

- The eyes in the crosstalk section use the model's own evaluation on fresh eye-node pulses, but slicer, DAC and interpolator figures from earlier runs of their benches, and the interpolator slice was being changed at the time. The lane and the model bench of the sign-off run of 7fb3328 were for the third cut.
- With the gate pole, the crossed corners were not run. The lane, the offset bench and the rest of the sign-off ran with it in the clean-clone run of dcd7436 (README): transistor eyes of 71.4, 52.8, 65.1 and 50.2 mV at the worst aggressor alignment, one symbol error at slow_cold, which came from the model's threshold gain and went once the model took it in place (run of 181f129), a worst offset residual of 5.42 mV and return loss as in the table above.
- cm_window with the gate pole at typical, slow_cold and fast. At slow it gave the earlier figures again.
- The cm_window bench with the 2.85 µm strips at typical, slow_cold and fast.
- The first post-cursor is held only at the trained phase. Over the whole span where h0 is within 10% of its peak, h1/h0 reaches 0.06 to 0.12 on the early side, and -0.11 at slow_cold, so a training rule that samples away from the present logic's phase would see it.
- The lane at the crossed corners. Their block benches and the model bench are in `doc/crossed_corners.md`.
- Mismatch and the CTLE's own offset. Calibration sees the dummy pair, so the signal pair's offset is not calibrated out. The gate strips carry no DC current, so their mismatch adds no offset. The noise comes from the model bench's `.noise` deck, given above and in the gate-pole section.
- Supply rejection, ESD robustness and the pad clamp curves for the IBIS file.
- cm_window under mismatch, its response time, and its behaviour while vcm charges after a cold start (only the end points were run).
- The cold start itself, with vcm charging the coupling capacitors over about 1 ms, was not run as a transient.
