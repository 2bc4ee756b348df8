Top level without an fb_div pin
===============================

gc_ctrl counts fb_div in BAND and ACQ (gc_band), but gc_mdll had no fb_div pin. Logic joined to
gc_mdll therefore had nothing to count, so a cold start could not find its band or end ACQ.

Cause
-----

fb_div was only a net inside gc_mdll, from gc_div's output to gc_bbpd's data input. No bench
joined gc_ctrl to gc_mdll on that pin. The loop bench started gc_ctrl warm at INJECT with fb_div
tied low, and the model and logic benches made their own fb_div.

Fix
---

gc_div has a new output, fb_count, after ck_early. It is an inverter (pmos_lvt and nmos_lvt,
nfin=1) on hold_n, which falls just after fb_div rises and rises as fb_div is cleared. fb_count
is therefore a copy of fb_div that rises once a divider cycle, a few tens of picoseconds after
fb_div. gc_div now holds 146 transistors.

gc_mdll has a new pin, fb_div, after apd_early. It is driven by gc_div's fb_count and carries a
wire of four local lengths inside gc_mdll, as bb_early and apd_early do. The net from gc_div's
fb_div output to gc_bbpd is now named fb_div_pd and keeps its load (gc_bbpd's input and the same
wire).

Every bench that places gc_mdll or gc_div (loop, agree, model and div) loads that output with
the logic's input and the same wire. The input is the kit's BUFx2_ASAP7_75t_R, placed as the
subcircuit gc_logic_input on the logic's supply vdd_code with its output open. The loop and
agree benches bridge fb_div into the co-simulated logic as the lowest bit of the wrapper's
5-bit digital_in.

The copy is taken from hold_n to keep the logic's wire and input off fb_div, whose rise the
bang-bang detector samples. In a run of the div bench's window deck at tt (schematic, band 8,
fine 0, N = 16, injection off), a two-inverter buffer on fb_div itself (1 fin, then 2 fins)
delayed the fb_div rise by 0.34 ps, about three trim codes of the bang-bang balance. The
inverter on hold_n moved it by 0.001 ps, and fb_count, into the logic's input and its wire,
rose and fell in 15 ps (20 to 80 %).

On the way, the loop bench's settling run failed at tt with an empty logic log
(build/runs/fb_div_port/loop_tt, before its rerun). Its wrapper (benches/behav/gc_settle.sv)
still passed four bits to the logic's new 5-bit digital_in, so Icarus filled the top bit with 0
and every bit moved down one place: lck never rose, and the logic never logged a cycle. Icarus
warned that it padded the port, but the loop bench read iverilog's messages only when the build
failed. The wrapper now passes the behavioural ring's fb_div as the lowest bit, and the rerun at
tt locked with the figures below. The loop bench's image build now fails on any iverilog
warning, which the three wrappers (loop, settling and agree) compile without.

Results
-------

The figures come from the schematic, from the div bench at tt before the change
(build/runs/fb_div_port/div_tt_base) and after it (build/runs/fb_div_port/div_tt).

=====================  ==========  ==========
Figure                 Before      After
=====================  ==========  ==========
fb_div_delay_ps        41.147      41.147
sel_margin_ui          0.2149      0.2149
fb_div_width_min_ui    6.784       6.793
fb_count_errors                    0
fb_count_delay_ps                  37.9
=====================  ==========  ==========

fb_div is about 0.01 of a ring period wider, because hold_n carries one more gate. The same runs
at tt with passives at 0.8 gave fb_count_errors 0 and fb_count_delay_ps 33.8.

A clean-clone run of ``.ci/run`` at commit 5a5a092 (schematic, tt / ss / ff) gave fb_div
delays of 41.1 / 59.4 / 30.7 ps, as in the CI run of commit fa4fc1e, fb_count_errors of 0 at
every corner and at ss with passives at 0.8, and fb_count delays of 37.9 / 53.6 / 29.0 ps. The
loop bench's figures did not move from the CI run of commit 0884580: period error 0.62 / 1.18 /
0.55 ps, spur -59.0 / -55.0 / -57.2 dBc, trim margin 40.3 / 45.4 / 21.9 % and signs_ok 1.

Checks
------

tests/test_ports.py checks that every gc_ctrl input that comes from the analog side (all but rst
and the register bus) and every code output is a pin of gc_mdll that some block inside it uses.
It failed on fb_div before the change. The div bench prints fb_count_errors, the cycles of
fb_div in its count run (N = 14 to 19) in which fb_count does not rise exactly once, and
fb_count_delay_ps, the latest fb_count rise after its fb_div rise. The row div_fb_count in
signoff/gullclock.toml holds fb_count_errors at 0.
