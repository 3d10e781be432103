Design failures
===============

Each entry records a failure met while designing a block or a bench, its cause
and the fix that was kept. Figures are from schematic simulations of the
block's own bench, run by hand while designing, unless the entry names another
run.

Bias
----

Replica-swing loop out of range at ff
   The OTA drove the tail gates directly and could not pull them down to the
   0.47 to 0.5 V that ff needs, because its input pair's source sat too high
   with the input common mode at 0.75 vdd. A wide input pair now drives a PMOS
   stage into a half-unit diode, and the OTA output keeps at least 0.155 V of
   headroom at every corner.

False overshoot in the step test
   A 1 ns supply step read 13 to 31% overshoot at the cold corners. That was
   feed-through of the edge, not ringing. The bench now steps the supply in
   20 ns, which reads 0.7 to 3.5%, and the loop's phase margin is at least 71°.

DCO bias mismatch
   A core of one unit against four gave 6.2% sigma of the DCO tail current.
   The core is now two units against sixteen, which gives 3.6% for 0.2 mW
   more.

DCO
---

Lowest band did not start
   With a 16 um pair the gm did not cover the tank loss with every capacitor
   switched in. The pair is 80 um and the coarse switches 24 um, so that half
   the pair's gm is about 1.7 times the loss at ss, 125 °C.

Transients aborted on the fine bank
   MOS capacitors with ``rfmode=1`` stopped transients with "timestep too
   small" in the first picoseconds (12 of 64 runs at ss, −40 °C). The RF
   variant of the model is non-quasi-static and also widens the charge width,
   giving about five times the capacitance. The fine bank uses the plain model
   (``rfmode=0``) at 0.3 um by 0.24 um.

A failed run passed a row
   A run that did not oscillate returned a negative frequency, which met the
   ``dco_low`` limit. The bench now checks the swing of every band and prints
   no figure when any run fails.

Measurement window too short
   A 3 ns run held fewer than six periods in the low bands. The runs are now
   3.4 ns.

Weak fine-bank drivers
   Bits 4 to 7 each drove up to 128 varactors from one minimum inverter, so
   the large bits gave less than their binary share. The carry from fine 127
   to 128 moved 0.23 mean steps at tt (``fine_dnl`` -0.77), and -0.59 at ss
   and -0.52 at ff (``dco_fine`` bench by hand). One driver unit for every
   four varactor pairs, 16 in bit 7, brings every carry within 0.05 step at
   all three corners.

Carry steps read through ``meas`` scattered
   The first ``dco_fine`` deck read each crossing's absolute time through a
   control-block ``meas``, which keeps seven digits, about 100 fs at 240 ns,
   so the carries scattered by 0.2 step. Each crossing is now measured from
   the window's first crossing with ``trig`` and ``targ``.

Coarse step read before the tank settled
   The first ``dco_coarse`` deck took one fixed 3 ns stretch after each 30 ns
   window for the new frequency, and the post rejected it at tt, where the
   tank still drifted 34 ppm over the stretch after 16 to 15. The banks
   settle through their 100 kohm bias with a time constant of about 12 ns.
   The deck now runs 3 ns stretches until two agree within 12 ppm.

Coarse cells biased through 100 kohm alone
   A coarse change took 5 to 20 ns and threw up to -1927 ps against an ideal
   step (ss, 15 to 16), with the amplitude halved while a switch was half
   on. Each cell's bank nodes are now pulled to ground when on and to the
   supply when off by small devices gated by the code, and the carry reads
   within 10 ps at every corner (``dco_coarse`` bench).

Bit 4's driver loaded its pin
   The first switched bias put 48 um of gate on bit 4's pin behind the
   bench's 1 kohm, so bit 4 lagged bits 0 to 3 by about 0.4 ns, the code sum
   dipped to 14 and the bench refused the run. Each cell has a four-stage
   driver whose pin stage is 1 to 8 small units.

100 kohm beside the followers
   With the followers lifting the bank to 0.7 V and 100 kohm taking about
   8 ns to reach the supply, the junction capacitance falling over that tail
   added about 9 ps a carry and the row read 19.8 ps at tt. The resistors are
   33 kohm, which also puts about 6 fF less poly capacitance on each bank
   node.

Fine code read at the pins
   The tank couples into the fine pins through the drivers' gates, so the
   code read at the pins rippled by more than a tenth of a step and the coarse
   bench found no change. The bench writes the fine code from its sources.

Prescaler and converter
-----------------------

Latches without regeneration
   Hold pairs of about 2 um per 100 uA ran at 0.2 V overdrive and held only
   140 mV. The hold pairs are at least 2.7 um and the sampling pairs about 4 um
   per 100 uA.

No headroom with a DC-coupled clock
   Driven directly from the DCO buffer, the clock pair left the tail node at
   0.16 V and the divider stuck in a balanced state. The clock is AC-coupled
   through 730 fF onto a common mode 0.25 V below vdd, set by a half-unit
   replica.

