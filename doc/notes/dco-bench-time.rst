Run time of the dco bench
=========================

The dco bench runs once for each corner and temperature end, six runs in all. It prints each
deck's own CPU seconds as it finishes, the wall time of each group of runs, the CPU time of all
its simulations at the end (``cpu_minutes``) and its own run time (``bench_minutes``). You can
time one corner, both ends, as CI would with::

   /usr/bin/time -f "%U %S %e" signoff sim signoff/gullclock.toml dco --corner tt --out build/runs/NAME -j 1

The architecture's target for the dco bench is 10 CPU minutes a corner, both temperature ends
together. The bench now takes 10.3 to 10.9 at each corner, where it took 17 to 20 (see Results
and Open items).

Cost of a deck
--------------

Device evaluation is nine tenths of a deck's time, so a deck costs in proportion to its devices
and its time points. gc_dco holds 151 BSIM-CMG devices, its next stages 18 and each kit driver
4. The table gives the cost of a simulated nanosecond in the decks of the bench as it
stands (tt, schematic, run folder build/runs/dco4/tt_final).

=============================================== ====== ========= ========================
Deck                                            Step   Devices   CPU seconds a ns
=============================================== ====== ========= ========================
fine-step point run, every code bit held        1 ps   179       2.2
settling run, fine bits on their pins           1 ps   179       2.2
kick run, every fine bit through its driver     1 ps   227       2.8
band sweep, band bits through their drivers     2 ps   189       1.3
=============================================== ====== ========= ========================

A deck's operating point takes about 0.3 s. A coarser step is no saving for the sweeps: at
3 ps both sweeps at ss, 100 C took 79.5 CPU seconds against 74.6 s at 2 ps, because the step
is then set by the truncation error at the edges (build/runs/dco4/hand/sw3p_ss100).

Runs of the bench
-----------------

=============================================== ====== ============== ========================
Run                                             Step   Simulated (ns) Where
=============================================== ====== ============== ========================
slowest code, band 31, fine 4095                2 ps   1.6            both ends
band sweep at fine 0 and at fine 4095 (stepped) 2 ps   23 and 28      both ends, side by side
mid codes of the five bands nearest 4 GHz       1 ps   6.3            both ends
mid code of the band in use at the other end    1 ps   3              both ends
guess of the 4 GHz code, then its window        1 ps   3, then 2.9    15 or 16 codes an end
kick chain from 1024                            1 ps   19.4           both ends
settling from mid code                          1 ps   51.0           100 C
ref_inj edge through gc_refbuf                  1 ps   0.4            both ends
injection window                                1 ps   4.7            both ends
=============================================== ====== ============== ========================

A stepped run holds one code after another in one transient, each code changed through the kit
drivers with a 20 ps ramp. Each code is held for 60 ps after its change and then 2.1 of its
predicted periods, stretched by 1.1, and the bench takes the last whole period before the next
change (the last two for mid codes). A code that held too few edges is run again, held longer.
The predicted periods come from the slowest code and a line through the tt sweep's ends. At ff
the periods run up to 15 % longer than that line, which the stretch just covers, so the holds
cannot be cut without a better prediction. The sweep steps the band in Gray order from band 31,
so that every change moves one band bit, and the codes after bit 3 or 4 turns off are held 0.6
and 0.9 ns longer. The band search follows the sequencer's binary search, on mid-code runs near
4 GHz.

A stepped run that stops with "Timestep too small" keeps every code it read before the stop,
and the codes left run again from a start of their own, with the same first hold, led by the
code before them so that each is still read after a change. That run is made at the same step
once, then at 1 ps, and a run that read nothing goes to 1 ps at once, because it would stop at
the same place. The run at 1 ps is then the failed deck at the finer step.

The point runs (the 4 GHz code and the fine steps), the kick runs and the settling run start
from the operating point. The fine steps compare 3 ns runs with the same start and the same
measuring window, because at a large carry the step is still settling within those 3 ns.

Where the minutes went
----------------------

CPU seconds of each group of decks at tt, from each deck's own count in the bench's log
(schematic). The former bench is the one of the CI run of commit fa4fc1e, run again in
build/runs/dco4/base_tt, and the bench as it stands is build/runs/dco4/tt_f4 (the bench as it stands but for the check of a short point run).

