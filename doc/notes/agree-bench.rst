Agree bench
===========

The agree bench compares the model with the transistor loop on one reference frequency step at
the corner's own parameters. It measures the blocks as the model bench does (bands, delay line,
both detectors, the divider's delay and the mux residue), writes the model's parameter file and
runs the model from it. Nothing is shared with the model bench and nothing is cached. The noise
budget is left out, because both loops run without noise here.

How the step is run
-------------------

The model gives the band and fine code for 4 GHz and the trim code at which its bang-bang
detector balances where its aperture detector flips. The whole top level then runs free at that
code for 9 ns, and fine moves by the difference between its period and 250 ps. The same run
gives the ring's Nth edges, so the reference is placed to meet one of them.

The transistor run then starts in lock:

* the reference starts high and falls at 1 ns, so that the logic's first lck rise sets inj_en
  one count before the first reference edge, and the first edge is injected;
* four injected edges pass at the nominal period (the first meets the free ring, the next rings
  out, the last two are the rest);
* from the fifth edge on, the reference period is longer by N times 8 LSB of the model's fine
  slope (2.41 ps at tt), and 11 edges follow.

The model runs from its own rest at its own codes with the same step. Its bang-bang loop rests
in a limit cycle of four cycles, and the point of that cycle at which the step lands moves the
response by up to 0.45 ps at tt, a fifth of the step. The model is therefore run with the step
at eight successive cycles, and the run whose decisions (and then e_k) on the three edges
before the step match the transistor run's is compared.

Both responses are e_k less the mean of the two edges before the step. ``model_error_pct`` is
the worst difference over the 11 edges from the step, as a percentage of the step. The response
has run its course when the bang-bang detector first calls the other way after the step; the
bench fails when the transistor run does not reach that point.

Gears and trim
--------------

In MDLL mode the fine loop moves 1/8 LSB a decision, so an 8 LSB step takes 64 reference cycles,
about 82 CPU minutes of transistor run at tt. Both loops therefore get the wide gear's gains
(kp 15, ki 8) in the narrow gear's register, one LSB a decision, and the step ends in about nine
cycles. Trim is held at its preset in both loops (the override bit of the control register).
The model's trim misses the transistor loop's balance by some tenths of a picosecond, and a free
trim would walk one code every four cycles through the response.

Time-step stall
---------------

At tt the first stepped run stopped with "Timestep too small" at 12.2085 ns, the corner of the
second reference edge's ramp, with the trouble reported on the code drivers' supply branch. It
stopped there again with every corner of the reference moved 0.5 ps or ±2 ps, with the corners
on whole picoseconds, with a pulse source in place of the pwl, with 1 ohm in series with the
code supply (trouble then on the logic's output bridge) and with gear integration. The same
deck passed that corner with a 0.9 ps largest step, and with reltol 1e-4 at the 1 ps step
(folders build/runs/agree/devA to devH). The bench runs at reltol 1e-4 and, on a stall, repeats
the run at a 0.9 ps largest step. The two settings read the first injected edge's e_k 0.1 ps
apart (0.97 and 0.87 ps), and 0.4 to 0.5 ps from the stalled run's 1.37 ps, which is why every
response is read against its own rest.

What is not compared
--------------------

A reference phase step is not compared. In the model the next injection absorbs it whole
(review finding R12), so it tests nothing there. The transistor ring keeps part of its state
across an injection, which the first injected edges of the run show (see the results).

The release of an 8-code trim offset is not run. Trim steps back one code every four decisions
in the wide gear and every sixteen in the narrow gear, so its response takes at least 32
reference cycles, about 41 CPU minutes of transistor run at tt, against the bench's 15 minutes.