Stacked NOR gate failed at ss
   A q2 switch pair under the q1 pair pushed the clock device into triode at ss
   and the off switch leaked, so divide-by-3 failed at 3.2 GHz. The NOR is now a
   vote of three sampling branches (3, 2 and 2 units) into one load.

AC-coupled converter lost the first edges after a restart
   During reset the self-biased inverter's input sat at its trip point, and
   after the release the coupling settled over about 1 ns, which moved or lost
   the first edges of a phase-aligned restart. The converter is a DC-coupled
   self-biased differential stage followed by two inverters.

Keepers slowed the converter
   Cross-coupled keepers overpowered the weak first stage and switched the
   output half a period late. They were removed.

Swing collapse on q1
   The converter's load directly on q1 collapsed its swing at 3.9 GHz. A
   two-stage CML output buffer now drives the converter.

Prescaler output stages too slow at ss
   Divide-by-2 stopped at 4.2 GHz at ss while the core still divided: the
   converter's pulses shrank to nothing at 2.1 GHz with the counter as its
   load. The output buffers are 3 units and the converter is twice the size,
   which gives 4.6 GHz at ss.

Divide-by-3 lost with a faster first flip-flop
   A 4-unit slave in the first flip-flop made the prescaler divide by 2 with mc
   high, most likely because q1 changed before the second flip-flop's master
   had closed. The second master samples q1 after one buffer stage, and both
   moduli reach 4.5 GHz or more at ss. The race itself was not examined in
   waveforms.

Unbounded sweep loop in the bench
   A frequency list built with ``compose`` disappeared behind each new plot,
   and the sweep loop did not end. The sweep is a ``foreach`` over a literal
   list.

Edge count rounding in the bench
   An edge count taken as ``mean() * length()`` came out as 6.9999 and failed a
   test for 7. Counts are rounded to the nearest integer.

Fabric divide-by-2 and buffer
-----------------------------

Stacked clock pair never toggled
   The clock from the DCO buffer sat level with the latch inputs, so the tail
   node fell to 0.19 V and the clock pair stayed in triode. The clock is
   AC-coupled onto the tail gates, biased through 20 kohm, so only two devices
   are stacked.

Latches with a loop gain near one
   Pairs of 3 to 12 um ran near 50 uA/um, where gm/Id is about 7, and with a
   0.15 V half-swing the latch could not regenerate. The pairs are 36 um, near
   10 uA/um.

A symmetric deck held the divider balanced
   A perfectly symmetric circuit stays at its balanced point in simulation.
   The bench sets an initial condition on the divider's outputs. The final
   divider also starts without it.

Fabric clock stuck low
   A 1 um / 2 um self-biased stage had a gain of about 1 at 1.94 GHz. The
   stages are 6/12 um and 8/16 um with a 294 fF coupling capacitor.

Duty of 68% at ss, −40 °C
   The cross-coupled pair on the small-swing outputs of the second stage
   latched. It now sits on the full-swing outputs of the third stage, and the
   pre-driver's p/n ratio matches the first stage.

No division at ff, 125 °C, 1.14 V
   With 24 um pairs the divider's output was 30 mV. The pairs are 36 um.

Duty of 53.9% in one mismatch sample
   At ss with the common mode at 0.8 of nominal the divider's swing fell to
   0.15 V. The loads are 750 ohm, and that sample reads 51.6%.

TDC and retime
--------------

Thresholds that depended on the previous cycle
   Each arbiter's load on the lines changes with its state, so a tap's timing
   depended on the arbiters upstream and on the previous cycle, by 14 to 36 ps.
   The bench takes margins only from a cycle in which every upstream arbiter
   is set and was set the cycle before.

Wide top bin
   The last fast tap had no next stage and its bin was 18 ps against 11.6 ps.
   A dummy inverter loads it, and the DNL is 0.2 LSB.

CKR too sensitive to the corner
   Loaded with MIM capacitors, the CKR chain slowed 1.59 times at ss against
   the lines' 1.41 times, and the capture pulse ran into the next decisions.
   The chain is loaded with NMOS gates.

Replica trimmed to the wrong side
   The TDC's range is not centred on its middle code, which sits near the top
   of the range, so the measured release window (412 to 733 ps at tt) lay above
   the range. The replica's load gates went from 0.8 to 2.2 um, about 150 ps
   more at tt. A trim made on copies of the divider cells that were later
   changed had to be made again on the bench's own measured landings.

Middle code off at ff
   The REF offset was mostly inverter delay, and the middle code fell to 10 at
   ff. More of the offset is now an rppd resistor into MOS gates, and the lock
   code stays between 19 and 22 over the corners.

TDC stage
---------

