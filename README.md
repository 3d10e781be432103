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
        v                                   (TSPC 4+1 bit)               (2/3 CML)                   |
REF -+-> tdc --> retime --> logic --> coarse[4:0], fine[7:0] ----------------------> dco <-- coil ---+
     |  (REF through a      (CKR)      | s, arm                                                      |
     |   replica of the release path)  v                                                             |
     +------------------------------> phase_reset --> rst of counter and prescaler                   |
        CLK_FABRIC <-- fabric_buffer <-- div2 <-- dco_buffer <---------------------------------------+
bias (constant-gm DCO tail, replica-swing CML tails) --> dco, dco_buffer, prescaler, div2
```

RESULTS_PLACEHOLDER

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
