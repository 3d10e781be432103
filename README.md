# Hatlo

Hatlo is the fabric clock PLL of a network-switch die. It is an all-digital PLL in
IHP SG13G2 1.2 V CMOS that multiplies a 125 MHz reference by 30 or 31 on an LC DCO
(3.75 or 3.875 GHz) and hands the switch fabric half of that, 1.875 or 1.9375 GHz.
It runs from 1.2 V ±5% over −40 to 125 °C.

A vernier TDC compares the reference (REF) with the feedback clock (DIV), and
synthesised logic turns the TDC word into the DCO's coarse and fine capacitor
codes. The feedback path is a hybrid divider: a CML 2/3 prescaler at the
oscillator, a self-biased CML-to-CMOS converter and a TSPC pulse-swallow counter
pair, so N = 2M + S with M = 15 and S = 0 or 1. Whenever the loop starts tracking,
the divider is held in reset and released by the first REF edge, and REF reaches
the TDC through a replica of that release path. The first DIV edge then lands
inside the TDC's range, and the loop starts from a sub-period phase correction
rather than an acquisition.

```
        +----------------------------- DIV <-- counter <-- cml2cmos <-- prescaler <-- dco_buffer <--+
        v                                 (TSPC, M = 15, S)              (2/3 CML)                   |
REF -+-> tdc --> retime --> logic --> coarse[4:0], fine[7:0] ----------------------> dco <-- coil ---+
     |  (REF through a      (CKR)      | s, arm                                                      |
     |   replica of the release path)  v                                                             |
     +------------------------------> phase_reset --> rst of counter and prescaler                   |
        CLK_FABRIC <-- fabric_buffer <-- div2 <-- dco_buffer <---------------------------------------+
bias (constant-gm DCO tail, replica-swing CML tails) --> dco, dco_buffer, prescaler, div2
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone
(`signoff run signoff/hatlo.toml`, 2026-12-21), on the schematics with junction
areas and estimated wire loads. No block has been drawn yet, so no figure comes
from an extracted layout, and the model is not built yet. The corners are tt
(1.2 V, 27 °C), ss (1.14 V, 125 °C, slow passives) and ff (1.26 V, −40 °C, fast
passives). A row's figure is its worst over the corners that the row names.

| Row | Limit | Figure | Bench and corners |
|---|---|---|---|
| DCO lowest frequency | ≤ 3.73 GHz | 3.620 GHz | `dco`, every corner at −40 and 125 °C |
| DCO highest frequency | ≥ 3.90 GHz | 4.017 GHz | `dco`, every corner at −40 and 125 °C |
| Coarse band overlap | ≥ 25% | 37.4% | `dco`, every corner at −40 and 125 °C |
| Prescaler, divide by 2 | ≥ 4.3 GHz | 4.6 GHz | `prescaler`, ss |
| Prescaler, divide by 3 | ≥ 4.3 GHz | 4.5 GHz | `prescaler`, ss |
| Prescaler swing | 200 to 400 mV | 225 to 347 mV | `prescaler`, every corner |
| Fabric clock duty | 47 to 53% | 49.7 to 50.7% | `fabric`, 16 mismatch samples at tt, CML common mode at 0.8, 1.0 and 1.2 |
| TDC step | ≤ 18 ps | 14.1 ps (11.5 at tt) | `tdc`, every corner |
| TDC range | ≥ 268.1 ps | 389.5 ps | `tdc`, every corner |
| Restart window inside the TDC range | ≥ 0 ps | 30.0 ps (ff) | `tdc`, four restarts of the real divider, every corner |
| Lock at the typical corner | ≤ 10 ps | 3.13 ps | `loop`, settling run, tt |
| Lock at every corner | ≤ 10 ps | 3.13 ps | `loop`, settling run, every corner |
| Feedback count on transistors | 0 miscounts | 0 | `loop`, ten cycles on transistors, every corner |
| Sign of the first correction | 1 | 1 | `loop`, ten cycles on transistors, every corner |
| Power with the 1 pF fabric load | ≤ 80 mW | 23.7 mW | `loop`, ten cycles on transistors, tt |
| Reference spur (stretch) | ≤ −45 dBc | −54.2 dBc at tt, −45.1 dBc at ff | `loop`, ten cycles on transistors, codes still settling |

The project's own rows hold the parts that the plan relies on.

| Row | Limit | Figure | Bench and corners |
|---|---|---|---|
| Replica-swing readout | 200 to 400 mV | 282 to 317 mV | `bias`, every corner at −40 and 125 °C |
| Bias start-up after a 1 us ramp | ≤ 1500 ns | 874 ns | `bias`, every corner at −40 and 125 °C |
| Armed divider reset held 4 us | ≥ 90% of vdd | 99.999% | `hold`, ss |
| Divider count after a restart (31, 31, 30, 30) | 1 | 1 | `release`, every corner |
| Word settled before CKR | ≥ 0 ps | 337 ps | `tdc`, every corner |
| Captured word errors | 0 | 0 | `tdc`, every corner |
| TDC monotonic | 1 | 1 | `tdc`, every corner |
| Unknown logic outputs after reset | 0 | 0 | `logic`, Icarus, RTL |

The closed loop is judged in the specification's two-run form, because the
loop bench measured 9.8 ns of simulated time a CPU minute with every block on
transistors at tt, so a one-run lock of about 537 ns would take about 55 CPU
minutes. The settling run uses behavioural DCO, divider, TDC and retime with the
real logic in d_cosim. It starts 55 ps late in phase, and its first valid word
reads −5 codes. The second run holds every analog block on transistors for ten
reference cycles after a restart and gives the count, the sign of the first
correction, the power and the spur. Each figure in the bench's log names the run
that made it. Using stand-ins for the TDC and retime in the settling run departs
from the specification's wording, and `signoff/pending` says so.

Other figures from the same run: the DCO's coarse step is 21 to 22 MHz and its
fine step 137 to 192 kHz. Its differential amplitude in the lowest band is
0.63 V at tt (schematic, hand run of the `dco` bench), 0.33 V at ss, −40 °C and
1.04 V at ff, 125 °C. The loop bench's transistor run at tt drew 23.7 mW from
every block with the fabric load, and the logic's power is not included because
it runs as RTL. Rows of the model, the logic's own bench and the logic's flow
are not built yet and stand in `signoff/pending` with every other open item.
CI took 15 to 16 minutes on 8 cores in two runs of the same tree.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with its XSPICE code models and the Icarus library for d_cosim, xschem, Icarus
Verilog, Python 3 with the packages in `requirements.txt`, and the `signoff`
command. `signoff` is the project's sign-off tool: it runs the benches at every
corner and holds each figure to the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

On a fresh machine, run the closed loop at the typical corner with

    make loop

and run the tests with

    make test

`make loop CORNER=ss` runs another corner. `make netlist` writes the SPICE
netlists of the schematics into `build/netlist/`, and `make cosim` builds the
Icarus image of the logic that the loop deck runs through d_cosim. CI runs
`.ci/run`, which installs the Python packages, builds everything, runs
`make test` and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one xschem schematic and symbol per block, and the coil model |
| `rtl/` | the loop logic in SystemVerilog |
| `benches/` | ngspice decks of the block benches, the d_cosim fragment and the behavioural stand-ins |
| `hatlo/` | the loop bench and the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | tests of the measurement code and the logic, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the record of design failures |
