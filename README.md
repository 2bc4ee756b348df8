# gullclock

gullclock is a 4 GHz multiplying DLL (MDLL) that makes the transmit clock of a serial-link PHY
from a 250 MHz reference. It covers 3.5 to 4.75 GHz (N = 14 to 19) on the ASAP7 PDK at
0.7 V ±5 % over 0 to 100 °C, and it is a pre-layout design: every block is a hand-written
SPICE subcircuit simulated with estimated wire loads.

A five-stage ring runs free for N − 1 cycles, and in the Nth cycle a NAND mux passes the
reference edge in place of the ring's own edge, so ring noise is reset once per reference
cycle. A bang-bang loop steers the DCO's fine code, and a realignment loop trims a delay in the
bang-bang detector's reference path until a StrongARM aperture detector finds the injected edge
and the ring edge it replaces arriving together at the mux. The detector compares the outputs of
two enabled copies of the mux's own gates (cmp_ref and cmp_fb), so both of its inputs have one
shape and one load. This is reference realignment by a zero-offset aperture detector, after the
ISSCC paper "A 0.2-to-1.45GHz Subsampling Fractional-N All-Digital MDLL with Zero-Offset
Aperture PD-Based Spur Cancellation and In-Situ Timing Mismatch Detection" (section "Reference
Spur Cancellation").

```
 ref ──► refbuf ──ref_inj──────────────────────────────┬──────────────► dco ──ck──┬──► obuf ──► out (20 fF)
           │  ╲──lck (inverted ref) ──► logic            │            selb ▲  │ fb   └──► div ──selb, apw, fb_div_pd
           └──ref_pd──► dly ──ref_dly──► bbpd ◄fb_div_pd ▼                 │  │           ▲ n, inj_en
                         ▲ trim            │ bb_early   apd ◄cmp_ref/cmp_fb┼──┘ fb        │
                         │                 ▼               │ apd_early     │              ▼ fb_div
                       logic: sequencer, band search, loop filter, realignment, lock, registers
                         └── band, fine ──► dco                 apw ◄── div
```

## Results

The figures are from the schematic with estimated wire loads, from the CI run of commit fa4fc1e
(`.ci/run` in a clean clone, `signoff run` at tt, ss and ff), which ended SIGNOFF OPEN with
every failure on the pending list. The loop figures come from `benches/loop.py` in its two-run
form: the settling run has a behavioural ring, divider and aperture decision fitted at the
corner, and the transistor run has every block as transistors, started in lock from the settled
codes, with ten of its thirteen reference cycles judged at a 0.5 ps step.

| Figure | Worst corner | Limit | Run |
|---|---|---|---|
| locked (settling and transistor runs) | 1 at tt, ss and ff | 1 | loop bench |
| period error, at the loop's own fine code | 1.23 ps (ss) | ≤ 3 ps | loop bench, transistor run |
| reference spur, at the loop's own fine code | −54.0 dBc (ff) | ≤ −35 dBc | loop bench, transistor run |
| aperture detector's flip on the loop's edges | −0.36 ps (ff) | within ±0.5 ps | loop bench, replay |
| power, analog blocks | 0.45 mW (tt) | ≤ 8 mW | loop bench, transistor run |
| output duty cycle | 49.4 % (ss) | 45 to 55 % | loop bench, transistor run |
| trim margin | 22.1 % (ff) | ≥ 10 % | loop bench, settling run |
| detector offset, worst of 20 seeds | 0.99 ps (ss) | ≤ 2 ps | apd bench |
| DCO range | 3.31 to 5.17 GHz (ff low end, ss high end) | below 3.5, above 4.75 GHz | dco bench |
| least band overlap | 89.9 % (ss) | ≥ 10 % | dco bench |
| delay line range / largest step | 50.17 ps (ff) / 0.133 ps (ss) | ≥ 40 / < 0.5 ps | dly bench |
| sel margin to the fb edges | 0.141 T (ss) | ≥ 0.125 T | div bench |
| divider count errors, N = 14 to 19 | 0, also at ss with passives at 0.8 | 0 | div bench |
| ratios that do not lock from cold | 0 | 0 | model bench, model |
| integrated random jitter (estimate) | 0.55 ps (ss) | ≤ 3.5 ps | model bench, model with the noise budget |
| tracking bandwidth | 0.64 MHz (ss) | ≤ 25 MHz | model bench, model |
| slips and losses of lock, 0 to 100 °C and back | 0 | 0 | model bench, model |
| model against transistors, phase and frequency step | 29.5 % (ss, frequency step), missed | ≤ 20 % | agree bench, model against schematic |
| logic testbench | 0 failed checks in 15 cases | 0 | logic bench, around the model |
| warm start 1 ns ahead of the ring: cycles without N edges / not following ref_inj | 2 / 10 of 10 (ss), missed at tt and ss | 0 / 0 | loop bench, warm-started transistor run on the schematic (CI run of commit f30998a, 1 ps) |