Late flips of the TSPC arbiter
   The TDC's TSPC arbiters had no regeneration. An arbiter cut off near its
   balance left its node half charged, and its output changed 0.3 to 0.6 ns
   after the decision, and at ss up to 2.5 ns later, into the capture: the
   tdc bench read word_valid -302 ps and one word error at ss. The TDC is now
   a parent of 40 ``tdc_stage`` cells, each with a sense amplifier whose pair
   is held by footers once it has decided and an output with a keeper that
   holds the decision until the next fast edge. The tdc bench gives
   word_valid 139 ps at tt, 458 at ss and 182 at ff with no word errors (315,
   267 and 292 before the precharge below), and
   the arbiter bench counts no output change after the first crossing at any
   corner (hand runs of ``signoff sim signoff/hatlo.toml tdc arbiter`` at each
   corner).

Test DIV moved across the top arbiter's balance
   ``make tdc-sweep`` ran the tdc bench with its second-cycle test DIV moved
   by 1 to 7 ps in 1 ps steps at tt and ff (14 runs on the schematic, by
   hand outside CI, on the stage with its precharge). word_valid stayed
   above 0 in every run: 68.7 to 141.5 ps at tt and 96.6 to 172.7 ps at ff,
   least with a 1 ps move, where the top arbiter sits nearest its balance
   and takes longest; word_errors read 0 in all 14. Before the precharge the
   same sweep read 222 ps at least. With the TSPC arbiters, moves of a few
   picoseconds had given word_valid -95 ps at tt and -256 ps at ff (Design
   review, "Review of the self-calibrating loop", S2).

A stuck arbiter passed the arbiter rows
   With the footers' gates on vss, the stage under test held its output at 1
   through every run; its search for the balance ran to the end of its
   bracket, and the post read a resolve time of 0 ps and no late change, so
   both rows passed. The deck now gives no sweep when a search ends within
   1 ps of its bracket, and the post fails when a preset does not take or
   when the sweep's ends do not set (DIV earliest) and clear (DIV latest) in
   both tests. That stage is now the planted fault ``tdc_stage_no_footers``.

The stage fault left no figure for sign-off
   In the clean-clone run of commit 74de7e9 the faults check failed on
   ``tdc_stage_no_footers``: with the footers off the stage never decides,
   the arbiter bench finds no balance and its post fails, and the tdc bench
   fails on a clear that never comes, so no row goes from met to missed, which
   is what the check counts. A stage whose footers follow f_in in place of ck
   failed the same way in a hand run at tt. The fault is listed in
   ``signoff/pending`` until a planted stage that still decides, late or
   wrong, gives a figure that catches it.

TDC fit from the operating point, 4 ps off the running TDC
   With the TDC stages in place the loop bench's transistor run missed lock:
   14.0 ps at tt, 16.8 at ss and 12.0 at ff, against 6.3 at tt with the
   TSPC arbiters in the same hand runs. Its words showed the middle bin about
   4 ps below the fitted middle-code point. The TDC fit ran each trial's
   REF and DIV pair from the operating point, where the sense pair's sources
   sit at about 1.03 V and the tail at 1.0 V; between decisions in a running
   loop they come back only to about 0.8 V in REF's 4 ns low, and the first
   decision lands at another balance. A fit that ran one reference period
   before its measured pair moved the middle-code point from 540.0 to 536.4
   ps at tt but cost 1.1 CPU minutes a trial instead of 0.4 (15 to 22 CPU
   minutes a corner with the dither fit). The stage now precharges the
   pair's sources and the tail to the supply while f_in is low (MPP1 to
   MPP3), so every decision starts from one state. On the arbiter bench's
   four stages at the loop's 8 ns period, the balance of a first decision
   from the operating point is within 0.2 ps of a decision after a set or a
   clear cycle at every corner (hand runs outside CI), and the fit runs from
   the operating point again, 4.4 to 5.3 CPU minutes a corner with the
   dither fit. The precharge gates load the fast line, so the slow cell's
   resistor went from 2300 to 3000 ohm to keep the step near 12 ps at tt.

No operating point for the loop with the sense amplifiers
   The loop bench's transistor run stopped at its first point: gmin and
   source stepping failed and the transient's operating point gave up, while
   the same deck with the TSPC arbiters started. With REF low at the start
   every stage's tail and footers are off, so its pair's sources rest on
   leakage alone. The loop bench now writes a ``.nodeset`` guess for each
   stage's sense nodes, pair sources and tail from the pll and tdc netlists,
   and the transistor deck includes it. With the precharge those nodes sit at
   the supply, which is the guess.

