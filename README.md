# gullclock

gullclock is a 4 GHz multiplying DLL (MDLL) that makes the transmit clock of a serial-link PHY
from a 250 MHz reference. It covers 3.5 to 4.75 GHz (N = 14 to 19) on the ASAP7 PDK at
0.7 V ±5 % over 0 to 100 °C, and it is a pre-layout design: every block is a hand-written
SPICE subcircuit simulated with estimated wire loads.

A five-stage ring runs free for N − 1 cycles, and in the Nth cycle a NAND mux passes the
reference edge in place of the ring's own edge, so ring noise is reset once per reference
cycle. A bang-bang loop steers the DCO's fine code, and a realignment loop trims a delay in the
bang-bang detector's reference path until a latch-based aperture detector finds the injected
edge and the ring edge it replaces arriving together at the mux. This is reference
realignment by a zero-offset aperture detector, after the ISSCC paper "A 0.2-to-1.45GHz
Subsampling Fractional-N All-Digital MDLL with Zero-Offset Aperture PD-Based Spur Cancellation
and In-Situ Timing Mismatch Detection" (section "Reference Spur Cancellation").

```
 ref ──► refbuf ──ref_inj──────────────────────────────┬──────────────► dco ──ck──┬──► obuf ──► out (20 fF)
           │  ╲──lck (inverted ref) ──► logic            │            selb ▲  │ fb   └──► div ──selb, apw, fb_div
           └──ref_pd──► dly ──ref_dly──► bbpd ◄─fb_div   ▼                 │  │           ▲ n, inj_en
                         ▲ trim            │ bb_early   apd ◄──fb──────────┼──┘ fb        │
                         │                 ▼               │ apd_early     │              │
                       logic: loop filter, realignment integrator
                         └── band, fine ──► dco                 apw ◄── div
```

## Results

Every figure is from the schematic with estimated wire loads at the typical corner (tt,
0.70 V, 25 °C, N = 16); the datasheet (doc/datasheet.rst) gives the slow and fast corners. The
loop figures come from `benches/loop.py` (the loop bench) in its two-run form: the settling run
has a behavioural ring and divider fitted at the corner to a transistor run with injection on,
and the transistor runs have every block as transistors, started in lock from the settled
codes. Nothing here comes from the model, which is not built yet, and no random jitter has
been estimated.

| Figure | tt | Limit | Run |
|---|---|---|---|
| locked | 1 | 1 | loop bench, settling and transistor runs |
| period error | 3.14 ps | ≤ 3 ps (missed) | loop bench, transistor run |
| reference spur | −36.0 dBc | ≤ −35 dBc | loop bench, transistor run |
| power, analog blocks | 0.40 mW | ≤ 8 mW | loop bench, transistor run |
| output duty cycle | 50.1 % | 45 to 55 % | loop bench, transistor run |
| trim margin | 38.9 % | ≥ 10 % | loop bench, settling run |
| detector offset, worst of 20 seeds | 2.19 ps | ≤ 2 ps (missed) | apd bench |
| DCO range, 0 °C | 2.467 to 5.798 GHz | below 3.5, above 4.75 GHz | dco bench |
| least band overlap | 92.2 % | ≥ 10 % | dco bench |
| delay line range / largest step | 54.41 / 0.120 ps | ≥ 40 / < 0.5 ps | dly bench |
| divider count errors, N = 14 to 19 | 0 | 0 | div bench |

The settling run settles at cycle 187, and the transistor run from its codes holds e_k at
about +1.6 ps: at rest the realignment holds e_k where the aperture detector flips on the
loop's own edges (+2.4 ps at tt), because the ring's Nth fb edge and ref_inj differ in shape
(doc/notes/loop-detector-edges.rst). That offset sets the period error, which misses by
0.14 ps at tt. A loop run with every block as transistors through the whole settling would
take about 1.5 hours a corner, so the loop bench runs the two-run form, in 19 to 28 minutes at tt
depending on what else shares the machine.

## Running it

The project needs the sign-off command `signoff`, ngspice 45 with its XSPICE code models and
the Icarus co-simulation library (ivlng), Icarus Verilog 13, Verilator 5, Python 3 with NumPy
and pytest, and the ASAP7 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS
is signed off. Today the run ends SIGNOFF OPEN, with every item that is not yet met listed in
`signoff/pending`.

Run the closed loop at the typical corner:

    make loop

Run the tests, which build everything from source, run the unit tests of the measurement code
and the logic, print the pending list and run `signoff run signoff/gullclock.toml` whole:

    make ci

CI runs `.ci/run`, which installs the Python packages and calls `make ci`.

## Contents

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a block (gc_refbuf, gc_dco, gc_dly, gc_apd, gc_bbpd, gc_div, gc_obuf) and the top level gc_mdll |
| rtl/ | the logic in SystemVerilog: loop filter, realignment integrator and the top gc_ctrl |
| benches/ | the benches that signoff runs, the shared bench code, the loop measurements and the behavioural ring of the settling run |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the co-simulation smoke test and the logic testbench |
| doc/ | the design review table, the datasheet and notes on design failures |