The period error and the spur hold at the loop's own fine code. With fine settled across a major
carry (2047 to 2048 or 1023 to 1024), the model misses both: 8.77 / 11.21 ps and
−34.9 / −30.2 dBc at tt / ss (model bench, model fitted to the schematic, CI run of commit
f30998a). Both are listed as missed in `signoff/pending` (model_carry_period_error,
model_carry_spur).

The detector compares two enabled copies of the mux's own gate, so it flips within 0.5 ps of
e_k = 0 on the loop's own edges, and the divider closes the injection window from an early
tap on the mux output, so the window clears both fb edges at every corner. What is missed or
not built stands in `signoff/pending`: among it the fine DAC's LSB and carry kick, which need
memoryless fine cells, the open-loop mux residue, which follows gc_refbuf's fixed replica, the
model's agreement at ss and its balance against the transistors, a circuit fault that moves a
model row, the logic's OpenROAD flow and its layout fault, misses at the crossings, the warm
start with a phase error, which locks only at ff, and the CI budget (293 CPU minutes against
200 and 46.7 minutes wall against 45 in a clean-clone run of commit f30998a). Random
jitter is an estimate from the model bench's noise budget (0.28 ps a ring period at tt).

## Running it

The project needs the sign-off command `signoff`, ngspice 45 with its XSPICE code models and
the Icarus co-simulation library (ivlng), Icarus Verilog 13, Verilator 5 with a C++ compiler,
Python 3 with NumPy and pytest, and the ASAP7 PDK under `$PDK_ROOT`, which must be set. Only a
run whose last line reads SIGNOFF PASS is signed off. A run with every failure listed in
`signoff/pending` ends SIGNOFF OPEN. The last whole CI run (commit fa4fc1e) ended SIGNOFF OPEN.

Run the closed loop at the typical corner:

    make loop

Run the tests, which build everything from source, run the unit tests of the measurement code
and the logic, print the pending list and run `signoff run signoff/gullclock.toml` whole:

    make ci

CI runs `.ci/run`, which installs the Python packages and calls `make ci`. Every bench prints
its own CPU minutes (`cpu_minutes`). You can run the agree bench at the typical corner with
`make agree`. Three targets stay outside CI because of their run time: `make dco-long` runs the
dco bench with its seeded mismatch and supply runs and the settling at both temperature ends, at
every corner; `make step-study` runs the loop bench's locked deck at its 0.5 ps largest step and
at 0.35 ps, at tt and ss, and prints both sets of figures; and `make plots` (which installs
matplotlib) redraws the plots in doc/img from the sign-off run's folders.

## Contents

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a block (gc_refbuf, gc_dco, gc_dly, gc_apd, gc_bbpd, gc_div, gc_obuf) and the top level gc_mdll |
| rtl/ | the logic in SystemVerilog: sequencer, band search, loop filter, realignment integrator, lock detector, registers and the top gc_ctrl |
| model/ | the real-number model of the loop around rtl/, its Verilator testbench and the model run |
| benches/ | the benches that signoff runs, the shared bench code, the noise budget, the loop measurements and the behavioural ring of the settling run |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the co-simulation smoke test, the logic testbenches, the reset test and the planted faults |
| tools/ | the plot scripts |
| doc/ | the design review table, the datasheet and notes on design failures |