Resolve time over 200 ps in three topologies
   The arbiter bench reads the worst time from the later of the stage's
   inputs (its fast input rising or its first slow tap falling) to an output
   within 10% of a rail, over +-2 ps around the balance in 0.1 ps steps. Three
   arbiters were simulated at tt on the same four-stage chain, the first also
   at ss and ff:

   * the sense amplifier with always-on PMOS loads and footers on a delayed
     clock: 494 ps at tt, 649 at ss, 329 at ff, and with the precharge of
     its pair's sources and tail (the stage as built) 467.5 ps at tt, 608.3
     at ss and 366.5 at ff;
   * a StrongARM sense amplifier on the fast input with cross-coupled PMOS,
     a shorting device between its input drains (a sense-amplifier flop) and
     the same output: 508 and 553 ps at tt in two sizings;
   * a double-tail latch, the latch's PMOS tail on the fast line's inverted
     tap: 766 and 873 ps at tt in two sizings, and its output dips below
     the rail band near the balance.

   Two picoseconds from the balance, where metastability adds little, every
   one of them already takes 280 to 370 ps at tt. The path from the fast
   input to a rail-level output passes the line tap's own edge of about 40
   ps, the first stage's discharge, the regeneration and an output stage on
   4 fF of retime wire and gate, and each step is slow on the small devices
   that the lines can carry without losing their step. The row
   ``arbiter_resolve`` stays unmet with the best figure, 608.3 ps at ss. The
   capture still has margin: the tdc bench's least word_valid is 139 ps, at
   tt.

Dither cell
-----------

Inverter-loaded cell did not follow the TDC step
   With the switched gates on an inverter's output alone, the span read 1.11
   TDC steps at tt, 1.22 at ss and 0.95 at ff, because the inverter's delay
   moves more with the corner than the resistor-set TDC step. The gates sit
   behind the slow line's 2300 ohm rppd, and the corners agree within 6%.

REF alone through the cell would break restarts at ff
   The cell delays REF by 63 ps at ff, more than the 29.9 ps restart margin
   on the early side, so the restart landing would fall outside the TDC's
   range. DIV passes a second cell held at code 4, so both inputs arrive
   equally late and the middle-code point moves by about 1 ps.

The bench's ``destroy all`` removed its own results
   The cell delays lived in the first transient's plot, so every later line
   read an empty vector. The TDC runs first, and its step and counts cross to
   the cells' run as ngspice variables.

A failing bench printed ``tran1.dither_span``
   Vectors printed from two plots carry their plot's prefix, so sign-off
   would find no figure. The failure branch prints each vector on its own
   line, and the deck test with the codes in reverse order catches it.

A short run read a wrong TDC step at ss
   A 5 ns run read a 29.8 ps TDC step at ss, because the last fast taps fired
   after the run ended and their failed measures kept 0. The bench runs
   9.5 ns and fails on any missing edge.

Counter and phase reset
-----------------------

Binary counter too slow at ss
   A 4-bit binary counter of TSPC flops dropped states at ss at 2.15 GHz,
   because a flop and three gate levels do not fit in 465 ps. The main counter
   is a mod-15 Johnson ring of eight TSPC flops with one gate in its feedback.

Slow release in phase_reset
   The first static flop took 430 ps from REF to rst at ss, through a weak
   pull-up, a transmission gate and a slow NAND. REF now releases rst through
   an NMOS stack into a latch node, in 187 ps at ss.

Runt clock low phase at ss
   The converter's output was low for only about 160 ps at ss, and the
   counter's clock buffer shrank that to 95 to 115 ps, so the ring missed
   edges. The clock buffer is skewed to give 180 ps low at ss.

Swallow missed at ss
   At ss the divider counted 30 where s asked for 31. Inside the prescaler the
   swallow enable turns on about 210 ps after mc rises but turns off about
   40 ps after it falls, so the prescaler saw mc for about 170 ps less than the
   pulse, and at ss that window fell between two of its sampling phases.
   Moving mc earlier or later could not serve all three corners (one inverter
   pair passed with about 20 ps of margin, two lost the first cycle at tt). The
   counter now delays only the falling edge of mc, through four inverters and
   a NAND driver, which stretches the pulse from 587 to 793 ps at ss. The
   ``release`` bench counts 31, 31, 30, 30 including the restart period at
   every corner.

Watchdog clock
--------------

Name clash in the tdc netlist
   The refr tap's wire capacitor ``CWT1`` met the existing ``CWt1``, and
   ngspice, which ignores case, stopped the ``tdc`` bench with "device already
   exists". The capacitor is ``CWrefrn``.

Converter too weak at ss, -40 C
   A scaled copy of the divider's converter never crossed the next inverter's
   threshold at ss, -40 C, and at ss, 125 C its duty fell to 30% at 4.6 GHz,
   because a single inverter held at its own threshold runs below threshold
   there and has a gain under 1. The converter is a chain of three AC-coupled
   self-biased inverters.

Operating point of the TSPC chain
   TSPC flops without a reset made gmin and source stepping fail at ss, -40 C,
   and one run stalled for 13 minutes in its operating point. Each flop has a
   weak keeper on qn, the next flop is clocked from qn, and the cell carries a
   nodeset of its start state.