=============================== ============ ============ ============ ============
Group                           Former, 0 C  Former,      Now, 0 C     Now, 100 C
                                             100 C
=============================== ============ ============ ============ ============
slowest code and sweeps         190          83           72           66
mid codes                       27           27           22           21
fine-step points                133          133          101          96
reference edge and window       38           35           16           13
kicks                           64           31           55           51
settling                        0            288          0            106
all decks                       452          597          266          353
=============================== ============ ============ ============ ============

At 0 C the former sweeps stopped with "Timestep too small" at 2 ps in every run and were run
again whole at 1 ps. Now the fine-4095 sweep there stops once, at its last code, and only that
code runs again.

How the minutes were cut
------------------------

Held fine bits on their pins
   A fine bit that holds its level through a deck is set by a source on the gc_dco pin, with no
   kit driver. Its line only feeds gates inside gc_dco whose outputs stay put, and the twelve
   drivers were a fifth of every point run's time. The frequency at band 8, fine 1980 (tt, 0 C)
   moved by 0.07 ppm and the fine steps by up to 0.7 ppm (build/runs/dco4/drv, and tt1 against
   the CI run). The same change ended the time-step failures of the tt, 0 C sweeps at 2 ps in
   one hand run of each sweep, though not in the bench's runs.

Held band bits keep the driver's output stage
   A band bit that holds its level keeps the output stage of its kit driver, with the stage's
   gate held at the rail by a source, in place of the whole driver. The band lines must keep a
   driver's output resistance: an ideal source on them moved the frequency by 0.34 % (tt, 0 C,
   band 8, fine 1980), because the band switches couple the plates onto their gate lines. With
   the output stage alone the frequency at band 8, fine 1979 (tt, 0 C) moved by 3.7 ppm and the
   1979 to 1980 step from 70.44 to 71.49 ppm (build/runs/dco4/hand/held), and at tt, 100 C the
   fine steps moved by up to 1.2 ppm and the residue by 0.007 ps (build/runs/dco4/tt1 against
   tt2). The stage saves a twentieth of a point run.

Settling and the turn-off in one follow
   The settling run starts at fine 2048 and goes to 1024 at 0.5 ns, once the ring runs. That
   turns fine11 and one thermometer line off, as the change from 2048 to 2047 did, and leaves
   the binary cells and the third thermometer line off from the start. The period change is
   then read from 5 to 50 ns after the start and after the turn-off in one follow of 51 ns,
   where the former run followed the start and the change from 2048 to 2047 one after the
   other (104 ns). Every fine bit is set on its pin, fine10 and fine11 ramped there, because the
   run reads the plates and not the code lines.

Every kick from one chain
   One run at each end starts at 1024, follows the start for 5 ns and then changes the code to
   1023, 1024, 2047, 2048 and 2047. Each change is followed by a guard of 1 ns and a fit of
   2 ns, as before, except the change from 1024 to 2047, which turns cells on only and is held
   just 0.3 ns beyond the next fit. It replaces the two kick runs of 11.1 ns at 0 C and the kick
   run and the settling run's kicks at 100 C.

The window edge carried on the period's trend
   The point run ends while its period still closes geometrically on the settled one (by a
   ratio of 0.45 to 0.72 a period at tt and ss). The window's fb edge at 3.8 ns is now carried
   on with that trend in place of the mean of the last four periods, which put the reference
   edge 0.4 to 2.2 ps late at four of the six ends of the CI run and cost a second window run.
   Carried on the trend, the edge lands within 0.21 ps of the ring's own edge at every end of
   that run. The window run now ends 3.5 periods after the injected edge, which gives the same
   checks and residue as 5 periods at all four ends tried.

Point runs stop at their last edge
   The first point run of a band, the guess, runs to 3 ns. The others stop 2 % after the last
   edge before 3 ns that the guess had, where no code within 2 % of the guess's frequency can
   gain or lose an edge, and a run whose edges or frequency fall outside that is run again to
   3 ns. Every point run thus reads the same edges as before. The power figure, taken from 1 ns
   to the end of the 4 GHz code's run, now averages over a slightly shorter stretch.

The code search steps single codes
   Where the first window about the secant's code holds no code on one side of 4 GHz (the
   secant missed by two codes at tt, 0 C in build/runs/dco4/tt2), each further round runs only
   the secant's next code, where it ran a whole window again (13 runs in that case).

