# Analog front end

The front end takes the AC-coupled pads to the eye nodes that feed all eight slicers. It is five subcircuits: `esd` on each pad, the 100 Ω termination `term`, its centre tap `vcm`, the CTLE `ctle` and its bias `ctle_bias`. Every figure below comes from schematic-level ngspice runs with junction areas and estimated wire loads, not from a layout.

## Design

### Pads, termination and centre tap

Each pad has two kit ESD diodes, 26 × 2 µm each (`sky130_fd_pr__diode_pw2nd_05v5_esd` to vss and `sky130_fd_pr__diode_pd2nw_05v5_esd` to vdd). At a 1.2 V pad they add 72 fF and 52 fF at typical. A 76 fF wire estimate for the pad metal brings the pad to the 200 fF of the channel model. The plain `_05v5` diodes must not be used here (see `doc/failures/afe-esd-diode-rs.md`).

The termination is six 300 Ω res_high_po strips per side, 5.73 µm wide so that each poly head is only 59 Ω. One side measures 50.0 Ω at typical, 59.3 Ω at slow and 42.0 Ω at fast, and this spread, not the pad capacitance, sets the worst return loss at slow and fast.

The centre tap is three equal 2.1 kΩ strips, one above and two below the output, so it sits at exactly 2/3 vdd with a 1.4 kΩ Thevenin resistance and draws 0.29 mA (0.51 mW). It has no power-down. A 20 pF MIM decap (11 plates of 30 × 30 µm) holds it to 8 Ω at 1 GHz. Note that the differential return loss does not depend on this decap at all, because a balanced signal puts no current into the centre tap. The decap only sets the common-mode match: a common-mode copy of the rl deck gave 14 dB at 1 GHz and under 2 dB at 100 MHz. Holding the common mode at 10 MHz would take more than 1 nF, which is not worth the area.

### CTLE

The CTLE is one nfet_01v8 pair (80 µm / 0.15 µm) with split tails. The degeneration RS (850 Ω) and CS (0.67 pF, 18 × 18 µm) sit between the two sources and put the zero near 280 MHz. The loads are two 800 Ω strips per side, 401 Ω in all. Each side carries 1.26 mA at typical, so the eye nodes sit 0.51 V below vdd. With gm near 15 mS, gm·RS/2 is about 6 and the DC gain is -2.4 dB. The high-frequency gain is gm·RL, which gives 9.7 dB of peaking at 1 GHz before the output pole (401 Ω into about 250 fF) rolls it off.

The tails are not copies of nbias. A copy of the fixed 20 µA reference drops I·R across a res_high_po load, and R moves by -16% to +20% over the corners, so the common mode would leave the 1.15 to 1.4 V window at both slow and fast (`doc/failures/afe-ctle-cm-corners.md`). Instead, a reference inside the CTLE passes (vdd - vgs)/rg through a 12 kΩ res_high_po into four 4/1 units, and 64 equal units per side mirror it (1:16). The load drop is then a resistor ratio times (vdd - vgs). For example, at slow the loads are 20% higher, the reference current is 20% lower, and the eye nodes still sit at 1.235 V. Because gm tracks the tail current, gm·RL and gm·RS stay nearly constant too, and the DC gain stays within -1.9 to -2.4 dB.

nbias still switches the CTLE. A detector (a 2/1 nfet on nbias against a 0.42/8 pfet pull-up) drives `det` high when ctle_bias pulls nbias to vss, which opens the pfet above rg and grounds the tail gates. In power-down the CTLE draws only leakage and its outputs rise to vdd.

For offset calibration, cal_en moves each tail from its signal-pair source to the source of a dummy pair (also 80 µm) whose gates sit at vcm and whose drains share the loads. Each eye node keeps its current, so the common mode moves by only -2 to -3.5 mV. A cascode (40 µm) sits between each signal-pair drain and its eye node, with its gate on the complement of cal_en. In calibration it turns off, so the pads reach the eye nodes only through an off device. Without it the pair's gate-drain overlap put 100 mV of every pad edge on the eye nodes (`doc/failures/afe-cal-feedthrough.md`). The CTLE makes its own complement of cal_en. After cal_en changes, the eye nodes settle within 1 ns.

`ctle` holds no eye-node wire estimate, because `rx_top` places 40 fF on each eye node. The AFE benches load each side with 80 fF for the eight slicer inputs plus the same 40 fF of wire.

### Bias

`ctle_bias` holds the reference diode that the DAC mirrors: a diode-connected nfet_01v8, W = 2 µm, L = 1 µm, one finger, carrying the bench's 20 µA at 0.87 V (typical). The bench current enters at `iref` and passes a switch into `nbias`. With pd asserted, `iref` and `nbias` are both pulled to vss and the 20 µA goes to vss. A 0.53 pF MIM decap and a 50 fF wire estimate sit on nbias.