A larger converter cost div2 its margin
   A 6/12 um first stage loaded div2 until it skipped cycles at 4.6 GHz, ss,
   125 C. The first stage is 4/8 um, which still runs at 4.45 GHz at ss,
   -40 C.

Fits
----

TDC thresholds from the line edges
   Thresholds computed from the line edges of one DIV delay sat about 18 ps
   off the captured word at tt (bits 19 and 20 at 564 and 553 ps, while the
   word's own boundaries are 546.4 to 547.0 and 534.7 to 535.7 ps), because
   the fast line slows as more arbiters see DIV first. The fit brackets each
   boundary of the captured word at the pins, and the line edges only choose
   the next trial.

One restart left the release delay uncertain
   A single restart fixed the release delay only to half a DCO period, since
   the DCO edge just after the reset falls may or may not be counted. The fit
   takes seven restarts at shifted DCO phases.

Word read too early at ss
   Read 0.3 ns after CKR, the retimed word held bits at mid-rail at ss. The
   fit reads it 0.6 ns after CKR.

Logic
-----

ACQUIRE from fine 64 stayed saturated
   The band search leaves the needed fine code between 64 and 64 plus a coarse
   step, and from fine 64 the word stayed saturated for up to 33 cycles near
   the top of that range, which set LOL. ACQUIRE starts at fine 128, the
   middle of that range.

Band resolution left the target past the fine rail
   With the fine gain 25% low, the search's resolution of one pulse (up to
   66 fine steps) left the needed code above 255, and the ``gain_low`` case
   ended in CAL_FAIL after four returns to BAND. When the fine code reaches a
   rail with the word saturated the same way, ACQUIRE steps the coarse code
   once and restarts the divider.

NORMALISE runs cut short
   The ±16 runs were limited to 126 cycles and the ``offset_at_normalise``
   case failed. They may last 254 cycles, and the filter holds the phase at
   the middle while the gain is divided out.

Every trade cleared LOCK
   A coarse and fine trade cleared the lock detector, so LOCK dropped for 32
   cycles at each trade in the ``trade_drift`` case. The trade leaves the lock
   detector alone.

Coarse leg with a fixed expected trade
   With the coarse leg's fine change set to 124 times the scale, 11 of 40
   cold starts at ss with N = 30 ended in CAL_FAIL. The product of K and the
   trade there is about 3.33 codes a cycle against 3.72 in the mean, and
   with ACQUIRE's leftover error that used up the 24-step bias, so the word
   stopped falling and the leg timed out. The expected trade is now 38 + 87
   times the scale (a line through the fitted trades of 151, 125 and 103 at
   scales 1.30, 0.99 and 0.80) plus the leftover error that the fine runs
   measure.

Repeated ACQUIRE trades lost to LOL
   After a rail trade the code restarts one trade from the rail and needed
   about nine saturated words to reach a 15-step rail zone again, while LOL
   fires at eight, so a target two bands away went back to BAND. ACQUIRE's
   rail zone is 32 steps and its holdoff 4 words; ±2% added at ACQUIRE's
   entry locks after up to four trades.

Unsigned band difference in the testbench
   In the logic testbench's loop model, ``target_coarse - coarse`` with a
   5-bit ``coarse`` was unsigned, so the model's phase ran off. It uses
   ``int'(coarse)``.

Register writes while CKR was stopped cancelled in pairs
   The register block crossed a write into the CKR domain by flipping a
   toggle, so two writes made while REF was absent flipped it twice and the
   CKR side took neither: CONTROL read N = 30 while the loop kept N = 31, and
   a restart written in a dropout was lost. Writes now cross by a four-phase
   request and acknowledge that holds them until CKR returns. A first test
   case with three writes passed on the old crossing, since an odd count of
   flips leaves the toggle changed, so the ``writes_in_dropout`` case makes
   four.

HOLD one step later behind its synchroniser
   With ``hold_toggle`` through two flops, HOLD is entered on the third CKR
   edge after REF returns, and the first two edges update the codes from the
   restarted divider's words (the first has no DIV edge). The sequencer keeps
   the codes of two edges back and restores them on entering HOLD. A hold
   seen before the first CKR edge after reset is dropped, as before, since
   otherwise a late REF showed HOLD on its first edge.

A change of N during HOLD was lost
   HOLD's exit to TRACK ignored a change of N that arrived with the writes of
   a dropout. The sequencer now keeps the N it last acted on across HOLD, so
   TRACK sees the change and goes to BAND.

The planted ramp made no trade
   At ss the ramps at N = 31 end at fine 191 and 211 without a trade, so a
   trade forced 19% low was never applied there. The planted case runs the
   N = 30 ramp from 125 to -40 C, which trades once.

Model
-----

No reset in Verilator for a late reference
   With ``rst_n`` low from time zero, Verilator never reset the flops that saw
   no CKR edge, so with a late REF the register enable stayed at 0. The model
   drives ``rst_n`` high and then low 0.5 ns later.

