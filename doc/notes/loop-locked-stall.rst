Locked top-level deck stalls at some largest steps
===================================================

The loop bench's transistor run is the whole top level (blocks/gc_mdll.sp) with the logic
co-simulated. With the reference drawn as a PULSE and the code drivers on an ideal supply, it
stopped with "Timestep too small" at largest steps of 0.5, 0.9, 1.5 and 2 ps, and ran at 0.75,
1, 1.1 and 1.25 ps. A deck that stalls at some steps and not at others cannot be shown
converged in the step, so the stall was taken apart before any step was chosen.

Causes
------

Short runs of the locked deck (band 7, fine 2360, trim 256, reference from 3.70 ns, 14.1 ns in
all, tt) were repeated with one change at a time. Folders are under
``build/runs/loop/study/`` (schematic, ngspice 45, one thread).

================ ===== ============================================================================
Deck             Step  Result
================ ===== ============================================================================
as before        0.5   stalled at 5.704 ns, exactly the corner where the PULSE starts to fall,
                       "trouble with node vcode_supply#branch" (``base_0.5``)
as before        2     stalled at 9.792 ns, on the falling reference edge (``base_2``)
decoupled supply 2     stalled at 9.792 ns as before (``supply_2``)
both, see below  0.5   completed (``both_0.5``)
both             2     passed 9.792 ns, stalled at 11.850 ns, "cause unrecorded" (``both_2``)
both, 5 ps       2     stalled at 11.850 ns (``bothdelay_2``), so the co-simulation's output delay is
co-simulation          not the cause
delay
both, abstol     2     stalled at 11.850 ns (``bothabstol_2``)
1e-10
both, reltol     2     completed (``bothreltol_2``)
1e-4
================ ===== ============================================================================

Three things stalled the deck:

* The PULSE's corners. ngspice sets a breakpoint at each corner and cuts the step to land on it.
  At the fall's first corner the step collapsed to 6e-25 s.
* The ideal code supply. vcode_supply's branch current is the sum of 33 drivers' currents with
  no resistance in its loop. At the tiny steps around a breakpoint, the drivers' capacitive
  currents grow as C/h, and the branch current failed Newton's test there.
* gc_apd's internal nodes after a decision. Probes at the stall at 11.850 ns
  (``bothprobe_2``) show that gc_apd had decided (apd_early high) and cmp_ref and cmp_fb were
  rising again while apw was still high. Its input pair turns off, and xr, xf and tail are left
  on off devices and their capacitance alone, and are pulled 20 to 30 mV below ground by the
  falling ref_n and fb_n. With the default reltol of 1e-3, the truncation error estimated on
  these nodes drove a 2 ps step down to delmin with no node named. The stall came at the third
  injection, the first that the ring met within a few picoseconds, so it is a locked-loop
  case.

Fix
---

* The reference is a B source with tanh edges of 25 ps from 10 to 90 %, 0 to vdd behind
  200 ohm (``spice.smooth_clock``). It sets no breakpoints, and it crosses mid-swing where the
  straight 31.25 ps ramp crossed, so every delay measured from the reference's start keeps
  its meaning. The balance deck uses the same source. ``vref`` stays in the deck at 0 V under
  the clock, so that a bench can still put a waveform of its own there.
* vdd_code is driven through 1 ohm and decoupled by 10 pF (``spice.code_supply``), used by
  every deck of the loop bench. The droop stays under a millivolt when every code bit switches.
  Other benches keep the ideal supply unless they ask for this one.
* The transistor deck runs at reltol=1e-4. That tightens the Newton and truncation tests and
  weakens nothing.

With all three, the short locked deck completed at every largest step asked for. The same runs
show how far the ring's period still moves with the step (free-running cycles between 8.0 and
11.6 ns, at the same codes) and the e_k of the first injection (schematic, tt, folders
``fix_<step>``):

===== =========== ================ ========= =================================================
Step  CPU seconds CPU seconds a ns Ring      e_k of the first injected cycle, ps
                                   period ps
===== =========== ================ ========= =================================================
2     147         10.4             250.0008  2.93
1.5   171         12.1             250.0155  2.99
1     265         18.8             250.0284  3.66
0.75  307         21.8             250.0106  2.91
0.5   422         29.9             249.9914  2.02
0.35  593         42.0             249.9836  1.66
===== =========== ================ ========= =================================================

The period moves by about 0.04 ps between 1 and 0.5 ps and by 0.008 ps between 0.5 and 0.35 ps,
so the transistor runs now take a largest step of 0.5 ps. A free ring's error adds up over the
16 periods of a reference cycle (0.13 ps between 0.5 and 0.35 ps), and in the closed loop fine
takes up the ring's own period, which every run of the bench sees at the same step.
``make step-study`` gives the locked run's own figures at 0.5 and 0.35 ps side by side.

At ff the same short deck (band 23, fine 2212, trim 256, its reference placed from the ff
bench's own free ring, folders ``ff_<step>``) completed at 2, 1.5, 1, 0.75 and 0.5 ps as well,
in 149, 105, 181, 149 and 288 CPU seconds with other runs beside it. The ring's period there
read 249.997, 249.993, 249.997, 250.001 and 249.985 ps, and the first injected cycle's e_k
1.33, 0.82, 1.07, 1.28 and 0.62 ps.

The locked run at both steps
----------------------------

The locked deck of the tt bench run (build/runs/loop/tt1: fine 2363, trim 206, 14 cycles, four
skipped, its own free ring placing the reference) was run at 0.5 and 0.35 ps by hand, as the
step study runs it (build/runs/loop/steppair_tt, schematic):

===================== ========== ========== ========== ======================================
Figure                0.5 ps     0.35 ps    Difference Against a tenth of the margin
===================== ========== ========== ========== ======================================
period error          0.863 ps   0.755 ps   0.108 ps   0.21 ps, converged
reference spur        -54.4 dBc  -56.9 dBc  2.5 dB     1.9 dB, not converged
e_k at rest           -0.141 ps  -0.232 ps  0.091 ps
worst e_k             0.654 ps   0.521 ps   0.133 ps
duty cycle            49.920 %   49.920 %   0.001 %    converged
power                 0.4533 mW  0.4538 mW  0.1 %      converged
CPU seconds           1395       1988
===================== ========== ========== ========== ======================================

The spur at 0.5 ps therefore carries an uncertainty of 2.5 dB from the step, which is small
against its 19 dB margin, and the other figures are converged.

The settling run keeps its straight reference ramp from the co-simulation's bridge. It runs at
largest steps of 6 to 40 ps, and there the ramp's corners are what stops the step at each edge:
a two-cycle settling deck with the rounded source stalled at its first edge at 20 ps, and with
the ramp and the decoupled code supply it completed at 40 and 20 ps, where the deck as it was
stalled at 40 ps (folders ``dry/settle_new20``, ``dry/settle_dec40``, ``dry/settle_head40``).