`cmref` is a one-eighth copy of a CTLE half circuit: four of the CTLE's 800 Ω load strips in series (3.2 kΩ), a 10 µm input device, a scaled steering switch and eight tail units, fed from its own half-size (vdd - vgs)/rg reference. The replica input device is diode-connected 540 Ω below cmref, so its gate sits where the CTLE pair's gates sit relative to the eye nodes (`doc/failures/afe-cmref-offset.md`). cmref has a 2.9 kΩ source resistance at typical (2.5 kΩ at fast, 3.4 kΩ at slow) and follows the eye-node common mode within -1 to -7 mV at every corner. The replica and its reference are off in power-down.

## Ports

| Subcircuit | Port | Direction | Meaning |
|---|---|---|---|
| esd | pad | inout | pad |
| esd | vdd, vss | supply | clamp rails |
| term | inp, inn | inout | pads |
| term | vcm | inout | centre tap, to `vcm.out` |
| term | vss | supply | resistor body tie |
| vcm | out | out | 2/3 vdd, 1.4 kΩ Thevenin, always on |
| vcm | vdd, vss | supply | |
| ctle_bias | iref | in | 20 µA into the pin from the reference |
| ctle_bias | pd | in | power-down, active high, CMOS level |
| ctle_bias | nbias | out | gate of the 2/1 reference diode, to the CTLE and DAC |
| ctle_bias | cmref | out | replica of the eye-node common mode, to the DAC mid tap (about 3 kΩ) |
| ctle_bias | vdd, vss | supply | |
| ctle | inp, inn | in | pads |
| ctle | outp, outn | out | eye nodes, outp in phase with inp |
| ctle | vcm | in | centre tap, for the dummy pair gates |
| ctle | cal_en | in | calibration, active high, CMOS level |
| ctle | nbias | in | enable from ctle_bias (a gate load only) |
| ctle | vdd, vss | supply | |

## Results

All numbers are schematic-level simulations. The benches run from `/work/main` with `benches/run.sh benches/NAME.sp CORNER RUNDIR`.

| Figure | Bench | typical | slow | slow_cold | fast | Target |
|---|---|---|---|---|---|---|
| ctle_dc_gain_db | ctle | -2.43 | -2.02 | -1.92 | -2.38 | -3 to 0 |
| ctle_gain_1ghz_db | ctle | 7.26 | 8.07 | 8.77 | 6.18 | |
| ctle_peak_db | ctle | 9.69 | 10.10 | 10.69 | 8.55 | 8 to 11 |
| ctle_f3db_hz (3 dB below the peak) | ctle | 4.17e9 | 3.05e9 | 3.62e9 | 6.12e9 | |
| ctle_out_cm_v | ctle | 1.296 | 1.235 | 1.266 | 1.353 | 1.15 to 1.4 |
| ctle_supply_ma (CTLE, bias, iref) | ctle | 2.83 | 2.22 | 2.26 | 3.60 | about 3.3 (6 mW) |
| cmref_error_mv | ctle | -2.9 | -3.7 | -7.3 | -1.2 | |
| ctle_cal_cm_shift_mv (pads at rest) | ctle | -2.9 | -3.3 | -3.5 | -2.1 | |
| return_loss_db (10 MHz to 1 GHz) | rl | 26.8 | 19.4 | 22.4 | 20.7 | at least 10, budget 15 |
| cal_leak_mv | afe_cal | 0.087 | 0.091 | 0.141 | 0.066 | a few mV |
| cal_cm_shift_mv (with the square wave) | afe_cal | 2.2 | 12.9 | 13.6 | -1.3 | |

At typical the CTLE and its bias take 5.1 mW and the centre tap 0.51 mW.

The outer level follows from the DC gain. A ±400 mV outer symbol at the pads gives 0.4 × 0.756 = 302 mV at typical, and a DC sweep at the pads gave 314 mV because the pair expands slightly at large inputs. The channel's small DC loss brings this down a little, so L should land in the upper half of 250 to 320 mV.

The afe_cal shift of 13 mV at slow and slow_cold is a large-signal effect of the bench's square wave. Unequalized 40 ps edges drive the eye nodes to 1.6 V peak to peak in normal operation, the common mode dips by up to 160 mV at each edge, and its average falls. With the pads at rest the shift is about -3 mV at every corner (ctle_cal_cm_shift_mv).

The three benches take about 12 CPU seconds for all four corners (ctle 0.6 s, rl 0.5 s, afe_cal 2.0 s per corner).

## Not run

- Transient through the channel model, so the eye, the outer level L and the equalization are not yet confirmed with the real channel.
- Noise (`.noise`), mismatch and the CTLE's own offset. Note that calibration sees the dummy pair, so the signal pair's offset (about 1 mV sigma at the eye nodes by hand estimate) is not calibrated out.
- Supply rejection, ESD robustness and the pad clamp curves for the IBIS file.
- The common-mode droop during large, fast edges at slow and slow_cold has not been checked against the slicers' input range.
- The power-up after pd was released only in a scratch run (eye nodes within 5 mV of final about 60 ns after release, nbias settled after 30 ns).
