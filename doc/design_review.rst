Design review
=============

The plan was read against the specification by reviewers who had no part in it. Each finding below was shown with a worked case, and the plan was fixed before design work. A second reading of the plan, also without simulation, added three cases (R1 to R3). The table keeps the project's answer to each: the fix that was built, and the bench or run that covers it, or "pending" with the reason.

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
     - Pending: the sequencer, band search and model are not built yet.
   * - 4
     - An open-loop gain calibration read on the TDC slips 35 to 115 ps a cycle and misses 10 % in 28 % of trials.
     - serious
     - Closed-loop gain calibration after the first lock, within 0.5 us.
     - Pending: calibration and the model are not built yet. The transistor loop bench sets its gains from the DCO gain and TDC LSB that it measures at the corner.
   * - 5
     - Band switches break the 20 ps drift limit: a 4 MHz step error gives 17 to 23 ps, and coarse and fine change on different clocks.
     - serious
     - Band step at most 3/8 of the fine range, steps learned to 1 LSB, and one output register for coarse and fine.
     - Bench ``dco`` (band step, overlap); the single output register is in ``fine_modulator``. Drift rows pending with the model.
   * - 6
     - The sequencer and counters run on fb, which exists only once the DCO runs, so cold start hangs.
     - serious
     - Control on ref with a synchronised reset; only capture, PI, drift and modulator on fb and div8.
     - ``lock_detect`` runs on ref and takes its in-window bit through a two-flop synchroniser. The sequencer is pending.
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
     - Pending: the sequencer is not built yet (row lock_after_calibration).
   * - R2
     - The four-stage ring can latch in a common-mode state at power-up, and no bench starts it from rest.
     - serious
     - ``dco_stage`` has an enable that holds outp low and outn high in every stage, with matching dummies on the other side, so raising ``en`` alone starts the ring in its differential mode.
     - The case holds: with ``en`` high the latched common-mode state is an operating point of the ring. Bench ``dco`` figure ``started`` at every corner and at -40 and 125 C: the run holds that state as its operating point, pulls ``en`` low and raises it alone, and checks the phase order.
   * - R3
     - A divider restart on a ref edge places the first feedback edge anywhere in a DCO period, mostly outside the 67 ps TDC span, and the divider cells have no reset port.
     - serious
     - Reset ports on ``div2`` and ``tspc_div2``; ``cml_to_cmos`` holds no state and needs none.
     - Bench ``divider`` figure ``restart_edges`` (the DCO edges from release to the first fb edge, 4 to 7 over the corners). The restart spread over a whole DCO period and the model's start from it are pending (row restart_spread).
