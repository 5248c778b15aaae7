# Channel

The channel is the bench's model of the board between the transmitter card and the receiver card. It carries three differential lanes side by side: the victim in the middle, neighbour a on one side and neighbour b on the other. Each lane runs through a via, 10 cm of stripline on the far card, a connector, 10 cm of stripline on the near card and a second via. The subcircuit also holds 200 fF per side at every transmitter and the board's 100 nF coupling capacitors at every receiver. It is bench material, not IP, and is built only from ideal R, L, C and K elements, so it gives the same figures at every corner.

The victim and neighbour a transmit from the far end and are received at the near end, so a gives far-end crosstalk (FEXT) at the victim's receiver. Neighbour b transmits from the near end, so it gives near-end crosstalk (NEXT) there.

## Design

### Stripline

Across the board the six conductors lie in the order a_p, a_n, v_p, v_n, b_p, b_n. Only neighbouring conductors couple, so the victim sees its neighbours through a_n to v_p and v_n to b_p. Each card's line is 20 slices of 5 mm, 40 in all. A slice holds, for each conductor, the self inductance, a skin network in series and a ground capacitor with a dielectric network in shunt, and the mutual inductances and coupling capacitors between neighbours.

| Quantity (per metre, per conductor) | Value |
|---|---|
| Dielectric constant | 4.2 (6.84 ns/m) |
| Odd-mode impedance | 45.5 Ω above the skin corner, 51 Ω at 1 GHz |
| Self inductance | 345.6 nH/m |
| Ground capacitance | 122.9 pF/m |
| Coupling within a lane | k = 0.1 and 13.7 pF/m (kC = kL) |
| Coupling between lanes | k = 0.0948 and 8.3 pF/m (kC = 0.068) |
| Resistance | 54 Ω/m at DC, 163 Ω/m at 100 MHz, 521 Ω/m at 1 GHz |
| Loss tangent | 0.02 at 1 GHz |

An ordinary 75 µm FR4 stripline loses about 0.13 dB/cm at 1 GHz, so it would need about 70 cm to reach the specified 10 dB, and a ladder that long would cost three and a half times as much in a transient. We kept 20 cm of delay and raised the conductor resistance about fourfold instead, as for a much narrower trace (`doc/failures/channel-short-line-loss.md`). The shapes of both losses are those of a real line. The skin network follows a conductor of finite thickness, flat at DC and rising as √f above about 11 MHz (`doc/failures/channel-skin-internal-inductance.md`), and the dielectric network holds the loss tangent within 10% of 0.02 from 200 MHz to 3 GHz. Note that the high resistance also brings a large internal inductance, so at low frequency the line is slower and higher in impedance than a wide trace would be: the victim's phase delay is about 2.4 ns at 10 MHz against 1.49 ns at 1 GHz.

A lumped ladder overstates the loss as the frequency nears its cutoff (about 9 GHz here). The three skin and two dielectric branches were therefore fitted with the 40-slice ladder's own insertion loss as the goal, while R(f) and G(f) were held within about 10% of the physical curves up to 2 GHz. G was held only from 200 MHz up, because below that the dielectric loss hardly counts (`doc/failures/channel-ladder-excess-loss.md`). In that fit one pair of the ladder stays within 0.4 dB of the distributed line up to 3 GHz and within 0.9 dB at 4 GHz. Its group delay runs 45 ps long at 2 GHz and 100 ps long at 3 GHz. Doubling the slices moves NEXT by 0.3 dB and FEXT by 0.04 dB at 1 GHz.

Within a lane the coupling is homogeneous, so the pair has no difference between its even and odd delays. Between lanes the inductive coupling is larger than the capacitive one, as in a stripline whose core and prepreg differ, and this difference is what gives the FEXT. A homogeneous stripline would have none. The sum of the two sets the NEXT. Above 500 MHz the NEXT ripples between -41 and -32 dB, because the backward coupling along the line adds to the connector's with changing phase. The 1 GHz figure lies inside that ripple, which runs from -34.3 dB at 0.8 GHz to -36.8 dB at 1.25 GHz.

Every set of six coupled inductors lists its non-adjacent pairs as couplings of exactly 0, which keeps ngspice from printing a warning for every slice (`doc/failures/channel-k-warnings.md`).

### Vias, connector and ends

| Part | Series L per conductor | Shunt C per conductor | Coupling within a lane | Coupling between lanes |
|---|---|---|---|---|
| Via (one per card) | 0.6 nH | 0.3 pF, half at each end | k = 0.2, 15 fF at each end | none (ground vias between lanes) |
| Connector | 1.4 nH | 0.5 pF, half at each end | k = 0.3, 37.5 fF at each end | k = 0.12, 15 fF at each end |

The transmitter ends (vf, af and bn) carry 200 fF per side for the transmitter's pad and ESD. The receiver ends (vn, an and bf) pass through 100 nF per side. The victim receiver's own 200 fF is not in the channel, because it belongs to the receiver's `esd` block. The coupling capacitors form a 10 µs time constant with the 50 Ω terminations, so a transmitter must hold 0 V differential at its own common mode through the operating point and the lead-in, or the pads keep a baseline for the whole run.

### Use in a lane bench