Frequency error at NORMALISE's entry
   With 400 ppm added at NORMALISE's entry, on top of what ACQUIRE leaves, the
   +16 run never moved the word 12 codes and the loop ended in CAL_FAIL, and
   the logic bench case added only 200 ppm. With the compensated coarse leg,
   whose fine change takes back the leftover error that the two fine runs
   measure, 400 ppm locks at every corner and N tried and the case adds 400
   ppm. About +500 ppm still fails, in the +16 fine run and its 254-cycle
   limit.

Ramps that never traded at ss
   With the switched coarse bias, the DCO drifts only about 7 fine steps from
   -40 to 125 C at ss, and the band search leaves the lock between fine 64
   and 64 plus a coarse step, so none of the four ramps traded and the model
   bench stopped. Before each ramp the harness now offsets the DCO in 100
   small steps over 3200 cycles so that the lock moves to fine 36 or 219,
   four steps inside LOCKED's trade margin on the side toward which the
   temperature drives the code. A single offset step overshot by five codes
   and traded before the ramp began.

Wander hidden by a REF on a code
   The first wander run put REF on fine code 144's own frequency, and a copy
   without the sigma-delta and the dither read 0.0004 ps, because an integer
   loop sits still on an exact code. The wander run puts REF halfway between
   codes 144 and 145, where that copy reads 3.3 ps at tt.

Peak from close, noisy points
   A parabola through the highest point and two neighbours 0.4% apart read
   1.28 dB at ss while no point was above 0.98 dB, because a single point
   scatters by 0.02 to 0.03 dB. The peak comes from a least-squares parabola
   through up to five points within a factor 1.5, with added points at least
   3% apart.

Modulation start transient
   With a 1 us settle and two periods, |H| at 0.5 MHz read about 0.05 dB high
   at ss. The window starts 3 us after the modulation and spans 8 us.

Tolerance of pytest.approx in seconds
   The wander tests at first passed with the spectrum's one-sided doubling
   removed, because pytest.approx accepts anything within 1e-12 by default.
   The tests compare in ps.

True trade from a local slope
   The model's true trade divided the coarse step by the fine slope over 16
   codes at the end codes, and the fine bank's bit weights moved that from
   117.5 to 126.8 steps across one tt band, so a trade read back 8.9% off it
   while the trades that LOCKED made were within 3.3% of what they needed.
   The true trade is now the fine change that keeps the frequency across the
   step, from the DCO's own law, at each trade and as the mean of a trade
   down from fine 16 and up from fine 239 in the summary.

Loop bench
----------

Reset edge for the logic
   A ``rst_n`` that starts low gives Icarus no falling edge. The loop bench
   drives ``rst_n`` high, then low, then high.

Relative path of the logic image
   The d_cosim fragment named the Icarus image by a path relative to the
   project, which breaks in a run folder. The loop bench builds the image in
   its run folder and points d_cosim at it.

DCO start in a symmetric deck
   The symmetric tank started only from numerical noise, after about 10 ns.
   The loop deck sets an initial condition that unbalances the tank by 0.3 V.

Start codes after a coarse change
   The coarse bank's switch nodes are biased through 99 kohm and settle over
   several nanoseconds, so a code change inside a short run read a wrong
   frequency. Each start-code run holds its coarse code from the operating
   point and steps only the fine code.

Truncation tolerance cut by XSPICE
   With XSPICE instances in a deck, ngspice sets the truncation tolerance to 1,
   which doubles the step count. Every loop deck sets ``xtrtol=7``, so the
   start-code runs and the loop share one step law.

