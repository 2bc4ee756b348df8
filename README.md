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

RESULTS_TABLE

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