Mid codes at 2 ps, tried and not kept
   The mid codes read settled periods, as the sweeps do, and were run at 2 ps, with an end of
   the drift read again at 1 ps whenever the other end had fallen back to 1 ps. The 0 C runs
   fail at 2 ps often (at ff, 0 C every 2 ps run fails within 2 ns of its start), so that saved
   about 10 s a corner at ss, little at tt and nothing at ff. It also moved the drift at tt,
   100 C from 0.493 to 0.562 % (build/runs/dco4/tt_f3), because the end read again at 1 ps was
   read after other holds than in the band search. The mid codes therefore keep 1 ps.

Agreement with half the step
----------------------------

Every figure below is from the schematic, from decks of the bench run again by hand with only
the step changed. The fine steps are from tt, 0 C (band 8), the others from tt, 100 C (band 8,
decks of build/runs/dco4/tt_final).

=============================== ================= ================= ================= ========================
Figure                          2 ps              1 ps              0.5 ps            Run folder
=============================== ================= ================= ================= ========================
step 1979 to 1980 (ppm)         54.14             70.44             70.09             build/runs/dco4/hand/gear
step 1951 to 1952 (ppm)         82.06             79.28             70.03             build/runs/dco4/hand/gear
step 2047 to 2048 (ppm)         72.51 at 1.5 ps   104.21            100.58            build/runs/dco4/hand/gear
settle after start, after       0.16, 3.10        0.10, 0.34        0.10, 0.41        build/runs/dco4/hand/step
turn-off (ppm)
kicks 1024 to 1023, 1023 to     -0.72, -0.37,     -0.88, -0.09,     -0.95, -0.10,     build/runs/dco4/hand/step
1024, 2047 to 2048, 2048 to     -0.37, -3.90      -0.13, -0.68      -0.15, +0.23
2047 (ps)
residue (ps), reference edge    -0.663, -2.25     -0.318, +0.04     -0.222, +0.67     build/runs/dco4/hand/step
from the ring's own (ps)
=============================== ================= ================= ================= ========================

The 0.5 ps kick run stopped with "Timestep too small" at its first change, exactly on a corner
of the code ramps, so its changes were moved 0.25 ps later, a tenth of a percent of the ring's
period. The residue moves by about 0.19 ps for each ps that the reference edge lies from the
ring's own edge, so the 0.5 ps run reads about -0.35 ps at the edge, against -0.318 ps at 1 ps.
The settling and the residue agree at 1 ps with 0.5 ps and not at 2 ps. The worst kick, which
the row reads, is 0.88 ps at 1 ps and 0.95 ps at 0.5 ps, but one kick of the four moved by
0.9 ps, so the kicks are not converged at 1 ps either (see Open items).

At 0.75 ps the three steps read 70.03, 70.89 and 100.24 ppm, so they agree with 0.5 ps within
0.9 ppm there. The fine steps at 1 ps do not all agree with 0.5 ps: the 1951 to 1952 step reads
9 ppm high, and it is the largest step at tt, 0 C, so dco.fine_lsb_ppm reads 79.3 ppm at 1 ps
where the next largest step read at 1 ps is 74.8 ppm (1919 to 1920, see Open items).

The sweeps read settled periods, which 2 ps gives within their resolution. The decks of the CI
run of commit 7578a75 at tt, 100 C, each run again alone at 2 ps, gave
(build/runs/dco3/hand):

=============================== ============== ============== ================================
Figure                          1 ps           2 ps           Difference
=============================== ============== ============== ================================
sweep at fine 4095, 32 bands    2.4066 to      2.4058 to      -0.026 to -0.112 %, band 8
(GHz)                           4.3742         4.3712         +0.31 % (a turn-off transient)
sweep at fine 0, 32 bands       3.0506 to      3.0491 to      -0.04 to -0.16 %, band 10
(GHz)                           6.0899         6.0815         +0.15 %
mid codes, bands 6 to 10 (GHz)  3.7876 to      3.7856 to      -0.05 to -0.07 %
                                4.1672         4.1643
band step (%)                   2.342          2.349          +0.007 point
=============================== ============== ============== ================================

At tt, 0 C, where the sweeps of the former bench fell back to 1 ps in every run, the sweeps now
complete at 2 ps, and fmax reads 0.17 % lower and the half-span 0.18 point higher than at 1 ps
(build/runs/dco4/tt1 at 1 ps against tt2 at 2 ps).

