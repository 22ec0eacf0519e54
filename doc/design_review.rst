Design review
=============

The plan was read against the specification by reviewers who had no part in it. Each finding below was shown with a worked case, and the plan was fixed before design work. A second reading of the plan, also without simulation, added three cases (R1 to R3), and a third, before the controller and the model were built, added findings 9 to 13. A reading of the built design added findings 14 to 26, of which this table so far answers those on the controller and the CI time. The table keeps the project's answer to each: the fix that was built, and the bench or run that covers it, or "pending" with the reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sixteen bands and 128 fine levels span only 1.45:1, while one code runs about twice as fast at ff_cold as at ss_hot, so neither corner covers 4.0 to 4.8 GHz.
     - serious
     - A 6-bit coarse bank whose switched capacitance exceeds the fixed node capacitance and an 8-bit fine array, for about 2.9 to 7.0 GHz at tt.
     - Bench ``dco`` (rows dco_low_end, dco_high_end, dco_band_overlap at -40 and 125 C, every corner).
   * - 2
     - The divider is checked only to 5.3 GHz, but the band search visits bands near 9 GHz at ff_cold, where a divider that drops edges steers the search the wrong way.
     - serious
     - The divider chain must divide wherever the DCO can go.
     - Bench ``divider`` (row divider_chain, DCO at its lowest and highest codes and near 4.0 and 4.8 GHz, both temperatures).
   * - 3
     - The binary band search, a saturating TDC and no frequency detector give cold starts from 3.6 to 24 us, or none.
     - serious
     - Nearer-band search, counted fine step, aligned divider restart, raised gains and a cycle-slip step.
     - Bench ``logic`` (cold starts at 250 and 300 MHz around three plants) and bench ``model`` (row cold_lock at each corner, from the measured band table and restart spread).
   * - 4
     - An open-loop gain calibration read on the TDC slips 35 to 115 ps a cycle and misses 10 % in 28 % of trials.
     - serious
     - Closed-loop gain calibration after the first lock, within 0.5 us.
     - ``gain_cal`` calibrates in closed loop, checked within 10 % by ``sievephase_ctrl_tb`` over 32 plants; bench ``model`` (row loop_bandwidth at each corner) and bench ``logic`` (cal_fail case).
   * - 5
     - Band switches break the 20 ps drift limit: a 4 MHz step error gives 17 to 23 ps, and coarse and fine change on different clocks.
     - serious
     - Band step at most 3/8 of the fine range, steps learned to 1 LSB, and one output register for coarse and fine.
     - Bench ``dco`` (overlap) and ``make dco-extras`` (band step, switch_hit_ps); the single output register is in ``fine_modulator``; bench ``logic`` drift and end-band cases; bench ``model`` (rows drift_phase_error and drift_no_lol).
   * - 6
     - The sequencer and counters run on fb, which exists only once the DCO runs, so cold start hangs.
     - serious
     - Control on ref with a synchronised reset; only capture, PI, drift and modulator on fb and div8.
     - The sequencer, band search, lock detector, self-test and registers run on ref. Bench ``logic`` (reset in operation) and the Icarus reset test (row logic_reset).
   * - 7
     - A single-inverter TDC line has a 7.5 to 10.5 ps stage, so the deterministic jitter at ss_hot is 11 to 17 ps.
     - serious
     - A 16-stage Vernier TDC of flip-flops with an LSB near 4.2 ps at tt, at most 5.5 ps at ss_hot.
     - Bench ``tdc`` (rows tdc_codes, tdc_saturation, and its LSB). The ss_hot jitter run is pending with the model.
   * - 8
     - With kit flip-flops the deck holds 850 to 950 devices and a 64-cycle lock window, so the loop run takes 32 to 45 minutes a corner.
     - serious
     - Compact own TDC flip-flops, a 16-cycle lock window and at least 30 locked cycles after the flag.
     - Bench ``loop`` (row lock_typical), with its transistor count and CPU time in the README. The sampler came out at 17 devices with its output latch, so the deck holds 886 transistors rather than 650. With a 3 ps largest step the main transient at tt took 33.6 minutes of CPU, and the whole bench 42 of its 45 minutes.
   * - R1
     - Lock is declared at the first lock, before gain calibration and band-step learning throw the loop out of lock again, so cold_lock passes while lasting lock comes after 4.17 us.
     - serious
     - Lock stays low until calibration and learning have finished and the loop has relocked in its final band, and cold_lock is measured to that point.
     - ``startup_seq`` raises lock only after the final relock; bench ``logic`` checks that lock stays low until calibration and learning end in every cold start.
   * - R2
     - The four-stage ring can latch in a common-mode state at power-up, and no bench starts it from rest.
     - serious
     - ``dco_stage`` has an enable that holds outp low and outn high in every stage, with matching dummies on the other side, so raising ``en`` alone starts the ring in its differential mode.
     - The case holds: with ``en`` high the latched common-mode state is an operating point of the ring. Bench ``dco`` figure ``started`` at every corner and at -40 and 125 C: the run holds that state as its operating point, pulls ``en`` low and raises it alone, and checks the phase order.
   * - R3
     - A divider restart on a ref edge places the first feedback edge anywhere in a DCO period, mostly outside the 67 ps TDC span, and the divider cells have no reset port.
     - serious
     - Reset ports on ``div2`` and ``tspc_div2``; ``cml_to_cmos`` holds no state and needs none.
     - Bench ``divider`` figure ``restart_edges`` (the DCO edges from release to the first fb edge, 4 to 7 over the corners). Bench ``divider`` also measures the restart spread over a whole DCO period (restart_spread_ps), and the model's cold starts run from the measured delays.
   * - 9
     - Once lock waits for calibration and learning (R1), the plan's steps plus three relocks that each end in a 64-cycle window take 4.17 us at 250 MHz, before any pull-in from the restart spread.
     - serious
     - A start-up budget at 250 MHz with 16-cycle learning windows and a 32-cycle final window. Its first draft was read once more before the sequencer was written, and that reading found its counts starting before the codes had crossed to the div8 register, 16-cycle search counts that can leave a band the fine array cannot reach, a fine step that relied on a fine-gain register, raised gains that destabilise a high-gain corner, a calibration too coarse for 10 %, relocks without deadlines and a loss of lock cleared by the restart. The built sequence answers each of these (``rtl/README.md``, Budget) and takes 851 cycles (3.40 us) on the nominal plant of its Icarus bench.
     - Bench ``logic`` (row logic_bench: cold starts at 250 and 300 MHz over the restart spread, lock held low until learning ends) and bench ``model`` (row cold_lock at each corner, from the measured restart spread).
   * - 10
     - At 5.3 s of CPU per ns of deck, a 150-cycle ss_hot run from the model's state does not fit the loop bench's time-out or CI.
     - serious
     - Gains or a dither of the TDC code that make the locked limit cycle repeat within 30 cycles, so that the held window covers a whole period.
     - Bench ``model`` prints the limit cycle's period, peak-to-peak and the window that holds its largest excursion at each corner. No gain setting inside the bandwidth and margin rows made it repeat within 30 cycles, so the filter now dithers the captured error by ±2 LSB over eight cycles, which brought that window to 12 cycles in the model at tt, though the cycle still does not repeat exactly (``doc/failures/model-limit-cycle.md``). Row deterministic_jitter stays pending until the ss_hot window is judged.
   * - 11
     - The deck can preset only the integer fine code, so a start from the model's state is up to one fine LSB off and its transient hides the limit cycle.
     - serious
     - The start from the model's state was dropped in favour of finding 10.
     - Row deterministic_jitter (pending with finding 10).
   * - 12
     - The agreement measure can use up its 20 % on offsets alone: one LSB of TDC centre error is 19 % of a 25 ps step at ss_hot, and a 25 ps start lies past the span at ff_cold.
     - serious
     - The loop starts 5 TDC LSB behind the measured centre, each run's own settled mean is removed, the cycles from closing to the lock flag are judged, and the largest difference is divided by the step from the start to that mean. Bench ``tdc`` now drives and loads the TDC as the deck does, so that its centre predicts the loop's offset.
     - Bench ``loop`` (row model_agreement at every corner, figure step_error_pct, both responses in its lock-transient plot).
   * - 13
     - The band-switch hit was measured on a coarse step alone, while a drift switch also moves the fine code by about 70 LSB, which opens fine plates through their 1 ns bleed resistors.
     - serious
     - The switch that drift tracking makes (band and fine step on one edge, from fine codes near 1/8 and 7/8, at the band nearest 4.8 GHz and at a carry band) is measured. It reached 120 ps, and the cause was not the plates but the bank-bit drivers: one kit inverter drove every bit whatever its switch load, so a carry left the ring several bands off for hundreds of ps. Each bit now has a ``bank_driver`` sized to its load, and the hit is at most 2.5 ps (``doc/failures/dco-plate-recovery.md``). A plate pull-up was tried and not adopted.
     - ``make dco-extras`` figure switch_hit_ps at every corner and both temperature ends (moved out of CI, since no row judges it); bench ``model`` measures the hit itself and adds the hit at every band switch of its temperature ramp (row drift_phase_error).
   * - 17
     - After calibration the controller's gains give 14 to 15 MHz and about 55.5 deg on every plant of its own bench, since the calibration normalises the loop gain to reset gains chosen for another target, while the model's bandwidth and margin rows use design gains that the controller never sets.
     - serious
     - An operating gain pair (reset 41/2^7 and 55/2^12, 7.0 to 8.4 MHz and 60.5 deg over 250 to 300 MHz with an exact calibration) sits beside the acquisition pair. The calibration scales both, the operating pair is loaded for the final lock window and stays in operation, and both are read back through the second register page. The measurement moves to a neighbour band when the lock code lies within 16 codes of a major carry. Bench ``model`` judges its loop rows on the pair that each cold start reads back, over the fine codes 31 to 224 of the lock band, and bench ``loop`` runs the transistor loop on the pair that the controller sets around the bench's own plant in Icarus. The calibration still scatters by up to about 7 %, against an aim of 4 %.
     - Bench ``logic`` (every cold case checks the calibrated operating loop within 6.4 to 9.6 MHz and at least 55 deg, and two starts use a plant whose fine gain dips at the carries); rows loop_bandwidth and phase_margin at every corner. With the operating pair written for the reference (finding 22), single runs of bench ``model`` on revision 6c8aa07 gave 7.13 to 8.50 MHz at tt, 6.78 to 8.79 MHz at ss_hot and 7.22 to 8.40 MHz at ff_cold, with at least 59.0 deg, and bench ``logic`` 7.57 to 8.43 MHz.
   * - 18
     - The filter path from the TDC code register to the modulator register is about 165 gate levels against half a reference period.
     - serious
     - The ones count, its encoding as a multiple of the gain word for the plain and the dithered error, and the span-end and slip flags are formed before the capture. The gains are held as words, with one precomputed KP+KI word for each raised setting, so the level is the integrator plus the error times one word in a carry-save sum, with no multiplier or variable shifter on the path and no added loop delay. The modulator takes its carry from the previous fraction, and the filter adds it to the sum's whole part beside the clamp. The flow keeps the count and the level's sum as modules of their own, which ABC maps for delay, where the flattened mapping had left the sum as ripple chains (-0.746 ns in CI of 54c76df). A single run of bench ``flow`` on revision c799367 gave 0.078 ns at the slow corner (``doc/failures/flow-filter-path.md``).
     - Row flow_setup, met in the CI run of e8486d3 (0.078 ns at the slow corner, 0.383 ns at the fast one).
   * - 21
     - About 70 % of the controller serves start-up only and runs for the life of the part, and its power assumed 10 % activity on reset and the register port.
     - moderate
     - Bench ``flow`` prints ``flow.cells`` and the power by group, with the static inputs still and the clocks at their rates. The start-up shares one multiplier, one serial divider and one edge counter, a leading-one detector replaces the normalisation, and the command word is 51 bits and names the gain pair rather than carrying it, which took Yosys's count from 12,095 to 9,494 generic cells. Clock gating is not built, and the filter, drift tracking, registers, lock detector and modulator alone hold about 3,600 generic cells, so the routed controller stays above the aim of 4,000 cells (14,912 cells and 2.43 mW in the CI run of e8486d3).
     - Bench ``flow`` (row logic_power, a stretch row, printed); ``signoff/pending`` (controller_size).
   * - 22
     - Reset gains for 8 MHz at 275 MHz give 9.73 MHz at 300 MHz with a +10 % calibration error alone, and a spread of fine gain over the codes the loop roams widens it further.
     - serious
     - The operating pair is centred at 7.7 MHz at 275 MHz, and the calibration avoids the major carries. Nothing in the controller knows the reference's absolute frequency, so the operating pair is written for the reference (kp scaled by 275 MHz over the reference, ki by its square; a table in the datasheet), and the sequencer takes it at the end of the first acquisition.
     - Rows loop_bandwidth and phase_margin (bench ``model``, every corner, single runs of 6c8aa07 as in finding 17); ``tests/test_loopgain.py`` (the pair at both references holds the bandwidth within 4 %) and ``sievephase_ctrl_tb`` (a pair written during the search is in force in operation).
   * - 23
     - Gains for 8 MHz slow every relock about 1.8 times, so cold lock would fail if the acquisition ran on them.
     - serious
     - The acquisition pair, not scaled down, serves closing, the learning relocks and recovery, and the operating pair only the final window and operation. The band search counts its three high bits over 16 cycles, and the second fine window stays at 128 cycles.
     - Row cold_lock at every corner (bench ``model`` in the CI run of e8486d3: 3.299, 3.275 and 3.847 us at tt, ss_hot and ff_cold, against 3.879 us at ff_cold in the CI run of 0c80b98).
   * - 24
     - The CI aims did not add up: the block runs, the flow, the model and the loop came to at least 90 minutes on 8 cores, and the loop deck seemed to cost twice its recorded CPU per ns.
     - serious
     - Every block bench measures only the figures that a row judges, and the rest moved to ``make BENCH-extras`` targets with recorded tables. The loop deck keeps only its written vectors. Its cost of about 6 s of CPU per ns at tt did not double in runs here (bench ``loop`` at tt took 30.6 minutes in all on revision 27bbd77), so the doubled figure was not reproduced and no cause was found. The slimmer controller routes in 18.8 minutes of wall time in CI (32.2 before), bench ``logic`` takes 5.0 minutes of CPU, bench ``model`` runs no limit cycle in CI, and a loop run at the 2 ps step of ff_cold tightens reltol to 2e-3, since the CI run of 54c76df stopped there on a step too small.
     - The README's budget table, with each bench's CPU from the whole ``.ci/run`` of e8486d3 in a clean clone, which passed in 3466 s (58 minutes) on 8 cores.