Restart landing outside the TDC range
   The first loop with every block on transistors landed its first DIV edge
   1153 ps after REF, outside the TDC, and every word was saturated. That run
   simulated an earlier prescaler and an AC-coupled converter, whose first
   edges after a hold were late, so the counter released DIV one prescaler
   period late. With the current blocks the landing is 482 ps. The loop bench
   also placed its start against a wrong lock point of the TDC (631 ps instead
   of the TDC bench's 386 ps at the time), which it now takes from the TDC
   bench at tt.

Start run and loop deck disagreed by one DCO period
   The restart run predicted a landing of 482 ps while the loop landed at
   718 ps, because the logic holds the codes at zero for the first 0.43 ns and
   the DCO had not settled by the release. The restart run now copies the
   logic's preset timing.

False miscount
   Counting DCO edges between DIV edges slipped by one when DIV fell 0.6 ps
   after a DCO edge in one period and 256 ps after it in the next. The count
   now divides each DIV interval by the mean DCO period inside it.

TDC and retime on transistors in the settling run
   With behavioural DCO and divider and the TDC and retime on transistors, the
   settling run advanced 8.7 ns of simulated time a CPU minute, so it would
   take about 62 CPU minutes; a larger maximum step did not help because the
   analog DCO stand-in holds the step at 5 ps. The settling run uses the TDC
   and retime stand-ins as well, and its log says so.

Transistor run at ff lands outside the TDC
   In the repaired loop bench at ff the transistor run found the first DIV
   edge after the restart outside the TDC's range, and the bench stopped
   before it printed its figures, although the settling run at ff had reached
   7.29 ps from the middle-code point. The restart run drove the front alone,
   and its first DIV edge could land a whole DCO period from the loop deck's
   where the prescaler's first edge fell close to the release. The restart
   run now runs the transistor deck itself up to its first DIV edge.

Repaired loop bench disagreed with the model at ss
   A hand run of the repaired bench at ss gave sign_ok 0 and an agreement of
   27.8%: the model's phase step decayed from 41 ps to 7 ps over ten cycles
   while the transistors' fell from 27 ps to 0. The bench's later code, run
   in CI, gives sign_ok 1 at ss. The transistor deck started the tank from
   an unbalanced .ic, which moved the operating point of the buffer and
   divider nodes, so the delay from the tank to DIV shrank by 20 ps at ss
   (14.5 at tt, 10.6 at ff) over about 19 ns after the release, before any
   code changed. The model lacks that drift. The deck now starts the tank
   with a 30 fC current kick; a hand run at ss gave 11.2% against the same
   model.


Z-domain check applied each code a cycle early
   The z-domain calculation's hold made a code act one cycle before its own
   convention, so a latency of L there meant L - 1, and the model matched it
   best at 2.5 cycles where CKR implies 1.56. The hold now takes the codes of
   the right edges; a test fails one extra cycle of latency.

TDC fit read the word inside the capture pulse
   The fit read the captured word 0.6 ns after CKR, still inside the retime's
   capture pulse, and missed a bit that an arbiter near its balance set late
   in the pulse. It moved boundary 40 by 2.7 ps and the middle by 0.8 ps at
   ss. The fit now reads the word after the pulse has ended.

Top arbiter flips late near its balance
   At ss, with DIV 375 ps after REF, the arbiter of stage 39 is cut off with
   its node a half charged, and its output flips back 0.9 ns after its
   decision, into the retime's capture, so one captured word differs from the
   thermometer code. The tdc bench now takes each tap's last change for
   word_valid, which reads -302 ps at ss. Not mended yet: the arbiter needs
   regeneration.

Captured words at 5 ps against 1 ps over a whole settling run
   A 1 ps reference run of the settling deck at tt gave 2 of 29 captured
   words one code apart from the 5 ps run (cycles 4 and 8), which moved the
   DIV phase by up to 1.8 ps for four cycles. The runs then agreed within
   0.23 ps, and settled_ps read 7.03 ps at 1 ps against 7.22 ps at 5 ps.

KLU at the start-code operating point
   With KLU the start-code deck found no operating point at ff (time step too
   small at a prescaler node). That deck keeps the default solver; the other
   loop decks, the TDC fit and the tdc bench use KLU, which gave the same
   waveforms there.

Model took the loop's start band from its law
   The loop bench chose its start band from two bands of its own start-code
   runs, while its DCO fit for the model measured the bands that the band
   search lands in. At tt the loop started in band 11 and the model's table
   held bands 10 and 16, so the model took band 11 from its law, 48 to 92 ppm
   off, and agreement read 12.4%. The loop now takes its start band and
   first estimate from its DCO fit, which picks the band whose target lies
   nearest mid-range, so the model reads that band from its table; the two
   start-code runs of other bands are gone. Agreement read 6.46% at tt.

Start-code run on the whole pll
   With the divider held and REF low, the whole pll deck with its TDC and
   retime at rest ran 8 ns of simulated time a CPU minute at tt, against 36
   for the same run without them, so the 79 ns start-code run would take
   about 10 CPU minutes on the serial path. The start-code deck places the
   pll without its TDC and retime, under the pll's own instance names, and a
   test holds its instances to the pll's netlist.

Phase step placed from the DCO's start
   The first one-run at tt landed the first DIV edge 37.2 ps after the
   middle-code point, against 55 planned. The DCO period for the placement
   came from the 32 counted crossings before the release, from 0.7 to 9 ns,
   which held the tank's first 5 ns after its kick, when it ran at 258.6 ps
   against 258.07 ps later. The period now comes from the last 16 counted
   crossings before the halt.

Counted crossing picked as the last before the toggle
   At tt the prescaler's first toggle after the release came 8.3 ps after
   its counted tank crossing, in the release fit and in the loop run alike.
   With a lag that near zero, taking the last counted crossing before the
   toggle could pick one a whole DCO period away in a deck whose delays
   differ by a few picoseconds. The placement now takes the counted
   crossing nearest the lag that the release fit measured.

Preset codes within the trade window
   With the resized fine bank and the fine gain doubled, the model picked the
   preset codes 8 and 224 for N = 31, within 32 steps of the fine rail, so
   LOCKED traded a coarse step at once with the nominal trade value against
   a true one of 58 fine steps, lost lock and ended in CAL_FAIL; the z-domain
   test's doubled-gain sweep then found cycles without DIV. The model now
   picks preset fine codes from 48 to 207 only.

Lock at ss on an unnormalised loop
   With the TDC stages in place the loop bench's transistor run missed lock
   at ss three times: 13.05 ps with the TDC fit run after a warm-up period,
   11.70 ps with the stage's precharge and the fit from the operating point,
   and 10.66 ps with the balanced dither code (hand runs of ``make loop``).
   The phase overshot the middle code by 8 to 12 ps after its pull-in from
   55 ps and came back slowly, and the model gave the same trajectories
   within 2.5%. The presets start the logic uncalibrated, so the loop ran at
   unit gain scale where NORMALISE sets about 1.27 at ss (0.85 at ff), and
   the TDC dither's white LFSR codes held runs of low or high codes that the
   loop followed. Over first DIV phases from 35 to 73 ps at ss, the model put
   the lock figure over 10 ps for 11 of 20 starts with the white dither and
   unit scale, 6 with the balanced dither, and 5 with both the balanced dither
   and the normalised scale. The dither code now holds every value once per
   block of eight cycles, and the loop bench presets through the new
   preset_scale strap the scale that NORMALISE would set from the bench's own
   DCO and TDC fits. The transistor run then read 7.94 ps at tt, 9.47 at ss
   and 9.59 at ff, met with under 0.6 ps to spare at ss and ff. The overshoot
   of the gear-0 pull-in and the slow return in gear 1 remain, and the margin
   is listed in ``signoff/pending`` as ``review_lock_margin``.

CPU budget
----------

TDC fit at a wider maximum step
   A 20 ps maximum step cut a trial of the TDC fit from 0.33 to 0.12 CPU
   minutes at tt but moved the middle-code point from 541.40 to 545.63 ps
   (544.47 ps with trtol=1) and the all-set end by 8.5 ps against the 5 ps
   step; a 50 ps step stopped on a time step too small at the capture. The
   fit keeps its fixed 5 ps step. The loop and model benches now bracket the
   range ends within 8 ps, which sets the mean step within 0.2 ps, and the
   model bench the middle boundaries within 3 ps, since its rows are judged
   against the model's own middle-code point.

Shorter bias settling in the start-code run
   Over the 70 ns first segment of the start-code run at tt, the DCO's
   frequency was 39 ppm (0.9 fine steps) below its value at 70 ns after
   40 ns, and 13 ppm after 55 ns. The segment stays 70 ns, since the
   transistor decks start from the state it records.

Fabric bench at a 2 ps step
   The bench's 48 runs (16 mismatch samples at tt, three CML common modes)
   at a 2 ps maximum step from 8 ns took 10.4 CPU minutes. With KLU, a 5 ps
   maximum step and a start at 5 ns they took 4.8, and each of the 48 duty
   figures moved by at most 0.04% of the period.

Temperature coefficient in the model and loop benches
   Both benches measured the DCO at the other end of the temperature range,
   0.6 CPU minutes a run, though none of their runs moves the temperature.
   They now leave dco_tempco out of their parameter files, and the model
   refuses another temperature or a ramp with such a file.

Transistor run of 14 cycles
   The transistor run took 14 CPU minutes at tt for 14 cycles. It now lasts
   12 cycles, by which the phase has come within 5 ps of the lock point at
   tt; agreement read 6.46% at tt over 14 cycles and 4.5% at ss and 5.12% at
   ff over 12 (hand runs of the loop bench).

Sign-off CPU minutes at the budget
   After the cuts above, two clean-clone CI runs of the same benches printed
   199 and 207 CPU minutes for sign-off against the 200 allowed. The figures
   of every row were the same; the loop bench alone took 39 to 41 CPU minutes
   a corner in one run and 43 to 45 in the other. The one-run loop bench,
   the cheaper fits and the small model bench then brought clean-clone runs
   of commits e9e9d91 and f51213b to 180 and 172 CPU minutes, with the loop
   bench at 32 to 34 a corner and the model bench at 5.1 to 6.3.

Cost report stopped on a deck without its CPU line
   In the clean-clone run of commit e9e9d91 the cost report stopped at the
   ``dco_fine`` logs, since that new deck did not run the CPU script, and CI
   failed. The deck now logs its CPU time like the other block decks.

CPU time of a block deck read as zero
   The first script that logs a deck's CPU time printed 0 ticks, because
   ``/bin/sh`` here is dash, where ``$12`` is ``$1`` followed by "2". The
   script now reads ``${12}``.

Block decks ran their analysis twice
   ``ngspice -b`` runs a ``.control`` block before the netlist's analyses
   and the analyses again after it, so a block that held only the CPU line
   read the time before the simulation, and one with ``run`` added doubled
   it. The decks without a control block now run, log and quit inside one.
