# Hatlo

Hatlo is the fabric clock PLL of a network-switch die. It is an all-digital PLL in
IHP SG13G2 1.2 V CMOS that multiplies a 125 MHz reference by 30 or 31 on an LC DCO
(3.75 or 3.875 GHz) and hands the switch fabric half of that, 1.875 or 1.9375 GHz.
It runs from 1.2 V ±5% over −40 to 125 °C, except with slow transistors at
−40 °C and 1.14 V, where the CML-to-CMOS converter's output never switches,
the divider gives no DIV edge and the loop does not lock (listed in
`signoff/pending`).

A vernier TDC compares the reference (REF) with the feedback clock (DIV), and
synthesisable logic turns the TDC word into the DCO's coarse and fine capacitor
codes. The feedback path is a hybrid divider: a CML 2/3 prescaler at the
oscillator, a self-biased CML-to-CMOS converter and a TSPC pulse-swallow counter
pair, so N = 2M + S with M = 15 and S = 0 or 1. Whenever the loop starts tracking,
the divider is held in reset and released by the first REF edge, and REF reaches
the TDC through a replica of that release path. The first DIV edge then lands
inside the TDC's range, and the loop starts from a sub-period phase correction
rather than an acquisition.

```
        +-------------------------- DIV, ring <-- counter <-- cml2cmos <-- prescaler <-- dco_buffer <--+
        v                                 (TSPC, M = 15, S)              (2/3 CML)                      |
REF -+-> tdc --> retime --> logic --> coarse[4:0], fine[7:0] -------------------------> dco <-- coil ---+
     |  (REF through a      (CKR)      ^ | s, arm                                                       |
     |   replica of the    refr -------+ v                                                              |
     |   release path)                                                                                  |
     +------------------------------> phase_reset --> rst of counter and prescaler                      |
        wdclk (div2 / 16) --> logic watchdog                                                            |
        CLK_FABRIC <-- fabric_buffer <-- div2 <-- dco_buffer <------------------------------------------+
bias (constant-gm DCO tail, replica-swing CML tails) --> dco, dco_buffer, prescaler, div2
```

## Start-up and calibration

The logic runs on CKR, which is REF delayed by a replica of the TDC's slow line.
After reset the sequencer waits for the DCO's amplitude (amp_ok) and 32 CKR
cycles, then searches the coarse band, acquires, measures the loop gain and
tracks. Every step that restarts the divider discards the two words that
follow the restart.

| State | What it does | Leaves |
|---|---|---|
| START | codes at mid-range, calibrated flag cleared, divider held | to BAND after amp_ok and 32 cycles, to CAL_FAIL when amp_ok is missing after 250 cycles |
| BAND | clears the calibrated flag, then a 5-step binary search of the coarse code at fine 64. Each step restarts the divider and counts the prescaler pulses over 32 REF periods as 15 times the DIV edges plus the ring's state, against 480 | to ACQUIRE, or to CAL_FAIL when the target lies outside the DCO's range |
| ACQUIRE | restarts at fine 128, PI filter in gear 0 with nominal gains. When the code reaches a rail with the word at the same end of the TDC, it trades one coarse step toward the target, restarts the divider and goes on | once the word has stayed within ±1 code for 16 cycles, or CAL_FAIL after 256 cycles |
| NORMALISE | from the locked phase with the integrator held, fine +16 and −16 runs give K = (12/32)(1/n+ + 1/n−). Then the coarse code steps by one and the fine code moves against it by the expected trade less a 24-step bias, at one edge, and the cycles that the word takes to fall 24 codes give the trade value within about 1%; sets the calibrated flag | to TRACK, or CAL_FAIL when K is outside 0.5 to 2 times nominal or the trade outside 64 to 250 steps |
| TRACK | gains scaled by K_nominal/K, gear 0 for 24 cycles, then gear 1 | to LOCKED after 32 cycles within ±2 codes |
| LOCKED | trades one coarse step for its fine equivalent when the fine code comes within 32 steps of a rail | to BAND on LOL (8 saturated words) or a change of N, as from ACQUIRE, NORMALISE and TRACK |
| HOLD | entered when the watchdog sees no REF edge for four wdclk cycles: codes held, divider armed. The watchdog's flag reaches the sequencer through two flops, so HOLD is entered on the third CKR edge after REF returns, and the codes of the two edges before it are restored | to TRACK with the calibrated flag set, else to START; a restart written during the dropout then sends the loop to START |
| CAL_FAIL | codes parked, flag set | by a register restart |