Drive vf and af from the victim's and a's transmitters and bn from b's transmitter, each 50 Ω per side. Connect vn to the receiver pads, and terminate an and bf with 50 Ω plus 200 fF per side. The channel has 2690 equations. A 100 ns transient of the channel alone at 2 ps steps takes 37 s of CPU with KLU and 59 s with the Sparse solver, and a lane bench should save only the nodes that it reads (`doc/failures/channel-transient-cost.md`).

## Ports

`.subckt channel vf_p vf_n vn_p vn_n af_p af_n an_p an_n bf_p bf_n bn_p bn_n`

| Port | Lane | End | Meaning |
|---|---|---|---|
| vf_p, vf_n | victim | far (transmitter card) | victim transmitter, 200 fF per side inside |
| vn_p, vn_n | victim | near (receiver card) | to the receiver pads, behind 100 nF per side |
| af_p, af_n | neighbour a | far | a's transmitter (FEXT aggressor), 200 fF per side inside |
| an_p, an_n | neighbour a | near | a's receiver, behind 100 nF per side |
| bf_p, bf_n | neighbour b | far | b's receiver, behind 100 nF per side |
| bn_p, bn_n | neighbour b | near | b's transmitter (NEXT aggressor), 200 fF per side inside |

## Results

The AC figures are mixed-mode (differential drive, differential receive) with 50 Ω per side at every port and 200 fF per side at every receiving port. The pulse is 800 mV into a matched load (1.6 V open circuit from 50 Ω per side), 500 ps wide at half height with 40 ps edges. `channel_ac` gave the same figures at typical, slow, slow_cold and fast.

| Figure | Bench | Value | Target |
|---|---|---|---|
| channel_il_db (1 GHz) | channel_ac | 10.00 dB | 10.0 ± 0.5 dB |
| channel_next_db (1 GHz) | channel_ac | -35.00 dB | -35 ± 1 dB |
| channel_fext_db (1 GHz) | channel_ac | -32.00 dB | -32 ± 1 dB |
| channel_delay_ns (group delay at 1 GHz) | channel_ac | 1.494 ns | |
| channel_il_2ghz_db | channel_ac | 14.47 dB | |
| channel_il_4ghz_db | channel_ac | 25.03 dB | |
| channel_zdiff_ohm (into vf at 1 GHz) | channel_ac | 103.7 Ω | |
| pulse_worst_difference_mv (transient against FFT) | channel_pulse, pulse_check | 0.034 mV | |
| pulse_peak_transient_mv | channel_pulse, pulse_check | 422.4 mV | |
| pulse_peak_fft_mv | channel_pulse, pulse_check | 422.4 mV | |
| pulse_peak_delay_ns (peak after the pulse centre) | channel_pulse, pulse_check | 1.65 ns | |
| pulse_cursor_pre_mv | channel_pulse, pulse_check | 18.3 mV | |
| pulse_cursor_main_mv | channel_pulse, pulse_check | 422.4 mV | |
| pulse_cursor_post1_mv | channel_pulse, pulse_check | 122.1 mV | |
| pulse_cursor_post2_mv | channel_pulse, pulse_check | 47.7 mV | |
| pulse_cursor_post3_mv | channel_pulse, pulse_check | 24.5 mV | |

The cursors are read from the transient one UI apart about its peak. The UI is taken as the source pulse's width at half height.

![Insertion loss, NEXT and FEXT](../plots/channel_loss.png)

The plot is drawn by `doc/plots/channel_loss.sh`, which runs `channel_ac` and needs gnuplot with the pngcairo terminal.

### Pulse check

`benches/channel_pulse.sp` runs the pulse as a transient (1 ps steps, 24 ns) and sweeps the same netlist in AC from 9.765625 MHz to 20 GHz in 2048 equal steps. `pulse_check` multiplies the sampled source by the transfer function with an FFT over one 102.4 ns period (65536 points), compares the result with the transient, and prints the figures above. The DC bin, which the coupling capacitors would zero, is taken from the first bin, since the transient is far shorter than their 10 µs time constant. It exits with 1 on a missing or garbled file, on a sweep off its linear grid, on a sweep that ends before the transfer function has fallen by 60 dB, and on a transient longer than the period. Scaling the transfer function by 5% gives a 21 mV difference, so the 0.034 mV agreement is not an accident of the comparison.

```
benches/run.sh benches/channel_ac.sp typical RUNDIR
benches/run.sh benches/channel_pulse.sp typical RUNDIR
build/bin/pulse_check RUNDIR/channel_pulse_tran.txt RUNDIR/channel_pulse_ac.txt
```

### CPU time

| Run | CPU |
|---|---|
| channel_ac (three copies, 541 frequencies) | 2.7 s |
| channel_pulse (24 ns transient and 2048-point AC) | 42 s |
| pulse_check | 0.05 s |
| 100 ns transient of the channel alone, 2 ps steps, KLU | 37 s |
| the same with the Sparse solver | 59 s |

## Not run

No figure was taken from a drawn board, a field solver or a measurement, and no standard's channel was used. The ladder's accuracy against the distributed line comes from the design fit of a single pair, not from a bench. Return loss, mode conversion and common-mode figures of the channel were not measured. The aggressors' pulse responses at the victim were not measured here, since the lane and model benches take them at the eye nodes. The channel figures have no rows in the signoff configuration.
