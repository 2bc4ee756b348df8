Model bench
===========

The model bench (``benches/model.py``) measures every analog block at its own corner with short
transistor runs, estimates the ring's and the reference path's random jitter, writes the
model's parameter file and runs the model on it. Every measured figure comes from the
schematic with estimated wire loads. The jitters are estimates from simulated impulse
sensitivities and device noise, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The model's own figures (``rj_ps``, ``ramp_slips``,
``ramp_lock_lost``, ``loop_bw_mhz``, ``n_unlocked``, ``cold_start_us`` and the period error and
spur at the loop's own code and across the fine carries, doc/notes/model-kicks.rst) come from
``model/run_model.py`` and are relayed unchanged.

Run it at one corner with::

    signoff sim signoff/gullclock.toml model --corner tt --out build/runs/model/tt

The bench leaves ``model.params``, ``noise_budget.json``, the model's own output in
``model/`` and every deck with its log in its run folder. It fails when any run fails, when a
measure is missing, or when ``model/run_model.py`` is missing or leaves out a figure.

Parameters
----------

Every code reaches its block through the kit's logic cell (``spice.code_sources`` or
``spice.code_driver``). Every block is driven through a source resistance and loaded as in the
loop, by the neighbouring block itself or, where that is not simulated, by copies of the
gates that it would drive or be driven by.

================= =========================================================================
Key               Measurement
================= =========================================================================
dco_band          fb period at fine 0, 2048 and 4095 for bands 0 and 31 and for the band
                  that those two put nearest 250 ps, at 0 and 100 °C. gc_dco runs with the
                  window released and ref_inj held low behind 200 ohm, with the divider,
                  detector and output-buffer inputs as loads. Each run starts with its
                  plates settled (below), the period that it settles to is extrapolated
                  from its second, third and fourth periods, and the run ends at that
                  fourth period's closing edge (ngspice ``stop`` and ``resume``).
dco_centre        fb period at fine 2048 alone, at 0 and 100 °C, for every band without a
                  dco_band row whose fine-2048 period is nearest T_ref/N for some N from 14
                  to 19 at 0 °C, at the corner's temperature or at 100 °C. The bands are
                  picked from the periods measured so far, geometric in band between them,
                  in up to two rounds, and any band still pointed at after the second is
                  named in the log.
dly_ps            ref_pd to ref_dly delay at codes 0, 64, ..., 448 and 511, in one run of
                  gc_refbuf, gc_dly and gc_bbpd's clock pin. The code changes between
                  reference edges through the kit drivers, and code 0 is repeated at the end
                  as a check (within 0.1 ps).
ref_path_ps       ref_dly less ref_inj at trim 0, from the same run.
div_delay_ps      fb's rise to fb_div's rise in an injected cycle, with gc_div counting
                  N = 16 on gc_dco's ck and gc_apd, gc_bbpd and gc_obuf (into 20 fF)
                  attached as in the loop. inj_en is high, and ref_inj comes from gc_refbuf
                  driven by a copy of fb_div (a controlled source, so fb_div carries no extra
                  load), so every window injects about 100 ps after the ring's own Nth rise.
                  The first window that opens after 1 ns is taken, and the run stops at the
                  fb fall after it.
sel_open_ps       sel's rise (inside gc_dco) after the fb fall ahead of the Nth rise, from the
                  same run.
sel_close_ps      sel's fall after ref_inj's rise, from the same run. The close follows the
                  injected edge, so the late reference does not change it.
fb_high_ui        fb's mean high time over the free cycles before the window, as a share of
                  their mean period.
bbpd_offset_ps    ref_dly less fb_div at which gc_bbpd flips at trim 0. fb_div comes from a
                  copy of gc_div's output stage. Two runs of 12 cycles each narrow the flip
                  from ±15 ps to about ±0.4 ps. A first run that finds no flip is repeated
                  over ±40 ps, and one more narrowing run is added.
apd_offset_ps     o_apd, the nominal flip of gc_apd with no mismatch. cmp_ref and cmp_fb come
                  from two copies of the mux's NAND gate, each loaded like NAND_C's inputs,
                  with apw from a copy of gc_div's output stage, and each decision is read
                  400 ps after apw falls. The APD calls the reference early when
                  e_k > -o_apd. Two runs of 12 decisions narrow the flip from ±6 ps to
                  about ±0.15 ps, widening to ±20 ps as the bang-bang search does.
mux_residue_ps    ref_inj to mx delay in an injected cycle less the mean fb to mx delay of the
                  free cycles before it, with ref_inj from gc_refbuf and one sel window. It is
                  read with ref_inj at -1.5 and +1.5 ps from the ring's own fb edge and
                  interpolated to zero.