The PI filter computes fine = I + α·e and I ← I + ρ·e, with e in TDC codes from
the middle (a positive e means DIV is early). Gear 0 has α = 5 and ρ = 1/8, gear 1
α = 2.5 and ρ = 1/32, both scaled by K_nominal/K with K_nominal = 0.030 codes per
fine step per cycle. The integrator carries 13 fractional bits, so ρ times the
scale is exact. The fine code is a first-order sigma-delta of I + α·e: the
fraction below the code is carried into the next cycle. A 3-bit dither code
also steps the dither cell's delay on REF into the TDC over about one TDC
step. Each aligned block of eight CKR cycles holds every code once, in an
order that an LFSR sets for the block, so the dither has no low-frequency
content for the loop to follow. Without the sigma-delta and the dither, the
locked loop sits in a limit cycle across one TDC bin. A second dither cell
held at code 4 delays DIV into the TDC by the same amount, so the restart
still lands near the middle code. The model bench fits the cell's eight
delays at its corner and the model's TDC uses them.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit
74de7e9 (`signoff run signoff/hatlo.toml`, 2026-12-23, 59 minutes on 8 cores),
on the schematics with junction areas and estimated wire loads. No block has
been drawn yet, so no figure comes from an extracted layout. The corners are tt
(1.2 V, 27 °C), ss (1.14 V, 125 °C, slow passives) and ff (1.26 V, −40 °C, fast
passives). A row's figure is its worst over the corners that the row names. The
run column says what made the figure: a block bench on the schematic, the loop
bench's transistor run, or the model (fitted at the corner in the same bench).
The transistor run is one run of the corner's whole pll on transistors, with
the logic as RTL through d_cosim, for 28 reference cycles from the start codes
that the bench found at that corner, with the first DIV edge placed 55 ps
after the corner's TDC middle-code point. Lock is taken over its last 16
cycles and the agreement with the model over its first 12. The run ended
`SIGNOFF FAIL`: 39 of 44 spec items passed with every failed item in
`signoff/pending`, and six of the seven planted faults were caught. The
seventh, `tdc_stage_no_footers`, leaves no figure to catch it and is listed in
`signoff/pending` in a later commit, whose whole `.ci/run` was not rerun.

