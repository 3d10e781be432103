Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic
with small discrete-time models of the loop, and no circuit was simulated in the
review. A second reading of the plan added the cases R2-1 to R2-5. This table
keeps each failing case, its severity, the fix in the design and the test or run
that covers it. "Pending" means that the part which carries the fix is not built
yet and the case stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a restart the first DIV edge comes 250 to 510 ps after REF, outside
       a vernier that reads only DIV ahead of REF, so every restart starts
       saturated.
     - blocker
     - REF reaches the TDC through a replica of the release path, at least 40
       stages, and the first word after a restart is discarded.
     - ``tdc`` bench, row ``restart_window`` at every corner, from four
       restarts of the real release path at spread DCO phases in the same
       deck; the ``loop`` bench logs its restart landing and first words.
   * - 2
     - Loop gains misstated, so peaking and bandwidth leave their limits inside
       the accuracy of normalisation.
     - major
     - alpha = 2.5, rho = 1/32 at 1.45 cycles of latency (gear 1), alpha = 5 in
       gear 0.
     - Logic tests of both gears (``tests/test_logic.py``); bandwidth and
       peaking rows pending with the model (``hatlo:spec:bandwidth``,
       ``hatlo:spec:peaking``).
   * - 3
     - Sampling the word on the falling edge of CKR leaves half a cycle for the
       filter, which the slow library cannot meet.
     - major
     - CKR is REF delayed by a replica of the slow line; the word is captured on
       CKR and the codes load on the next CKR edge.
     - ``loop`` bench at tt; setup slack pending with the flow
       (``hatlo:spec:flow_setup``).
   * - 4
     - Retiming REF on the divide-by-2 clock is metastable by construction.
     - major
     - No REF edge is retimed by a DCO-derived clock; the logic runs on CKR alone.
     - ``loop`` bench holds lock for 16 cycles; ``tdc`` bench prints the word's
       margin to CKR.
   * - 5
     - LOR and HOLD rely on clocks that stop.
     - major
     - The watchdog runs on the divide-by-2 output divided by 16.
     - Pending: the watchdog is not built yet (``logic``).
   * - 6
     - A dynamic phase_reset node cannot hold an armed restart for 2 us at 125 C.
     - major
     - phase_reset is a static flop with an asynchronous set.
     - ``hold`` bench, row ``reset_hold`` at ss (4 us armed, no REF edge).
   * - 7
     - Band search deciding at fine = 128 leaves the needed code past 255.
     - major
     - The search decides at fine = 64.
     - Pending: band search not built yet (``logic``, ``hatlo:spec:cold_start``).
   * - 8
     - Normalisation biased by leftover frequency error.
     - major
     - Start from the locked phase and take K = (12/32)(1/n+ + 1/n-).
     - Pending: normalisation not built yet (``logic``).
   * - 9
     - The transistor run cannot settle from codes fitted elsewhere.
     - major
     - The ``loop`` bench finds its starting codes from a DCO run in its own
       deck, method and step.
     - ``loop`` bench, row ``lock_typical``.
   * - 10
     - A constant-gm tail moves the CML swing outside 200 to 400 mV.
     - major
     - A replica-swing loop sets the CML tails so that a replica load drops
       300 mV.
     - Row ``prescaler_swing`` at every corner; ``bias`` bench.
   * - 11
     - The longest run does not fit the CI time.
     - major
     - The ``loop`` bench runs only the start-code run and the transistor deck,
       and logs its step rate and CPU time.
     - ``loop`` bench figures ``cpu_min``, ``steps`` and ``sim_ns`` at each
       corner; CI time in the README. The measured rate puts a one-run lock
       on transistors at about 100 CPU minutes at tt, so the bench uses the
       specification's two-run form.
   * - 12
     - DCO amplitude overstated for the planned tail current.
     - minor
     - 5.5 mA tail for 0.8 V differential in the lowest band.
     - ``dco`` bench prints ``amp_low_v`` and ``amp_high_v``. The lowest band
       reaches 0.63 V at tt, 27 °C (schematic, a hand run of the ``dco``
       bench), short of 0.8 V, because the coil gives only about
       197 ohm there; this stands in ``signoff/pending`` as
       ``dco_amplitude``.
   * - R2-1
     - A reference that is late or lost at power-up sends HOLD straight to
       TRACK with uncalibrated codes, and the loop never locks.
     - major
     - A ``calibrated`` flag, set when normalisation succeeds and cleared by
       reset, restart or a change of N; HOLD leaves to TRACK only when it is
       set, and otherwise to START.
     - Pending: sequencer not built yet (``review_late_reference``).
   * - R2-2
     - TDC quantisation with little noise makes a limit cycle of about 3 ps rms
       that a white-noise budget does not show.
     - major
     - Dither the TDC input delay over at least one step, and include a seeded,
       quantised model run in the jitter estimate.
     - Pending: model and budget not built yet (``review_tdc_limit_cycle``).
   * - R2-3
     - Normalisation starts before the integrator has settled, so the measured
       gain is wrong.
     - major
     - Add alpha times e to the integrator once the word is unsaturated, and
       enter normalisation only after the word has stayed within one code of
       the middle.
     - Pending: normalisation not built yet (``review_normalise_entry``).
   * - R2-4
     - The band search uses the sign of a saturated TDC word, whose level
       depends on DIV's high time, and can invert.
     - major
     - Count converter output edges over 32 REF cycles in each search step; the
       divider holds DIV high for at least 3 ns.
     - Pending: band search not built yet (``review_band_count``). The
       counter holds DIV high for 8 of its 15 prescaler periods (4.2 ns), which
       the ``release`` bench prints as ``div_high_ns``.
   * - R2-5
     - Loss of lock from temperature drift or a change of N has no recovery.
     - major
     - On LOL or a change of N return to BAND, and trade one coarse step for its
       fine equivalent before the fine code reaches a rail.
     - Pending: sequencer not built yet (``review_drift_recovery``).
