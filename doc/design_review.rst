Design review
=============

The architecture was read before any design work by reviewers who had only the specification and the architecture, and who worked concrete cases through it by hand and at update level. A second reading of the architecture added cases S1 to S5, and a reading of the first lane added E1 to E4 and T1 to T6. E5 came from the model's long-pattern eyes. L1 and M1 were found while building the logic and the model. A third reading, of the plan for the drawn front end and the views, added V1 to V7, and the extraction of the drawn front end added X1 and X2. A reading of the lane as a running link added V8 to V10. Each row below gives the failing case, its severity, what we did about it, and the run or test that covers it now. Rows whose part is not built yet say so and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Bang-bang CDR at Kp = 3/8 step with three updates of loop delay slews at 0.1 UIpp and peaks 1.5 to 3.8 dB. The rounded code cycles over ±1.5 steps, or ±2.55 with 0.7 step of DNL.
     - serious
     - Gear shift. Acquisition runs at Kp = 3/8, Ki = 2^-8; tracking gains are picked from the model's jitter transfer with both delays (Kp 3/32 to 3/16, Ki 2^-10 to 2^-13).
     - Gear shift in the logic (``rtl/rx_loop_filter.sv``, registers 0x04 to 0x07). Tracking gains Kp = 3/32, Ki = 2^-12 from the update-level loop (``doc/cdr.md``); bench ``model`` prints ``jtf_peaking_db`` and ``limit_cycle_steps`` with the prediction beside it.
   * - R2
     - A 32-tap ladder has 16 symmetric pairs and no mid tap. Its full scale falls below the outer level, so the threshold search never crosses 1/8 and times out.
     - serious
     - The DAC is a 62-segment ladder with 63 taps. Code k takes taps mid ± k and the mid tap feeds the middle and edge slicers.
     - DAC bench over all 32 codes (``benches/dac.sp``), run inside benches ``model`` and ``lane`` at every corner.
   * - R3
     - The ladder step follows res_high_po over corners (1.46:1) while the outer level is a resistor ratio. A tight LSB window and full scale ≥ 1.2 L at fast cannot both hold, and the top tap can run out of headroom at slow.
     - moderate
     - LSB set at typical (14 to 16 mV) for full scale ≥ 1.2 L at fast; the larger slow LSB is carried in the eye budget; 200 mV of headroom for the top current source at slow.
     - ``benches/dac.sp`` prints LSB, full scale and headroom at every corner; bench ``model`` prints ``dac_full_scale_over_level``.
   * - R4
     - The threshold search took the first code under 1/8 and rounded two thirds of it, so the outer threshold could land a whole LSB off.
     - moderate
     - Interpolate the 1/8 crossing between the bracketing codes and round once at 2L/3.
     - Logic bench case 7 (trained code within ±0.5 LSB of 2L/3 at three known levels, one crossing on a code) and ``tests/rtl/tb_threshold_search.sv``; the planted fault ``logic_search_bracket`` is caught by it. The lane takes the DAC code that the logic trains on the model.
   * - R5
     - A transmission gate across the eye nodes leaves 13 to 90 mV of live PAM4 during offset calibration, so the trim ends 17 to 30 mV off.
     - serious
     - ``cal_en`` steers both CTLE tails into a matched dummy pair on the same loads, with its gates at vcm.
     - Bench ``lane`` prints ``cal_eye_pp_mv`` with data and both aggressors running; ``benches/afe_cal.sp`` does the same with a square wave, eye nodes loaded by the slicers.
   * - R6
     - The operating point charges the 100 nF coupling capacitors to the first symbol, leaving a baseline of 94 to 133 mV at the eye nodes for the whole run.
     - serious
     - The bench transmitters sit at their own common mode with 0 V differential through the operating point and the lead-in.
     - Bench ``lane`` prints the mean eye-node differential over the lead-in (``baseline_mv``).
   * - R7
     - From cold, the coupling capacitors charge through the vcm divider in about 1 ms, so a short power-up time-out ends wake-up in the failed state.
     - serious
     - vcm and the termination stay on under pd; power-up waits for the CTLE output common mode with a time-out of at least 2 ms.
     - Power-up time-out of 500,000 cycles (2 ms) in the sequencer; logic bench case 4 (cm_ok at 1.5 ms still locks, no cm_ok ends in status 0x81 at 2 ms); ``benches/cm_window.sp`` times cm_ok after pd.
   * - R8
     - Mixing 50 ps bench edges 250 ps apart gives 4 to 6 steps of INL and code steps of up to 10 steps.
     - serious
     - Each selected phase is slowed to a 300 to 400 ps ramp before the weighted units, and the edge is restored after the mixing node.
     - ``benches/pi.sp`` prints phase per code, INL and DNL at every corner and feeds the model inside benches ``model`` and ``lane``.
   * - R9
     - The lane's CPU time is about twice the first estimate, and a fault on a lane row would rerun four lanes.
     - moderate
     - A 20-symbol lane was timed at slow before the symbol count was fixed, and the bench's minutes were set from it. Faults go on short benches only.
     - CPU time of every bench in the README; faults sit on benches ``rl``, ``logic`` and ``model``, never on ``lane``.
   * - S1
     - A code step across a quadrant boundary changes the one-hot quadrant and the weight at once, from standard cells with no timing against the 1 GHz phases. The slice can sit at the wrong end of the quadrant for a moment or emit a runt pulse that slips a divider.
     - serious
     - The weights are ordered so that at every boundary only the phase input that carries no weight is switched (selection of A and B inputs with a thermometer that counts up in even quadrants and down in odd ones). Retiming the controls in each slice goes with the logic.
     - One select bit per input and a latch per control inside the slice, opened in the quiet window of the ramps (``spice/pi_slice.sp``). ``benches/pi_step.sp`` steps through every quadrant boundary and a mid-quadrant step both ways at eight launch times over the period, and 16 to 15 and back every 5 ps over the 60 ps where the slow_cold latch pulse ends, and prints the worst excess beyond the line between the codes (``pi_step_excess_steps``). On the slice of 73bd159 that is at most 0.35 step at the four corners and 0.26 at the seven crossings (schematic). The end units join an input only early in the latch pulse and leave it only after the selects have shut, because a select written late in the pulse switched ramp A under a unit that mixed it, up to 1.35 steps beyond the line on the slice of 477d965 (``doc/failures/pi-launch-window.md``).
   * - S2
     - The logic drives pd, which stops clk250, its only clock, so it can never release pd again. First power-up has the same loop.
     - serious
     - pd is an input of both ``rx_top`` and the logic, never an output of the logic, and the logic gets an asynchronous reset that sets a valid interpolator code.
     - pd is an input of ``rx_top`` and ``rx_logic``; logic bench cases 5 and 6 (pd and rst_n in every state, code 0's controls without a clock, wake-up again to lock) and ``make reset-test``.
   * - S3
     - With residual offsets of 1.6 mV (middle) and 2.5 mV (edge) of one sign on a quiet line with 1.5 mV rms of noise, the transition rate is 0.255, early and late balance, and same-sign edge agreement is 0.92, so lock stays high.
     - serious
     - Edge agreement is required separately on positive and on negative same-sign pairs, each with a minimum count. The noise-only case runs with offsets of both signs, also after training.
     - Split edge agreement in ``rtl/rx_lock_detector.sv``; logic bench case 8 (residuals of both signs after training and from wake-up, lock never asserted, and a copy that pools the polarities is caught); bench ``model`` prints ``noise_lock_asserted``.
   * - S4
     - The IBIS clamp sweep of one pad sees 50 Ω plus the 1.4 kΩ vcm divider, about 1.45 kΩ a pin, so the board team would see a nearly open receiver.
     - serious
     - The clamp sweeps hold the internal vcm node at its bias, and the termination is counted in one table only. The IBIS file's differential return loss is compared with bench ``rl``.
     - Not built yet (IBIS). Pending.
   * - S5
     - The wake-up sequence waits for the CTLE output common mode, which no port of ``rx_top`` shows, and a fixed delay is either too short for a cold start or too long for a warm wake-up.
     - serious
     - A window comparator on the CTLE output common mode, with its output brought out of ``rx_top`` to a synchroniser in the logic. Cold and warm settling go into the model.
     - ``spice/cm_window.sp`` in ``rx_top`` with cm_ok as a port, a two-stage synchroniser in the logic; ``benches/cm_window.sp`` at every corner and logic bench case 4.
   * - E1
     - The CTLE met its 8 to 11 dB peaking target and over-equalized this channel (h1 = -64 mV against h0 = 320 mV at typical, -88 mV at slow_cold), so the pulse-peak rule sampled in a trough and the eyes were 6.5 to 33 mV.
     - serious
     - RS 700 Ω and CS 0.30 pF set from the pulse, not from a peaking figure; the phase and threshold come from the logic's training.
     - ``benches/ctle_pulse.sp`` prints h-1 to h2 and h1/h0 over the phases near the peak at every corner; bench ``model`` prints the cursors at the trained phase; rows ``eye`` and ``lane_corners``.
   * - E2
     - The interpolator bench loaded the clock buffer with 125 fF, while in ``rx_top`` ck0b drives three slicers, the divider and wire, so the lane sampled about 60 ps later than the bench predicted.
     - moderate
     - Phase per code from ``benches/pi.sp`` under its lumped load, plus each buffer's shift under its real load from ``benches/clock_load.sp`` (three slices at one code, one buffer into the lumped load, one into the data clock's three slicers, divider and wire, one into the edge clock's one slicer, divider and wire). The shifts are -1.1 to -2.4 ps for the data clocks and -5.4 to -8.6 ps for the edge clocks over the corners, and the same at codes 0 and 8 within 0.05 ps (schematic, commit f322dea).
     - Bench ``lane`` prints ``clock_offset_ck*b_ps`` between each transistor clock edge and the model's sampling instant; at typical on commit f322dea they were 0.3, 0.6, 0.4 and 1.1 ps (``signoff sim``, schematic), against -0.7, -5.7, -0.6 and -5.2 ps with the lumped load alone; row ``model_agreement``.
   * - E3
     - All three transmitters shared one lead-in, so the aggressors sat at one phase; with both delayed by 125 ps the lane made an error and the upper eye fell to 6.9 mV.
     - serious
     - The aggressor delay is swept over one UI by superposition on the model's eye-node pulse responses, and the model and the transistor lane run at the worst delay.
     - Benches ``model`` and ``lane`` print ``aggressor_delay_ps``; rows ``eye``, ``lane_corners`` and ``model_agreement`` at that delay.
   * - E4
     - The lane stopped 27 sampled symbols before they reached the demultiplexer's output and took the eye over the compared symbols only.
     - moderate
     - The run lasts until every sampled symbol has left the demultiplexer, every sent symbol is compared and enters the eye, and each threshold's margin is printed.
     - Bench ``lane``: ``symbols_compared``, the eye over exactly one sample per symbol (``gather_eye`` fails otherwise), ``margin_*_mv``.
   * - E5
     - The victim repeats every 127 symbols while the aggressors' PRBS9 and PRBS11 do not, and the lane searched the aggressor delay on its own 127 symbols, where the aggressors always started at their first symbol. Over 4,094 symbols at the worst delay the model gave 71.6, 38.4, 66.1 and 44.3 mV at typical, slow, slow_cold and fast, so the slow eye that the specification asks for was not there, and the worst window over every alignment was 57.2, 21.1, 47.4 and 36.9 mV (model of commit 677b596 on the block figures of 475e083, schematic).
     - serious
     - The model searches the delay and both aggressors' pattern offsets over every window that a link which never stops meets (``model::search_alignment``), and the lane sends the aggressors from the offsets found. A pole at the CTLE's gates near 4.3 GHz, with CS and the output plates set again, raised the model's eye at the worst alignment to 71.5, 49.9, 62.8 and 51.2 mV (bench ``model`` on the working tree of 3d0aaf3 with the CTLE of 8a67418, schematic). Three attempts that fell short are recorded in the failure notes.
     - Unit tests ``alignment_finds_a_planted_window``, ``alignment_matches_the_lane_model_everywhere``, ``decks_aggressor_offsets_shift_their_data``; bench ``lane`` prints ``aggressor_delay_ps``, ``far_offset`` and ``near_offset`` and fails when its model eye is not the search's; bench ``model`` prints ``eye_worst_alignment_mv``; rows ``eye``, ``lane_corners`` and ``model_agreement`` at that alignment. In the sign-off run of dcd7436 (clean clone, schematic) the transistor eyes there were 71.4, 52.8, 65.1 and 50.2 mV with the model within 0.9 to 7.3%, and slow_cold made one symbol error on a +1 sample 11 mV under the DAC threshold, because the model had trained the DAC with the slicer bench's threshold gain and not the lane's. With the gain taken in place, the sign-off run of 181f129 (clean clone, schematic) made no error at any corner, with transistor eyes of 71.5, 52.9, 64.7 and 49.6 mV and the model within 0.4 to 7.5%. The extracted CTLE is judged in the layout work, not yet.
   * - T1
     - With vcm at 2/3 of the supply a long outer run put the CTLE tail into triode at ss and -40 °C.
     - serious
     - vcm at 5/7 of the supply, wider steering switches and tails at 128 units a side, each unit 4/0.5 µm so that the tail keeps its room with low passives as well.
     - ``benches/ctle_dc.sp`` prints Vds - Vdsat of pair, cascodes and tails at ±400 mV at every corner (74 mV worst at the locked corners, the pair at slow; 59 mV at the crossed slow_hot_rc_low, commit d8c59eb, schematic).
   * - T2
     - Calibration through the dummy pair does not see the signal pair's mismatch, which reaches the eye nodes in operation.
     - serious
     - The offset bench puts both CTLE pairs, the tails and the slicers under mismatch and measures the residual in normal operation at the eye nodes.
     - Bench ``offset`` (row ``offset``, 20 samples).
   * - T3
     - Two one-hot select lines retimed apart can read as no selection mid-change and drop an edge.
     - moderate
     - One select bit per input with its complement made in the slice, with clocked feedback so that a half-written select resolves.
     - ``benches/pi_step.sp`` with launch times over the whole period and the fine launches of S1.
   * - T4
     - pd stops clk250 before a synchroniser sees it, so lock would stay high and the integrator stale.
     - moderate
     - pd clears the sequencer, lock and status asynchronously; its release is synchronised.
     - Logic bench case 5; ``tests/rtl/tb_power_down.sv``.
   * - T5
     - The DAC's top tap at slow needs the mid tap near 1.22 V, not the 1.4 V that the common-mode budget allowed.
     - moderate
     - Eye-node common mode 1.19 V at slow, cmref tracking it.
     - ``benches/dac.sp`` with the real cmref and slicer loads: 280 mV of top headroom at slow.
   * - T6
     - A plain decap against the 1 nH package resonates near 500 MHz with a high Q on a clk250 harmonic.
     - moderate
     - A damped decap block (``spice/decap.sp``: 40 pF plain, 200 pF behind 3.2 Ω) in ``rx_top``.
     - ``benches/supply.sp`` at every corner (18.5 to 21.3 mV of ripple, Q 0.6 to 0.7); bench ``lane`` feeds ``rx_top`` through the package and prints ``supply_ripple_mv``.
   * - L1
     - On a lane whose symmetric transitions cross zero at one instant (noise free, or little data-dependent jitter), the early/late balance (E - L within S/8) failed in 14 to 22% of S per window, because the loop settles where the signs of its 32-UI sums balance and not where single votes do. The model never locked noise free at typical and slow_cold, and the lane's training lost lock at typical.
     - serious
     - The lock detector balances the loop's own up and down decisions instead (U - D within (U + D)/8) over the window's 256 decision slots; the rate window and the split edge agreement are unchanged. Found while building the model, after the architecture was reviewed.
     - ``tests/rtl/tb_lock_detector.sv`` (sharp crossings, the old criterion fails it), a model test at every tenth of a step, logic bench case 8 for the false-lock case, and ``noise_free_lock_losses`` and ``training_lock_losses`` in bench ``model``.
   * - M1
     - The model took its pulses from a transient with the slicers held in reset, while in the lane about four slicers evaluate at any time and load and discharge the eye nodes at every clock edge. The eye node was slower on transistors, and at slow the model's worst eye was 32.5% above the lane's.
     - serious
     - The model's pulses come from a second front-end transient that clocks the slicers as in the lane, placed from the first one's balance point. Found while comparing the model with the lane.
     - ``doc/failures/model-clocked-slicer-load.md``; row ``model_agreement`` at every corner.
   * - V1
     - The runners wrote the sign-off netlist ahead of ``spice/afe.sp``, and ngspice keeps the first of two subcircuits of one name with only a warning. Once the afe is extracted, faults ``ctle_cs_size`` and ``term_strip_width`` would patch files that no simulation reads, and ``benches/rl.sp``, which placed ``term``, ``vcm``, ``ctle_bias`` and ``ctle`` itself, would stay on the schematic.
     - serious
     - Every bench with the front end places ``esd`` and ``afe``. ``benches/run.sh`` and the offset bench add ``afe`` and ``rx_top`` from the tree only where the netlist lacks them, and every runner fails on ngspice's redefinition warning. Bench ``rl`` runs through ``benches/run.sh``. The circuit faults moved to cells that stay schematic: ``esd_pad_cap_unit`` (the ESD cell's pad metal estimate entered in pF, bench ``rl``) and ``dac_segment_length`` (DAC ladder segments a tenth as long, bench ``model``).
     - Unit tests ``spice_bench_runner_appends_only_missing_levels`` and ``spice_bench_runner_fails_on_a_subcircuit_defined_twice`` (cases in ``tests/cases/``); the clean-clone sign-off runs of 7fb3328 and 8513c7c, with both circuit faults and the logic fault caught at every corner of their rows, and that of 55d0766 with the afe extracted: all three caught again, return loss on the extracted afe, and the layout fault ``afe_tail_strap`` caught by LVS.
   * - V2
     - The lane carries about 200 UI while the logic locks after 13 µs, so an AMI run on the lane's patterns alone would decide every symbol before calibration.
     - serious
     - AMI_Init takes the trained codes and the aggressor delay and replays the lane's codes on its 127 symbols, and a second run with a preamble of at least 40 µs must lock and dwell within ±2 steps of the model's code.
     - Bench ``lane`` replays the lane's codes and alignment on its 127 symbols with their run-in, then runs the library on 48 µs of PRBS7 with noise and no codes, and prints ``ami_training_lock``, ``ami_lock_time_us``, ``ami_dwell_code`` and ``ami_dwell_steps_from_model``. A run that does not hold lock or dwells more than two steps from the model's code leaves ``ami_eye_error_pct`` out, so row ``ami_agreement`` fails. ``make ami-test`` case "training locks and dwells within 2 steps of the model's code". In the clean-clone sign-off run of cb7f056 the library locked 13.50 to 14.30 µs into its preamble and dwelt at the model's code at every corner.
   * - V3
     - The transistor eye exists only inside bench ``lane``. A separate AMI test would either rerun the lane (about 28 CPU-minutes a corner) or judge a committed, stale eye.
     - serious
     - Bench ``lane`` runs pyibis-ami after its transient and prints ``ami_eye_error_pct``, held by locked row ``ami_agreement`` (20 %) at every corner.
     - Row ``ami_agreement`` at every corner, from bench ``lane``'s own runs of the library (AMI library note): 7.49, 6.05, 1.37 and 3.54 % at typical, slow, slow_cold and fast in the clean-clone sign-off run of cb7f056, extracted afe.
   * - V4
     - Magic extracts the afe flat, so its tail, reference and replica arrays add about 280 MOSFETs, about 9 % more lane transient and a third more offset deck a corner.
     - moderate
     - The extracted lane is timed on a short run at slow first, the CPU of each bench is recorded schematic against extracted, and the cost is cut where it lands, never by dropping a corner or a row.
     - Partly covered. The CPU of each bench, schematic (181f129) against extracted (55d0766), is in the README. The extracted afe has 427 MOSFETs where the schematic had 32 instances, and it cost more than this case predicted: the lane transient a third more, the front-end decks 50 to 90% more and a sample of the offset bench about three times as much. The extracted lane was not timed on a short run first, and the cost is not cut yet (``signoff-cpu`` and ``offset-cost`` in ``signoff/pending``).
   * - V5
     - The kit's generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 µm, and the vcm divider's strips were 2 µm wide, so they could not come from a generator and a hand-drawn strip would fail LVS.
     - moderate
     - The seven strips are 2.85 µm wide, their length set again for 980 Ω, so vcm stays at 5/7 of the supply behind 1.4 kΩ. Every other strip and plate of the afe already has a generator's width.
     - ``benches/ctle_dc.sp``, ``benches/ctle.sp`` and ``benches/rl.sp`` at the four corners on eb68628 and 7fb3328 (schematic): vcm 1.2857, 1.2214, 1.2214 and 1.3500 V both times, and the CTLE's DC gain, the eye-node common mode and return loss unchanged (block note of the front end, section Centre-tap strips). One strip measures 980.1 Ω at typical. LVS of the drawn afe matches the 2.85 µm strips (``signoff run signoff/afe.toml``).
   * - V6
     - An AMI test that calls GetWave once at 64 samples a UI passes a wrapper that drops part of a word at each block end, or that ignores Init's sample interval.
     - moderate
     - GetWave keeps its state between calls, and the test runs the same case in 1,000-sample blocks and at 32 and 64 samples a UI and requires the same decisions.
     - ``make ami-test`` cases with 1,000-sample blocks and at 32 samples a UI, each against one block at 64 (same decisions, values within 0.011 mV), and unit test ``ami_view_block_size_does_not_change_decisions`` with blocks of 64, 77 and 1,000 samples.
   * - V7
     - The model and the transistors agree within 1 % while the corners' eyes differ by 6 %, so a library that loads the wrong corner's CTLE still passes a 20 % bar.
     - moderate
     - The parameter file names its corner and Init refuses another, and the AMI eye is also printed against the model's eye on the same symbols.
     - ``make ami-test`` case "a slow Corner with a typical corner file is refused" and unit test ``ami_view_refuses_another_corner_and_a_bad_matrix``; bench ``lane`` prints ``ami_model_error_pct`` beside ``ami_eye_error_pct``.
   * - X1
     - The first draw of the afe coupled ep to en by 19 fF, gp to gn by 11 fF and sa to sb by 36 fF, and put 69 fF of wiring on each eye node. At fast its extracted CTLE lost 1.6 dB at 2 GHz and 3 dB at 4 GHz against the schematic (``benches/ctle_gain.sp``'s deck on a draw that was not committed).
     - moderate
     - The eye-node buses moved to the outer edges of their rows and the lines under the loads apart, and the output-pole plates, the gate-pole plates and CS shrink in the schematic and the layout together (5 to 3.7 µm, 3 to 2.3 µm, 17.3 to 15.8 µm in the end), so that the extracted CTLE has the gain of the schematic from before the layout.
     - ``make afe-compare`` (gain of schematic and extraction at four corners, block note of the front end, section Layout); rows ``eye``, ``lane_corners`` and ``model_agreement`` on the extracted afe; ``doc/failures/afe-layout-eye-node-coupling.md``.
   * - X2
     - The kit's nfet_01v8 models are binned by width, with a bin edge at 7 µm for L = 0.15 µm. Drawn as 5 µm fingers, the 60 and 80 µm devices of the CTLE core were simulated in another bin than in the schematic: DC gain -0.5 dB at fast and +0.15 to +0.25 dB elsewhere, and a model eye of 38.4 mV at slow_cold at the worst alignment (bench ``lane`` on 3701b24, extracted), below row ``eye``.
     - serious
     - The core rows are drawn from single 10 µm fingers, in the schematic's bin and with its drain and source areas (eab4910), and the plates and CS are set again on that extraction (fdb647a: 3.7 µm, 2.3 µm, 15.8 µm).
     - ``make afe-compare`` (the extracted DC gain equals the schematic's at every corner, and the gain to 4 GHz follows the schematic from before the layout within 0.3 dB); rows ``eye``, ``lane_corners`` and ``model_agreement`` on the extracted afe; ``doc/failures/afe-layout-finger-bin.md``.
   * - V8
     - Bench ``lane`` had a 70-minute time-out, and its chain at fast (block decks, calibration check, a transient of about 1,400 CPU-seconds) took most of the sign-off's 32.8 minutes on 181f129. On cores half as fast, with the extracted afe adding to the transient and a third or more to the small front-end decks, the bench would time out, and rows ``eye``, ``lane_corners``, ``model_agreement`` and ``ami_agreement`` would fail with it: SIGNOFF FAIL, not OPEN.
     - serious
     - Every bench has a time-out of at least twice its slowest corner's wall time in the clean-clone run (bench ``lane`` 120 minutes, ``model`` 30, and ``flow`` 62 against its 30.1 minutes in the clean-clone run of cb7f056). The in-place threshold transient covers only a window around the switching point that the DAC bench predicts, with the gain unchanged within 0.11 % at every corner (model note, section on the threshold in place). The run-in's transient is paid inside bench ``lane``, whose quiet lead-in went from 6 to 4 ns.
     - The README's table of bench wall times (slowest corner against each time-out, clean-clone sign-off run of c8610fa: bench ``lane`` 36.8 minutes at fast, ``model`` 7.1) and its CPU table, the extracted afe before (55d0766) against after. The whole run stays over its CPU budget, and ``signoff-cpu`` stays in ``signoff/pending``. The extracted lane was not timed on a short run before it was listed (case V4).
   * - V9
     - The plan had AMI_Init take the trained codes and the aggressor delay, while the lane runs the delay and both aggressors' pattern offsets. A library built to the plan sends the aggressors from offset 0. That window is near the model's long-pattern eye (68.1 mV at slow and 65.0 mV at fast on 181f129) against transistor eyes of 52.9 and 49.6 mV, 29 to 31 % apart with a 20 % limit.
     - serious
     - AMI_Init takes both pattern offsets beside the delay, and bench ``lane`` passes all three.
     - Bench ``lane`` passes the delay, both offsets and both run-ins, runs the library again at offsets (0, 0) and prints ``ami_eye_other_offsets_mv``; an equal eye leaves ``ami_eye_error_pct`` out. Unit test ``ami_view_agrees_with_the_model_on_the_lane_symbols`` (the library's samples equal the model's within 1 µV on the lane's symbols at offsets 478 and 442, and move by over 10 mV at offset 0), ``make ami-test`` case "aggressor offsets (0, 0) give other samples than (478, 442)", and row ``ami_agreement``. In the clean-clone sign-off run of cb7f056 the eye at offsets (0, 0) was 93.7 to 109.3 mV against 54.7 to 66.5 mV at the lane's alignment.
   * - V10
     - The lane's transmitters sat at their common mode until the first compared symbol, and the search and the model's eye assumed the same silence. The victim's pulse lasts 34 UI and the aggressors' 14 UI, so symbols 0 to 33 lacked part of their own ISI and symbols 0 to 13 part of the crosstalk, states that a running link never reaches. In the clean-clone sign-off run of 35bde39 (schematic) the worst eye at every corner was set by a symbol among 0 to 33, while over symbols 34 to 126 the worst eyes were 88.2, 99.9, 98.5 and 93.3 mV.
     - serious
     - A run-in. After a quiet part of 4 ns each transmitter sends the symbols of its pattern that precede the compared window, as many as the model keeps of its pulse: the victim's last 34 symbols of its period and each aggressor's 14 symbols before its offset. The alignment search and the model's eye include it, and only the 127 symbols after it are compared. The bench prints the compared symbols that set each eye, for the transistors and the model.
     - Model tests ``run_in_gives_the_eye_of_a_running_link`` (a long-tailed pulse gives the eye of patterns sent forever, a silent start another), ``run_in_search_matches_the_model_everywhere`` and ``run_in_of_the_deck_is_what_the_search_assumed`` (the deck's transmitters read back symbol by symbol give the eye that the search found). Rows ``eye``, ``lane_corners`` and ``model_agreement`` at every corner on the extracted afe in the clean-clone sign-off run of c8610fa: 0 errors, worst eyes of 61.8, 62.9, 59.4 and 52.8 mV, the model within 0.26 to 8.26 %, and the same two symbols setting the worst eye in the model and the transistors at every corner (lane note, section Results).