| Row | Limit | Figure | Run | Met |
|---|---|---|---|---|
| DCO lowest frequency | ≤ 3.73 GHz | 3.621 GHz (ff, −40 °C) | `dco` bench, every corner at −40 and 125 °C | yes |
| DCO highest frequency | ≥ 3.90 GHz | 4.021 GHz (ss, 125 °C) | `dco` bench, every corner at −40 and 125 °C | yes |
| Coarse band overlap | ≥ 25% | 36.63% (ss, 125 °C) | `dco` bench, every corner at −40 and 125 °C | yes |
| Prescaler, divide by 2 | ≥ 4.3 GHz | 4.6 GHz | `prescaler` bench, ss | yes |
| Prescaler, divide by 3 | ≥ 4.3 GHz | 4.5 GHz | `prescaler` bench, ss | yes |
| Prescaler swing | 200 to 400 mV | 225 to 347 mV on outp alone; outn and the first flop's latches swing below 200 mV at ss, and the second flop's latches above 400 mV at tt and ff when dividing by 3 | `prescaler` bench, every corner, outp alone | no |
| Fabric clock duty | 47 to 53% | 49.92 to 51.13% | `fabric` bench, 16 mismatch samples at tt, CML common mode at 0.8, 1.0 and 1.2 | yes |
| TDC step | ≤ 18 ps | 14.50 ps at ss (11.10 at ff) | `tdc` bench, every corner | yes |
| TDC range | ≥ 268.1 ps | 433.1 ps (ff) | `tdc` bench, every corner | yes |
| Lock at the typical corner | ≤ 10 ps | 7.94 ps | `loop` bench, transistor run, tt | yes |
| Lock at every corner | ≤ 10 ps | 9.59 ps at ff (7.94 at tt, 9.47 at ss) | `loop` bench, transistor run, every corner | yes |
| Feedback count on transistors | 0 miscounts | 0 | `loop` bench, transistor run, every corner | yes |
| Sign of the first correction | 1 | 1 | `loop` bench, transistor run, every corner | yes |
| Power with the 1 pF fabric load | ≤ 80 mW | 25.8 mW | `loop` bench, transistor run, tt, over the 16 settled cycles | yes |
| Model against transistors, phase step | ≤ 20% | 4.07% at ff (3.32 at tt, 3.27 at ss) | `loop` bench, transistor run and the model from the same codes and phase with the model's TDC dither off, every corner | yes |
| Reference spur (stretch) | ≤ −45 dBc | −63.3 dBc at ss (−65.0 at tt, −67.1 at ff) | `loop` bench, transistor run, over the 16 settled cycles | yes |
| Cold start | ≤ 8 us | 5.97 us (ss; 5.93 at tt, 5.57 at ff) | model, N = 30 and 31, 17 band placements (REF moved −0.8 to +0.8% in 0.1% steps) times 8 DCO start phases, every corner | yes |
| Relock after 2 us without REF | ≤ 1.5 us | 0.79 us (tt) | model, 8 DCO start phases at N = 30 and 31, every corner | yes |
| Bandwidth after normalisation | 1.5 to 3 MHz | 2.01 to 2.21 MHz | model, REF phase modulated, the peak refined within 0.02 dB, lock and no trade checked in every window, every corner | yes |
| Peaking after normalisation | ≤ 1.5 dB | 1.03 dB (ss) | model, same sweep | yes |
| Integrated jitter | ≤ 1.5 ps | not built | the noise budget comes later | no |
| Logic bench failures | 0 | 0 | `logic` bench, Verilator around the model, 19 cases | yes |
| Unknown logic outputs after reset | 0 | 0 | `logic` bench, Icarus, RTL | yes |
| Logic through the OpenROAD flow | no violation, no negative slack | not built | | no |

The project's own rows hold the parts that the plan relies on. The model's
wander and ramps rest on the dither cell's eight delays, fitted at each
corner by the model bench.

| Row | Limit | Figure | Run | Met |
|---|---|---|---|---|
| Locked DIV phase, rms from 10 kHz to 62.5 MHz | ≤ 1.0 ps | 0.49 ps (ss; 0.26 at tt, 0.44 at ff) | model, 262 us of lock at N = 31 with REF halfway between two fine codes, every corner (an estimate with no device noise) | yes |
| Phase through temperature ramps | ≤ 2 codes | 1.00 codes (ff; 0.51 at ss) | model on the bench's own fits with the DCO's temperature coefficient, −40 to 125 °C and back in 60 us at N = 30 and 31, ss and ff | yes |
| Trade value at each trade in those ramps | ≤ 10% | 1.49% (ff; 0.93 at ss) | model, same ramps, against the fine change that each trade needs | yes |
| Fine bank step at a binary carry | −0.5 to 0.5 steps | 0.079 steps (ff; 0.048 at tt, 0.026 at ss) | `dco_fine` bench, band 11, every corner | yes |
| Phase hit of a coarse step against an ideal step | −20 to 20 ps | 9.7 ps at ff (7.5 at tt, 8.5 at ss), the trade step and the 15/16 carry | `dco_coarse` bench, each N's band and the carry, both directions, every corner | yes |
| Span of the TDC dither cell | 0.9 to 1.3 TDC steps | 1.034 steps at ff (1.047 at tt, 1.052 at ss) | `dither` bench, every corner | yes |
| Restart window inside the TDC range | ≥ 0 ps | 44.2 ps (ff) | `tdc` bench, four restarts of the real divider, every corner | yes |
| Word settled before CKR | ≥ 0 ps | 139.0 ps at tt (458.4 at ss, 182.1 at ff) | `tdc` bench, every corner, each tap's last change | yes |
| Tap held after the capture, less the retime hold | ≥ 0 ps | 2044 ps at ss | `tdc` bench, every corner, every tap that the next cycle clears | yes |
| Captured word errors | 0 | 0 | `tdc` bench, every corner | yes |
| Arbiter resolve time near its balance | ≤ 200 ps | 608.3 ps at ss (467.5 at tt, 366.5 at ff) | `arbiter` bench, four TDC stages, ±2 ps around the balance in 0.1 ps steps, every corner | no |
| Arbiter output changes after its first crossing | 0 | 0 | `arbiter` bench, same sweep, every corner | yes |
| TDC monotonic | 1 | 1 | `tdc` bench, every corner | yes |
| Replica-swing readout | 200 to 400 mV | 282 to 317 mV | `bias` bench, every corner at −40 and 125 °C | yes |
| Bias start-up after a 1 us ramp | ≤ 1500 ns | 874 ns | `bias` bench, every corner at −40 and 125 °C | yes |
| Armed divider reset held 4 us | ≥ 90% of vdd | 99.999% | `hold` bench, ss | yes |
| Divider count after a restart (31, 31, 30, 30) | 1 | 1 | `release` bench, every corner | yes |
| Watchdog clock divides by 16 | 1 | 1 | `wdclk` bench, every corner at −40 and 125 °C, 0.6 and 0.9 V of tank swing | yes |
| Watchdog clock start | ≤ 20 ns | 8.4 ns (ss, −40 °C) | `wdclk` bench, every corner at −40 and 125 °C | yes |