injection_carry   share of the ring's own phase that it keeps across an injection, from the
                  same two runs. Each goes on to the fifth fb rise after the injection, and
                  the carry is minus the slope of that rise less ref_inj over the placement
                  (doc/notes/model-injection-carry.rst).
kick_2048_up_ps,  phase kick of the ring's fb edges when fine steps from 2047 to 2048 and back,
kick_2048_down_ps in the band of the ring's code at the corner's temperature. gc_dco starts
                  settled at 2047, steps to 2048 after 2 ns and back 2 ns later, with every
                  fine bit driven through the kit driver. Each kick is the lag of the edges
                  from 1 to 2 ns after the change behind the line through the edges of the
                  nanosecond before it (``dco.phase_kick``), so a change of period alone
                  gives none.
kick_1024_up_ps,  the same for fine 1023 to 1024 and back. The model takes it for the 3071 to
kick_1024_down_ps 3072 carry too, because the same cells switch.
div_delay_tc,     ps per °C of div_delay_ps, ref_path_ps, bbpd_offset_ps and apd_offset_ps
ref_path_tc,      between 0 and 100 °C. At an end other than the corner's own temperature the
bbpd_offset_tc,   window run is repeated at the same code, the delay line run at trim 0 only,
apd_offset_tc     and each detector's search is one run of 12 cycles about the corner's flip
                  (±4 ps bang-bang, ±1.6 ps aperture), widening as the first search does.
ring_thermal_ps   white jitter of the free ring, rms a period (noise budget below).
ring_flicker_ps   rms change of the mean period from one reference cycle to the next, caused
                  by flicker noise.
ref_jitter_ps     white jitter of ref_inj's rising edge from gc_refbuf's own devices.
================= =========================================================================

The ring's code for the noise budget, the divider delay, the mux residue and the carry is the
band and fine 2048 whose period is nearest 250 ps at the corner's temperature, interpolated
from the dco_band rows. The model reads dco_band as periods at fine 0, 2048 and 4095 for each band
listed, at exactly two temperatures, with bands 0 and 31 required, and interpolates linearly
between the bands listed. The third band removes most of the band curve's bow where the loop
runs at N = 16 (the curve bows by about 1 % between bands 0 and 16 at tt). A dco_centre band
scales its interpolated row so that its fine-2048 period is the measured one, and the scale is
linear in band between the bands measured either way, so the fine curve's shape there comes
from the rows either side. After the model run the bench names the band that each ratio's cold
start locked in and says whether it was measured.

Every free-running ring run (dco_band, the noise budget, the divider delay and the mux
residue) starts from ``uic`` with mx and r2 at mid-supply and every other node at 0 V
(``noise.settled_start``). Each band and fine plate then starts at its running average of
0 V with its capacitor holding its running charge, so the period settles within a few cycles
instead of the 2 to 3 ns that a start from the operating point takes. What is left settles
geometrically by about half a period's error each cycle.

Noise budget
------------

The budget (``benches/noise.py``) is built from two sets of simulations at one ring code.

Impulse sensitivity. A 2 ns run gives the ring's period (extrapolated from its last three
periods, as in the band runs), its bias waveforms and the transitions of na and fb. One run then kicks the ring
33 times from 1.5 ns on, two periods apart, with one slot in seven and one slot at each end
left unkicked. Each kick's phase in its own period must land within 0.03 of a period of its
plan, or the bench fails. mx, r1 and r2 get 7 kicks each, spread over the whole cycle, because
their resistors hold a kicked charge for much of a period. fb gets 4 kicks and na 2 in each of
their two transitions (where the node moves faster than 5 % of its fastest slope, widened by
3 ps), because outside them they forget a kick at once and their sensitivity there is left out.
na carries under 2 % of the white variance. The shift of each kick is the advance of the fb
edges over its two periods less the advance of the unkicked slots, interpolated by edge count,
so a slow drift of the period cancels. Charges are 0.1 to 0.3 fC, about 1 % of each node's
swing. The shifts hold the response's even-order terms, which a pair of runs with +q and -q
cancelled. At tt (band 7) the one run gave 0.268 ps of white jitter against 0.274 ps from the
pair, with single nodes up to 9 % apart (fb), see doc/notes/model-bench-time.rst.

Device noise. For each kick, a ``.noise`` run holds na, mx, r1, r2 and fb at the kick's bias
point with voltage sources and reads the noise current in the kicked node's source from 1 kHz
to 10 GHz. That current is everything that injects noise into the node, the resistor of an RC
stage included. The spectrum is split into a white floor and a flicker coefficient K (S = S_w
+ K/f) from its values at 100 kHz and 1 GHz. The decks set ``.option sparse``, because KLU
breaks ``.noise``.

