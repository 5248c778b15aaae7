Design review
=============

The architecture was read before any design work by reviewers who had only the specification and the architecture, and who worked concrete cases through it by hand and at update level. A second reading of the architecture added cases S1 to S5. Each row below gives the failing case, its severity, what we did about it, and the run or test that covers it now. Rows whose part is not built yet say so and stand in ``signoff/pending``.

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
     - Not built yet (logic and model). Rows ``jtf_peaking`` and ``limit_cycle`` are pending.
   * - R2
     - A 32-tap ladder has 16 symmetric pairs and no mid tap. Its full scale falls below the outer level, so the threshold search never crosses 1/8 and times out.
     - serious
     - The DAC is a 62-segment ladder with 63 taps. Code k takes taps mid ± k and the mid tap feeds the middle and edge slicers.
     - DAC bench over all 32 codes (``benches/dac.sp``), run inside bench ``lane`` at every corner.
   * - R3
     - The ladder step follows res_high_po over corners (1.46:1) while the outer level is a resistor ratio. A tight LSB window and full scale ≥ 1.2 L at fast cannot both hold, and the top tap can run out of headroom at slow.
     - moderate
     - LSB set at typical (14 to 16 mV) for full scale ≥ 1.2 L at fast; the larger slow LSB is carried in the eye budget; 200 mV of headroom for the top current source at slow.
     - DAC bench prints LSB, full scale and headroom at each corner. Full scale over L in the model bench is not built yet.
   * - R4
     - The threshold search took the first code under 1/8 and rounded two thirds of it, so the outer threshold could land a whole LSB off.
     - moderate
     - Interpolate the 1/8 crossing between the bracketing codes and round once at 2L/3.
     - Not built yet (logic). The lane's stand-in rule rounds once at two thirds of the measured outer level.
   * - R5
     - A transmission gate across the eye nodes leaves 13 to 90 mV of live PAM4 during offset calibration, so the trim ends 17 to 30 mV off.
     - serious
     - ``cal_en`` steers both CTLE tails into a matched dummy pair on the same loads, with its gates at vcm.
     - Bench ``lane`` prints the eye-node differential with ``cal_en`` asserted while data and both aggressors run (``cal_eye_pp_mv``); ``benches/afe_cal.sp`` does the same with a square wave.
   * - R6
     - The operating point charges the 100 nF coupling capacitors to the first symbol, leaving a baseline of 94 to 133 mV at the eye nodes for the whole run.
     - serious
     - The bench transmitters sit at their own common mode with 0 V differential through the operating point and the lead-in.
     - Bench ``lane`` prints the mean eye-node differential over the lead-in (``baseline_mv``).
   * - R7
     - From cold, the coupling capacitors charge through the vcm divider in about 1 ms, so a short power-up time-out ends wake-up in the failed state.
     - serious
     - vcm and the termination stay on under pd; power-up waits for the CTLE output common mode with a time-out of at least 2 ms.
     - Not built yet (logic, and the common-mode detector of S5).
   * - R8
     - Mixing 50 ps bench edges 250 ps apart gives 4 to 6 steps of INL and code steps of up to 10 steps.
     - serious
     - Each selected phase is slowed to a 300 to 400 ps ramp before the weighted units, and the edge is restored after the mixing node.
     - Interpolator bench (``benches/pi.sp``) prints phase per code, INL and DNL, and runs inside bench ``lane`` at every corner.
   * - R9
     - The lane's CPU time is about twice the first estimate, and a fault on a lane row would rerun four lanes.
     - moderate
     - A 20-symbol lane was timed at slow before the symbol count was fixed, and the bench's minutes were set from it. Faults go on short benches only.
     - CPU time in the README.
   * - S1
     - A code step across a quadrant boundary changes the one-hot quadrant and the weight at once, from standard cells with no timing against the 1 GHz phases. The slice can sit at the wrong end of the quadrant for a moment or emit a runt pulse that slips a divider.
     - serious
     - The weights are ordered so that at every boundary only the phase input that carries no weight is switched (selection of A and B inputs with a thermometer that counts up in even quadrants and down in odd ones). Retiming the controls in each slice goes with the logic.
     - ``benches/pi_step.sp`` steps a transistor slice through all 64 codes both ways with the controls skewed 200 ps both ways. It saw no runt pulse at any corner (shortest pulse 385 ps), but with the weights ahead of the selection one period lands up to 3.6 steps off at a boundary, so the update order (weights first into codes 0, 16, 32 and 48, selection first out of them) belongs to the control retiming, which is pending.
   * - S2
     - The logic drives pd, which stops clk250, its only clock, so it can never release pd again. First power-up has the same loop.
     - serious
     - pd is an input of both ``rx_top`` and the logic, never an output of the logic, and the logic gets an asynchronous reset that sets a valid interpolator code.
     - Not built yet (logic). Pending.
   * - S3
     - With residual offsets of 1.6 mV (middle) and 2.5 mV (edge) of one sign on a quiet line with 1.5 mV rms of noise, the transition rate is 0.255, early and late balance, and same-sign edge agreement is 0.92, so lock stays high.
     - serious
     - Edge agreement is required separately on positive and on negative same-sign pairs, each with a minimum count. The noise-only case runs with offsets of both signs, also after training.
     - Not built yet (logic and model). Pending.
   * - S4
     - The IBIS clamp sweep of one pad sees 50 Ω plus the 1.4 kΩ vcm divider, about 1.45 kΩ a pin, so the board team would see a nearly open receiver.
     - serious
     - The clamp sweeps hold the internal vcm node at its bias, and the termination is counted in one table only. The IBIS file's differential return loss is compared with bench ``rl``.
     - Not built yet (IBIS). Pending.
   * - S5
     - The wake-up sequence waits for the CTLE output common mode, which no port of ``rx_top`` shows, and a fixed delay is either too short for a cold start or too long for a warm wake-up.
     - serious
     - A window comparator on the CTLE output common mode, with its output brought out of ``rx_top`` to a synchroniser in the logic. Cold and warm settling go into the model.
     - Not built yet (comparator, logic and model). Pending.