The planted faults, each a patch that sign-off applies to a copy: a fine-bank
bit of the DCO sized as its neighbour, run twice (`dco_fine_bit`, caught by
cold_start, and
`dco_fine_bit_carry`, caught by fine_dnl, −7.8 steps), the prescaler's modulus
control inverted (caught by prescaler_div3), HOLD leaving to TRACK without the
calibrated flag (caught by logic_bench, 3 failures), a reset that no longer
clears the lock flag (caught by logic_reset), a keeper in the watchdog
clock's third flop as strong as its stage (caught by wdclk_ratio) and the
TDC stage's footers with their gates on vss (`tdc_stage_no_footers`, not
caught as a figure: the stage never decides, so the arbiter and tdc benches
fail without a value, and the faults check counts only a row that goes from
met to missed).
`signoff/pending` lists every row that is not met, with its reason.

### Simulation cost

CI printed 244 CPU minutes for sign-off, every bench at every corner and every
fault. The machine's load was 1.0 at the start and 1.2 at the end (1-minute
averages), with one hand sweep of the tdc bench (two runs at a time) beside
it for its first 30 minutes. The cost report of that run, against the plan's
budget, follows. Steps are ngspice time steps, and for the logic bench the
model's reference cycles.

| Share | CPU minutes | Steps | Budget |
|---|---|---|---|
| loop bench, a corner | 40.9 (tt), 43.0 (ss), 42.0 (ff) | 142,384, 151,298, 139,187 | 42 |
| loop bench's longest serial path (start codes and transistor run, ff) | 36.3 | 102,051 | 37 |
| model bench, a corner | 7.48 (tt), 8.97 (ss), 7.30 (ff) | 57,319, 72,850, 67,878 | 7 |
| block benches | 59.3 | 1,322,447 | 60 |
| logic bench | 0.11 | 98,349 | 15 |
| faults | 35.19 | 763,277 | 25 |
| sum | 244.3 | 2,814,989 | 259 |

The TDC stages' sense amplifiers made the loop bench's transistor run about
6 CPU minutes longer at each corner, which puts the loop bench at ss and ff
and its serial path near their shares. The model bench went over its share at
every corner and the faults over theirs (`dco_fine_bit` reruns the model bench
at every corner, and `tdc_stage_no_footers` runs the arbiter bench at every
corner). CI took 59 minutes against the plan's 40 and the specification's aim
of 30 (`ci_time` in `signoff/pending`). The CPU figure of a run rises with the
machine's load.

## Register map