Combining. With h the sensitivity (s/C) and w the time that each sample stands for, the white
jitter of a period is the sum over samples of w h² S_w / 2. The flicker gain G of each node is
the sum of w h sqrt(K), taken separately over the samples where the node rises and where it
falls (the pull-up and pull-down devices are independent), and the period then has a flicker
spectrum G²/f. ``ring_flicker_ps`` is G·sqrt(4 ln 2), the rms change of the mean period from
one reference cycle to the next, which is how the model scales its 1/f source.

Reference path. gc_refbuf runs with a 600 ps reference and gets 72 kicks (24 each into inj_a,
inj_b and ref_inj, one a reference edge) spread from 150 ps before the reference edge to 10 ps
after ref_inj crosses. A run without kicks is the reference. The same ``.noise`` method with
ref, inj_a, inj_b and ref_inj held gives the sources. gc_dly and gc_bbpd are not in the
injected edge's path and are not counted.

Not counted: the mux's NAND_B, NAND_A2 and NAND_B2, the noise of the select and code inputs,
supply noise, and any correlation between the noise of neighbouring nodes.

Results at tt
-------------

These come from the model bench at tt (``signoff sim``, run modelb/tt4), from the schematic,
with gc_div holding fb_div for half a reference cycle. The bands measured were 0, 9 and 31, and
the ring's code was band 8, fine 2048 (250.89 ps). The first version of the bench (run
s10/model) measured bands 0, 8, 16, 24 and 31 from the start-up and chose band 7 (244.93 ps).

======================== ============ ============ ======================================
Figure                   tt           First        Source
                                      version
======================== ============ ============ ======================================
div_delay_ps             40.57 ps     41.72 ps     schematic
bbpd_offset_ps           -3.40 ps     -3.52 ps     schematic
apd_offset_ps            0.00 ps      0.00 ps      schematic, flip within ±0.15 ps of zero
mux_residue_ps           0.10 ps      0.05 ps      schematic
ref_path_ps              -0.54 ps     -0.54 ps     schematic
dly_ps, code 0 to 511    53.77 to     the same     schematic
                         107.41 ps
ring_thermal_ps          0.277 ps     0.272 ps     estimate (na 0.029, mx 0.126, r1 0.146,
                                                   r2 0.157, fb 0.118 ps)
ring_flicker_ps          0.0028 ps    0.0026 ps    estimate
ref_jitter_ps            0.059 ps     0.059 ps     estimate (inj_a 0.038, inj_b 0.025,
                                                   ref_inj 0.038 ps)
rj_ps                    0.53 ps                   model, estimate
loop_bw_mhz              0.79 MHz                  model
ramp_slips               0                         model
ramp_lock_lost           0                         model
n_unlocked               0                         model
cold_start_us            6.41 us                   model
======================== ============ ============ ======================================

The model figures in the table come from a model without the carry across an injection. The
bench with the carry (build/runs/carry/model_tt2) measured injection_carry -0.358 at tt, and the
model then gave loop_bw_mhz 0.41, rj_ps 0.465 and cold_start_us 8.38, with no ratio unlocked and
no slip or loss of lock on the ramp. At ss (build/runs/carry/model_ss) the carry was -0.223
(doc/notes/model-injection-carry.rst).

The first version's model run failed on the one-period fb_div, so it has no model figures.
div_delay_ps, mux_residue_ps and the ring's jitter differ mostly because the ring's code moved
from band 7 to band 8 and gc_div changed. With the first version's netlist and band 7 the
noise budget alone gives 0.268 ps (doc/notes/model-bench-time.rst).

The ring's thermal jitter is above the plan's budget (doc/notes/noise-ring-thermal.rst). Two
earlier tt runs whose kicks were placed before the period had settled gave 0.254 and 0.266 ps,
and a run with the old gc_dco gave 0.283 ps, so the estimate moves by about 10 % with the
sampling of the kicks.

The run times and where they go are in doc/notes/model-bench-time.rst.

Phase noise plot
----------------

``tools/plot_noise.py`` draws the phase noise of each source from a run folder of this bench
into ``doc/img/phase_noise.png`` (it needs matplotlib)::

    python3 tools/plot_noise.py build/runs/model/tt

The curves are the free-running ring's (f0³σ²/f² for white period jitter, f0⁴G²/(2f³) for
flicker) and the white floor that the reference path puts on one edge every reference period.
They do not include injection or the loop, which the model adds.
