Settling ring fitted to a creeping ring
=======================================

The loop bench fits the behavioural ring of its settling run to the top level (period and fine
slope at the preset, fb to fb_div delay, ref_inj delay). The settling run then locked with e_k
within 0.35 ps at tt, but the transistor run started from its codes showed e_k up to 13.3 ps
at tt (26.0 at ss, 17.4 at ff), a period error of 17.4 ps and a spur of -25.6 dBc at tt.

Two causes, found by reading the e_k of each cycle of a transistor run:

- The path-delay run that gave the fitted period started from the top level's operating point,
  where the switch nodes under gc_dco's capacitors sit near mid-supply; they creep for
  nanoseconds after the ring starts (doc/notes/dco-settling.rst), and the period measured
  between 2 and 7 ns was 248.94 ps at tt. The transistor runs start from initial conditions,
  where those nodes start at 0 V and are settled from the first cycle: 249.73 ps at the same
  code. The fitted ring was 0.8 ps a period fast, about 13 ps over a reference cycle.
- A run from initial conditions crosses mid-supply on ref_inj as the supply comes up, 0.6 ps
  after the start, and that crossing was counted as the first reference edge. Only two real
  cycles were skipped, so the window opened while e_k still rang down from the start (the
  ring keeps its falling edge across an injection, and e_k halves and changes sign each cycle).

Fix:

- The path-delay run starts from initial conditions and is measured after 4.5 ns.
- A 10-cycle transistor run with injection on at the presets (injection_fit) measures e_k
  directly; the mean of its last four cycles gives the ring's period there, and the
  behavioural ring and the fine preset take it. At tt it measured -1.18 ps, so fine moved by
  4 codes; at ff -1.22 ps. The same run gives the divider's delay, apw's timing and the Nth
  edge's ramp with injection on, and each detector's shift on the transistor edges
  (doc/notes/loop-detector-edges.rst).
- Transistor runs count only reference edges after the reference starts, start in lock (no
  imposed phase error) and skip four cycles; 10 cycles are judged.

Every figure here is from the schematic, in the loop bench's settling, injection-fit and
transistor runs at the corner named.