The bus is APB-style on pclk, which is asynchronous to CKR. A write updates
the bus-side register at once, so it reads back at once, and reaches the CKR
domain through a four-phase request and acknowledge. CKR stops while REF is
absent, so a write made then waits and is taken when REF returns. Any number
of writes may be made meanwhile, and the last values are taken. A restart
written at any time gives one restart in the CKR domain, after HOLD if it
arrives during a dropout.

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | RW | [0] enable, [1] N select (1 for N = 31), [2] restart (write 1, reads 0), [3] gear override, [4] forced gear, [5] scale override, [6] trade override | enable 1, N select from strap_n31 |
| 0x1 | SCALE_OVERRIDE | RW | [9:0] scale in 1/256, clamped to 128 to 512 | 256 |
| 0x2 | STATUS | RO | [2:0] state, [3] gear, [4] LOCK, [5] LOL, [6] LOR, [7] CAL_FAIL, [8] calibrated, [9] amp_ok (the tail is set by the analog amplitude loop), [10] N = 31 in use | |
| 0x3 | FLAGS | W1C | sticky [0] LOCK, [1] LOL, [2] LOR, [3] CAL_FAIL | 0 |
| 0x4 | CODES | RO | [12:8] coarse, [7:0] fine | |
| 0x5 | GAIN | RO | K in 1/65536 code per fine step per cycle | 1966 |
| 0x6 | SCALE | RO | [9:0] K_nominal/K from NORMALISE, in 1/256 | 256 |
| 0x7 | TRADE | RO | [7:0] fine steps per coarse step | 136 |
| 0x8 | BAND_COUNT | RO | [9:0] prescaler pulses counted in the last search step | 0 |
| 0x9 | RUNS | RO | [7:0] n+ cycles, [15:8] n− cycles | 0 |
| 0xA | TRADE_OVERRIDE | RW | [7:0] fine steps per coarse step used for trades in LOCKED while the trade override is set (TRADE keeps the measured value) | 136 |

The straps strap_n31, preset_en, preset_coarse, preset_fine and preset_scale are
read during reset. With preset_en high the logic skips calibration and enters
TRACK from the preset codes with a restart, with its gains scaled by
preset_scale (in 1/256, clamped to 0.5 to 2) until a calibration sets the scale.
The loop benches use it. The loop bench presets the scale that NORMALISE would
set, 256 times 0.030 over the gain that its DCO and TDC fits give across 12
fine codes, so that the loop runs with its normalised gain.

## Model

The model is real-number SystemVerilog in `model/`, built by Verilator
(`make model-build`) around the logic in `rtl/`, unchanged. It holds one module
per block: a REF source that can start late, stop, return, step and be phase
modulated; a DCO whose frequency comes from a table of the codes (measured
bands, fine-bit weights and a 1/f² law for the other bands) with a temperature
ramp on the tank capacitance; the prescaler, the Johnson ring counter and
phase_reset, restarting after the fitted release delay from a seeded DCO phase;
the TDC with its fitted step, middle-code point and range, and REF into its
lines delayed by the dither cell's fitted delay at each code
(`+dither_fixed=1` holds it at the mean); retime, the watchdog clock and
amp_ok after a settling time. The amplitude loop is not built yet, so
amp_ok comes 1 us after power-up, the plan's figure.

