Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic
with small discrete-time models of the loop, and no circuit was simulated in the
review. A second reading of the plan added the cases R2-1 to R2-5. The first
closed loop was then read against its netlists, benches and logs (L1 to L12),
and the revised plan was read once more with a discrete-time model of the loop
(R3-1 to R3-5). The self-calibrating loop was read against its circuits,
waveforms, logic and model runs and a new user's path (S1 to S11), and the plan
revised after it once more (R4-1 to R4-5). The divider was then run by hand
at a supply and temperature crossing (C1). This table keeps each failing case,
its severity, the fix in the design and the test or run that covers it.
"Pending" means that the part which carries the fix is not built yet and the
case stands in ``signoff/pending`` under the key given. Logic bench cases are
the named cases of ``python3 -m hatlo.logic_bench``, Icarus tests are those of
``tests/test_logic.py``.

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
     - Icarus tests of both gears; ``model`` bench rows ``bandwidth`` and
       ``peaking`` at every corner; logic bench cases ``gain_low`` and
       ``gain_high`` (fine gain 0.75 and 1.25 before normalisation);
       ``tests/test_zdomain.py`` holds the model against a z-domain
       calculation of the same gains.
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
     - Icarus watchdog test; logic bench cases ``ref_late`` (no REF for
       3 us at power-up) and ``ref_loss_locked``; ``model`` bench row
       ``relock`` at every corner.
   * - 6
     - A dynamic phase_reset node cannot hold an armed restart for 2 us at 125 C.
     - major
     - phase_reset is a static flop with an asynchronous set.
     - ``hold`` bench, row ``reset_hold`` at ss (4 us armed, no REF edge).
   * - 7
     - Band search deciding at fine = 128 leaves the needed code past 255.
     - major
     - The search decides at fine = 64.
     - ``model`` bench row ``cold_start`` at every corner (N = 30 and 31,
       17 band placements with eight DCO start phases each); logic bench
       cases ``cold_start_n30``, ``cold_start_n31``, ``gain_low``.
   * - 8
     - Normalisation biased by leftover frequency error.
     - major
     - Start from the locked phase and take K = (12/32)(1/n+ + 1/n-).
     - Icarus test of K with n+ and n- unequal in both orders; logic bench
       case ``offset_at_normalise`` (400 ppm added at NORMALISE's entry, K
       within 10%).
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
     - Row ``prescaler_swing`` at every corner, on outp alone; ``bias``
       bench. Outn and the latches fail it (``review_prescaler_nodes``).
   * - 11
     - The longest run does not fit the CI time.
     - major
     - The ``loop`` bench runs only the start-code run and the transistor deck,
       and logs its step rate and CPU time.
     - ``loop`` bench figures ``cpu_min``, ``steps`` and ``sim_ns`` at each
       corner; CI time in the README. The transistor deck now runs 8.8 to
       10.1 ns of simulated time a CPU minute (clean-clone CI run), so a
       one-run lock of 28 cycles would take about 23 to 27 CPU minutes a
       corner, under the specification's 30 minutes; the bench still uses
       the two-run form, and the one-run form stands in ``signoff/pending``
       as ``loop_one_run``.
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
     - Icarus test of the HOLD exit with and without the flag; logic bench
       cases ``ref_late``, ``ref_loss_band``, ``ref_loss_normalise`` and
       ``lol_then_loss``; fault ``logic_hold_uncalibrated`` fails
       ``logic_bench``.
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
     - The revised plan drops the fold (R3-1). NORMALISE starts only after
       ACQUIRE has held the word within one code for 8 cycles, and K is taken
       as (12/32)(1/n+ + 1/n-), which cancels a leftover frequency error.
       Logic bench case ``offset_at_normalise``.
   * - R2-4
     - The band search uses the sign of a saturated TDC word, whose level
       depends on DIV's high time, and can invert.
     - major
     - Count converter output edges over 32 REF cycles in each search step; the
       divider holds DIV high for at least 3 ns.
     - Icarus test of the count decode over every ring state, both sides of
       the wrap and the two-bit step; logic bench cases ``range_above`` and
       ``range_below`` (CAL_FAIL) and the cold starts; ``model`` bench row
       ``cold_start``.
   * - R2-5
     - Loss of lock from temperature drift or a change of N has no recovery.
     - major
     - On LOL or a change of N return to BAND, and trade one coarse step for its
       fine equivalent before the fine code reaches a rail.
     - Logic bench cases ``n_change``, ``lol_then_loss``, ``trade_drift``
       (1.5% of DCO drift each way while locked) and ``ramp_trade_measured``
       (-40 to 125 C and back while locked); ``model`` bench rows
       ``ramp_phase`` and ``ramp_trade`` at ss and ff.
   * - L1
     - The settling run replaced the TDC, retime and bias as well as the
       oscillator and dividers, with the tt step and lock point at every
       corner.
     - blocker
     - No block is a stand-in: lock comes from one run of the corner's whole
       transistor deck (S7).
     - ``loop`` bench at every corner, rows ``lock_typical`` and
       ``lock_corners``.
   * - L2
     - ``settled_ps`` was the spread of the last 16 phases around their own
       mean, and the phases sat on the 5 ps step grid.
     - blocker
     - Lock is the largest distance of DIV from this corner's TDC middle-code
       point, measured in the same bench, over the last 16 cycles of the
       transistor run.
     - ``tests/test_measure.py`` (a frozen, a drifting and a 20 ps offset loop
       fail); rows ``lock_typical`` and ``lock_corners``.
   * - L3
     - ``sign_ok`` compared the frequency change with the logic's own word.
     - major
     - The sign comes from the measured DIV phase at the pins before and after
       the first correction.
     - ``tests/test_measure.py`` (a swapped REF and DIV gives 0); row
       ``lock_sign``.
   * - L4
     - The transistor cycles and the settling run disagreed, and the
       transistor run had not settled.
     - major
     - One transistor run of 28 cycles from the bench's own start codes with a
       55 ps step; its first 12 cycles are compared with the model started
       from the same codes and phase. The start band comes from the bench's
       own DCO fit, so the model reads it from its table.
     - Row ``agreement``; ``tests/test_measure.py`` (a factor of 2 in one
       trajectory fails).
   * - L5
     - DCO amplitude from 0.33 to 1.39 V over the corners.
     - blocker
     - An analog amplitude loop sets the tail.
     - Pending: the amplitude loop is not built yet (``dco_amplitude``).
   * - L6
     - The ``dco`` bench takes frequency from a kick's ringing.
     - major
     - Measure a settled oscillation, with start-up and amplitude rows.
     - Pending (``review_dco_settled``). The ``model`` and ``loop`` benches
       already take their DCO fits from a settled oscillation.
   * - L7
     - The replica-swing loop biases its replica at another Vds than the
       prescaler tails, and the swing collapses at one crossing.
     - major
     - A true half-circuit replica.
     - Pending (``crossings``).
   * - L8
     - The stretched mc edge can reach the prescaler after its sampling edge.
     - major
     - Time mc from the prescaler's own phase and hold its margin in a row.
     - Pending (``review_mc_margin``).
   * - L9
     - Measures inside the ``tdc`` bench's tap loop are never reset, and the
       arbiters have no mismatch samples.
     - major
     - Reset and check each measure, simulate the ramp, add rows and samples.
     - Pending (``review_tdc_bench``).
   * - L10
     - The mod-15 Johnson ring is not self-correcting.
     - minor
     - A 4-bit counter, or a correcting term listed in the datasheet. LOL
       already leads to BAND, which restarts the divider.
     - Pending (``counter_structure``); logic bench case ``lol_then_loss``.
   * - L11
     - Unequal stage-1 weights in the prescaler, and only outp is measured.
     - minor
     - Equal weights, every CML node measured.
     - Pending (``review_prescaler_nodes``).
   * - L12
     - The block benches drive the buffer with a fixed sine, not the
       calibrated DCO's amplitude and common mode.
     - minor
     - Drive at both ends of the 0.6 to 0.9 V window through a real source
       impedance.
     - Pending (``review_bench_drive``). The ``wdclk`` bench already drives
       0.6 and then 0.9 V.
   * - R3-1
     - Gear 0 with rho = 1/32 and the alpha-e fold keeps cold starts in
       ACQUIRE past 256 cycles.
     - blocker
     - Gear 0 is alpha = 5, rho = 1/8, and the fold is dropped.
     - Icarus tests of the gains; ``model`` bench row ``cold_start`` at every
       corner over eight start phases at N = 30 and 31.
   * - R3-2
     - A digital tail code cannot cover the amplitude spread.
     - blocker
     - An analog amplitude loop, and START waits for amp_ok.
     - Logic bench case ``amp_never`` (CAL_FAIL after 2 us). The amplitude
       loop itself is pending (``dco_amplitude``).
   * - R3-3
     - The band-search window ran to the CKR sample, and the ring and DIV
       count were sampled apart.
     - blocker
     - The window closes on the 32nd refr edge after the release, and the
       ring and both DIV edge counts are captured together on it.
     - Icarus test of the decode; logic bench cases ``range_above``,
       ``range_below`` and the cold starts.
   * - R3-4
     - The calibrated flag survived LOL into BAND.
     - major
     - BAND clears the flag on entry; LOL and a change of N act in every
       tracking state.
     - Logic bench cases ``lol_then_loss`` and ``n_change``.
   * - R3-5
     - The coarse and fine trade was measured in TDC codes and landed 20% off.
     - major
     - NORMALISE steps the coarse code by one and takes the ratio of slopes.
     - ``model`` bench rows ``ramp_phase`` and ``ramp_trade`` at ss and ff;
       logic bench cases ``ramp_trade_measured`` and ``trade_drift`` (LOCK
       held through the trades, the trade value read back within 10%).
   * - S1
     - A coarse cell biases its bank nodes through 100 kohm alone, so a coarse
       change takes 5 to 20 ns and throws up to -1925 ps against an ideal step
       (ss, 15 to 16); a trade in LOCKED saturates the TDC.
     - blocker
     - Switched bank bias gated by the code: NMOS pull-downs and NMOS
       followers from the supply on each bank node, with 33 kohm beside them
       and a four-stage code driver.
     - Own row ``coarse_step_ps`` on the ``dco_coarse`` bench at every corner
       (the trade step in each target band and the 15/16 carry, both
       directions), and a LOCKED-like trade (coarse and fine at one edge) in
       the same bench's log.
   * - S2
     - The TDC's arbiters have no regeneration and change 0.3 to 0.6 ns after
       their decision near balance.
     - major
     - The TDC is a parent of 40 ``tdc_stage`` cells: a sense amplifier held
       by footers once it has decided and precharged while the fast input is
       low, and an output keeper that holds the decision until the next fast
       edge.
     - Rows ``word_valid``, ``word_errors`` and ``tdc_hold`` on the ``tdc``
       bench and ``arbiter_late_changes`` on the ``arbiter`` bench, every
       corner; ``make tdc-sweep`` moves the test DIV by 1 to 7 ps at tt and
       ff outside CI. ``arbiter_resolve`` (200 ps) stays unmet and listed.
   * - S3
     - ACQUIRE's 8-word exit lets a drifting phase through; 18 of 976 cold
       starts over band placements end in CAL_FAIL at ss.
     - major
     - ACQUIRE leaves after 16 words within one code and trades a coarse step
       toward the target at the integrator's rail as often as it needs.
     - ``model`` bench row ``cold_start`` at every corner over 17 band
       placements (REF moved -0.8 to +0.8% in 0.1% steps) times eight DCO
       start phases at N = 30 and 31; ``tests/test_model_bench.py`` builds a
       copy with the 8-word exit and sees it end in CAL_FAIL at ss; logic
       bench case ``offset_at_normalise`` (400 ppm at NORMALISE's entry).
   * - S4
     - Register writes made while CKR is stopped cancel in pairs, and ``hold``
       enters the CKR domain unsynchronised.
     - major
     - A four-phase request and acknowledge crossing that holds a write until
       CKR takes it, ``hold`` through two flops with the codes of the two
       edges before HOLD restored, and a restart kept until after HOLD.
     - Logic bench case ``writes_in_dropout`` (N select, the scale override
       and a restart written during a 2 us loss, read back and obeyed after
       REF returns); ``tests/test_registers.py`` (the crossing alone, with CKR
       stopped and running).
   * - S5
     - The ramp cases pass with the trade value 19% low.
     - major
     - Check the trade value and bound the phase through every trade.
     - ``model`` bench rows ``ramp_phase`` (2 codes) and ``ramp_trade``
       (10%) at ss and ff; logic bench case ``ramp_trade_planted`` (a trade
       forced 19% low through TRADE_OVERRIDE must fail the ramp judge);
       ``tests/test_model_bench.py`` builds a copy that trades with 81% of
       the measured value and sees the ramps fail.
   * - S6
     - The logic bench runs on parameter files written by hand.
     - major
     - The ramps run on parameters fitted in the same CI bench.
     - ``model`` bench at ss and ff: the DCO fit at both temperature ends
       gives the temperature coefficient, and the four ramps run on that
       fit. The committed parameter files name the command and commit that
       made them.
   * - S7
     - The settling run and its stand-ins were built by Python surgery on the
       netlists, which dropped every leaf's gate loads in the derived decks.
     - minor
     - One run of the corner's whole transistor deck (the pll parent and the
       logic through d_cosim), about 28 reference cycles from the bench's own
       start codes with a 55 ps phase step. The start-code run uses a plain
       deck of the pll without its TDC and retime, held to the pll's netlist
       by a test. No netlist is parsed or rewritten in the bench.
     - ``loop`` bench at every corner: rows ``lock_typical``,
       ``lock_corners``, ``lock_count``, ``lock_sign``, ``power``,
       ``agreement`` and ``ref_spur`` from the one transistor run;
       ``tests/test_loop_deck.py`` (the front against the pll netlist, the
       REF placement for the phase step).
   * - S8
     - Peaking is the largest of 12 sampled points and reads about 0.1 dB low;
       trades fall inside the sweep.
     - minor
     - Refine the sweep around its peak, check lock, keep trades out.
     - ``model`` bench rows ``bandwidth`` and ``peaking``: a least-squares
       parabola through the points near the largest, refined until two
       estimates agree within 0.02 dB; LOCK and no LOL at both ends of each
       window and no coarse change inside it, else the frequency runs again
       with REF moved.
   * - S9
     - Sign-off took 199 to 251 CPU minutes and 40 to 51 minutes on 8 cores
       before the amplitude loop, the noise budget, the layout and the flow.
     - major
     - The plan's simulation budget, costed from measured steps. Each fit is
       one ngspice session with few trials, the model-moving fault reruns a
       small model bench, and every bench prints its CPU time and steps.
     - ``python3 -m hatlo.costs`` in CI: each bench's CPU minutes and steps,
       the sum and the longest serial path against the plan's budget;
       misses in ``signoff/pending`` (``cpu_budget``, ``ci_time``).
   * - S10
     - ``make loop CORNER=nokit`` emptied the last run before it rejected the
       name, ``make loop`` printed nothing for 20 minutes, and no line said how
       to run one block bench.
     - minor
     - A folder a corner, the corner checked before any run, progress and the
       rows printed in words, ``make help``, and the README's line on
       ``signoff sim``.
     - ``tests/test_hand_run.py`` (a rejected corner leaves the last run in
       place).
   * - S11
     - With an integer fine code and no TDC dither the locked loop runs a
       dead-zone limit cycle of 2.4 to 4.0 ps rms in the jitter band.
     - major
     - A first-order sigma-delta fine code and a dithered TDC, whose code
       holds each of the eight values once in every block of eight cycles,
       in an order that an LFSR sets for the block.
     - Own row ``wander_ps`` (1.0 ps) on the ``model`` bench at every corner,
       on the dither cell's eight delays fitted at the corner;
       ``tests/test_model_bench.py`` builds a copy without both and sees the
       row fail. Own row ``dither_span`` (0.9 to 1.3 TDC steps) on the
       ``dither`` bench at every corner. The loop bench's transistor run
       steps the cell by the logic's codes.
   * - R4-1
     - The one-run lock and its start codes make a serial path of 36 to 42 CPU
       minutes a corner.
     - major
     - Budget in steps at the slowest measured rate, CI's time taken from the
       serial path, the 30-minute aim printed as unmet while CI takes longer.
     - ``python3 -m hatlo.costs`` in CI; ``ci_time`` in ``signoff/pending``.
   * - R4-2
     - The budget table was already exceeded before the amplitude start-up,
       arbiter sweeps and mismatch samples were costed.
     - major
     - The model-moving fault stays on a small model bench; sweeps and samples
       run on a few stage cells.
     - The budget table; the benches' printed costs; the ``arbiter`` bench
       runs on a chain of four ``tdc_stage`` cells.
   * - R4-3
     - NORMALISE's bare coarse step scatters the trade value by 4 to 5%.
     - major
     - Step coarse and fine together and time the leftover slope.
     - ``tests/test_logic.py`` (the trade arithmetic with unequal runs both
       ways round, and a loop model through both leg directions); ``model``
       bench row ``ramp_trade`` at ss and ff.
   * - R4-4
     - An amplitude loop starting at the maximum tail overstresses the tank at
       ff, 125 C.
     - major
     - Soft start from a low tail.
     - Pending (``dco_amplitude``).
   * - R4-5
     - A latch arbiter that releases on REF's falling edge clears the low taps
       before CKR at ss.
     - major (if built)
     - A sense-amplifier flop whose latch holds until the next fast edge.
     - Row ``tdc_hold`` on the ``tdc`` bench at every corner: each tap that
       the next cycle clears holds its decision past the capture.
   * - C1
     - At ss, -40 C, 1.14 V the CML-to-CMOS converter's output never reaches
       mid-supply, so DIV has no edge and the loop cannot lock.
     - blocker
     - A converter that switches at every crossing.
     - Pending (``crossings``).