Results
-------

CPU minutes are the bench's own count (user and system time of its simulations, printed as
cpu_minutes) for one corner and temperature end, with two simulations at a time, schematic.
The CI run is that of commit fa4fc1e (/tmp/ci_run5). Its datasheet figures (7.9 + 10.3 at tt)
count a little lower than the bench's own print of that run.

============= ================================= ========== =========== =======
Run folder    Bench                             CPU, 0 C   CPU, 100 C  Corner
============= ================================= ========== =========== =======
CI, tt        former bench (bench's own count)  9.13       11.38       20.5
CI, ss        former bench                      6.38       10.69       17.1
CI, ff        former bench                      6.44       10.74       17.2
dco4/base_tt  former bench, this machine        7.54       9.95        17.5
dco4/tt_f3    mid codes at 2 ps (not kept)      4.13       6.07        10.2
dco4/ss_f3    mid codes at 2 ps (not kept)      4.31       5.89        10.2
dco4/ff_f3    mid codes at 2 ps (not kept)      4.99       6.16        11.2
dco4/tt_f5    bench as it stands                4.47       6.31        10.8
dco4/ss_f5    bench as it stands                4.47       6.22        10.7
dco4/ff_f5    bench as it stands                4.97       5.95        10.9
============= ================================= ========== =========== =======

The same bench counts up to 7 % apart from run to run with the machine's load (the point runs
of tt_f5 at 100 C took 6.3 to 9.1 s where those of tt_f4 took 6.3 to 6.4 s). Every run
folder is under build/runs. The bench took 2.5 to 3.6 minutes of wall time an end, where it took
5.2 to 9.0 in the CI run.

Every row that the bench feeds keeps its figure at every end it had, and passes or misses as in
the CI run. The sweep, mid-code, fine-step and window figures move within their resolution. The
carry kick and the settling now come from other runs, which sample other ring phases and other
scatter.

Open items
----------

The bench misses 10 CPU minutes a corner by about 3 to 9 % at tt and ss and by about 10 % at
ff. The
parts that remain are the fine-step points (about 200 s a corner), the two sweeps (130 to 170 s),
the settling run (about 110 s) and the two kick runs (about 105 s). Cuts that were not taken:

* Fits of 1.5 ns in place of 2 ns and a lead of 4 ns in the kick chain would save about 19 CPU
  seconds a corner, but change what the kick row reads.
* At ff, 0 C every stepped run stops with "Timestep too small" within 2 ns at 2 ps (trouble on
  band0), so that end runs its sweeps at 1 ps, about 45 s more than at 2 ps. A
  largest step of 1.7 ps passed the slowest code there but not the sweeps, 1.9 ps failed, and
  neither trtol, gmin, abstol, vntol, gear integration, 100 ohm in series with band0, 2 fF on
  it nor a start with the ring closed moved the stop of the slowest code at 0.16 ns
  (build/runs/dco4/hand/ff0 and closed).
* A start with the ring closed at mid-supply settles the period within about 2 ns, against
  about 4 ns from the operating point with the window open, but leaves a wobble of about 15 ppm
  (tt, 0 C, build/runs/dco4/hand/closed), so it would shorten the kick lead by only 1 ns.

Two figures are not converged in the step at 1 ps (table under Agreement with half the step).
The 1951 to 1952 step reads 9 ppm high at 1 ps, so dco.fine_lsb_ppm at tt, 0 C reads up to
9 ppm high, and the fine-step decks would need 0.75 ps, about 27 % more CPU time for them. One
of the four kicks of the chain moved by 0.9 ps from 1 ps to 0.5 ps. Both rows miss or pass as
before either way.

Codes through the kit's output stage
------------------------------------

The figures above were made with held fine bits set by sources on their pins and with the
settling run's fine bits ramped on their pins. That broke the rule that every code reaches a
block through a logic output stage of the kit, so every held bit, band or fine, now keeps the
kit driver's output stage with its gate held at the rail, and every bit that changes keeps the
whole driver. The kit driver is now the INVx2 output stage behind an ideal inversion
(code-driver.rst), 2 devices where BUFx2 had 4, which takes back most of what the pins saved.
The bench's cost in this form is the one of the CI run given in ci-budget.rst.