Its parameters come from ngspice runs of the real blocks at a corner
(`hatlo/fit.py`). The `model` bench makes these fits at its own corner in the
same run and then runs cold start over band placements, relock, a swept phase
modulation and one long lock for the wander. At ss and ff it also fits the
DCO's temperature coefficient and runs the temperature ramps on that fit; at
tt it does not, and the model refuses another temperature with that
parameter file. `make fit CORNER=ss` runs the fits by hand and writes
`model/params/ss.params`, whose first line names the commit it ran on; the
logic bench reads these files. `make model CORNER=ss` runs the whole model
bench.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with its XSPICE code models and the Icarus library for d_cosim, xschem, Icarus
Verilog, Verilator 5, Python 3, and the `signoff` command. The make targets
install the Python packages in `requirements.txt` on first use. `signoff` is
the project's sign-off tool: it runs the benches at every corner and holds each
figure to the specification. Only a run whose last line is `SIGNOFF PASS` is
signed off. A last line of `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

On a fresh machine, run the closed loop at the typical corner with

    make loop

and run the tests with

    make test

`make loop` runs the loop bench at one corner. It took 30.8 CPU minutes and
29 minutes of wall time at tt on 8 cores with a load of about 6 (a hand run
of the bench), since the bench runs up to three ngspice processes at once,
one thread each. It first checks CORNER against the corners of
`signoff/hatlo.limits.toml` and stops with their list for any other name.
Each corner runs in a folder of its own, `build/runs/loop/CORNER/`, so a run
at another corner leaves the last one in place. signoff prints nothing until
the bench ends, so `make loop` names the bench's log at its start,
`build/runs/loop/CORNER/spec/loop/CORNER/command.log`, which you can follow
with `tail -F`. At the end it prints each row of the bench with signoff's
result, its figure and the run that made it, and says for the lock rows
whether the loop locked. `make loop CORNER=ss` runs another corner, and
`make model` works the same way in `build/runs/model/CORNER/`. `make help`
lists the targets.

To run one block bench by hand, give signoff its name and a corner from the
repository's root, for example

    signoff sim signoff/hatlo.toml tdc --corner tt

signoff runs the bench in `build/signoff/hatlo.sim.tdc/`, which it empties
first, and prints each of the bench's rows with its figure and whether it is
met. The deck and its ngspice log are `spec/tdc/tt/run.sp` and
`spec/tdc/tt/run.log` in that folder. A block deck run with plain ngspice
prints an error for `$ROOT` at its last line, where it logs its CPU time;
`ngspice -D ROOT=$PWD deck.sp` from the repository's root avoids it.

`make tdc-sweep` runs the tdc bench outside CI with its test DIV moved by 1
to 7 ps at tt and ff, two runs at a time, and prints each point's rows; the
section "TDC stage" of "Design failures" records its last result.

CI runs `.ci/run`, which installs the packages, builds everything, runs
`make test` and then `signoff run` on each configuration in `signoff/`. It then
prints the machine's load, the CPU minutes that sign-off took and, from
`python3 -m hatlo.costs`, each bench's CPU minutes and simulation steps, the
sum and the longest serial path against the plan's budget.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one xschem schematic and symbol per block, and the coil model |
| `rtl/` | the loop logic in SystemVerilog |
| `model/` | the real-number model around the logic, and the parameter sets that `make fit` wrote |
| `benches/` | ngspice decks of the block benches, the fits and the loop runs, the d_cosim fragment, and the script with which each block deck logs its CPU time |
| `hatlo/` | the command benches (`loop`, `model`, `logic`), the fits, the measurement code, the coarse-step measurement of the `dco_coarse` bench, the hand-run wrapper of `make loop` and `make model`, and the cost report that CI prints |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | tests of the measurement code, the fits and the logic, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the record of design failures |

| Block | Schematic | Bench | Rows |
|---|---|---|---|
| bias | `circuits/bias.sch` | `benches/bias.sp` | bias_swing, bias_start |
| dco, coil | `circuits/dco.sch`, `circuits/coil.spice` | `benches/dco.sp`, `benches/dco_fine.sp`, `benches/dco_coarse.sp` | dco_low, dco_high, dco_overlap, fine_dnl, coarse_step_ps |
| prescaler, cml2cmos, dco_buffer | `circuits/prescaler.sch` and others | `benches/prescaler.sp` | prescaler_div2, prescaler_div3, prescaler_swing |
| counter, phase_reset | `circuits/counter.sch`, `circuits/phase_reset.sch` | `benches/release.sp`, `benches/hold.sp` | divider_count, reset_hold |
| tdc (parent of 40 tdc_stage), tdc_stage, retime | `circuits/tdc.sch`, `circuits/tdc_stage.sch`, `circuits/retime.sch` | `benches/tdc.sp`, `benches/arbiter.sp` (four stages) | tdc_step, tdc_range, restart_window, word_valid, word_errors, tdc_hold, tdc_monotonic; arbiter_resolve, arbiter_late_changes |
| dither | `circuits/dither.sch` | `benches/dither.sp` | dither_span |
| div2, fabric_buffer | `circuits/div2.sch`, `circuits/fabric_buffer.sch` | `benches/fabric.sp` | fabric_duty |
| wdclk | `circuits/wdclk.sch` | `benches/wdclk.sp` | wdclk_ratio, wdclk_start |
| logic | `rtl/` | `hatlo/logic_bench.py` | logic_bench, logic_reset |
| the model | `model/` | `hatlo/model_bench.py` | cold_start, relock, bandwidth, peaking, wander_ps, ramp_phase, ramp_trade |
| the closed loop | `circuits/pll.sch` | `hatlo/loop.py` with `benches/loop_codes.sp`, `loop_logic.sp` and `loop_transistor.sp` | lock_typical, lock_corners, lock_count, lock_sign, power, agreement, ref_spur |
