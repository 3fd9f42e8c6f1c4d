CI cost
=======

CI runs the unit tests, draws the integrator, and then runs ``signoff run`` on every configuration
in signoff/ whole: signoff/crossings.toml at its twenty crossings, signoff/integrator.toml on the
drawn cell, and signoff/robfilt.toml at the three locked corners with its mismatch samples and its
three planted faults. Every corner, crossing, sample, fault and row still runs. Only the cost of
each bench run was cut.

A clean clone's ``time bash .ci/run`` with an empty HOME on an 8-core machine:

.. list-table::
   :header-rows: 1

   * - Commit
     - User time (CPU-minutes)
     - Wall time (minutes)
     - Verdicts
   * - fcf6ec8 (before)
     - 278.6
     - 51.2
     - crossings OPEN (cutoff, power-up), integrator PASS, robfilt PASS
   * - fad3fd9 (after the first round)
     - 107.7
     - 17.4
     - crossings OPEN (cutoff, power-up), integrator PASS, robfilt PASS
   * - 9e495f7 (g_m loop, before the second round)
     - 338.8
     - 52.0
     - crossings OPEN (cutoff, trim_spare, drift, gmr_drift), integrator PASS, robfilt OPEN
       (gmr_drift)
   * - 3b9688d (after the second round, four sign-off runs side by side)
     - 175.5
     - 52.4
     - crossings OPEN (cutoff, trim_spare, drift, gmr_drift), integrator PASS, robfilt OPEN
       (gmr_drift)
   * - ac15fa5 (the count's start and the tones' length cut, on another machine)
     - 51.4
     - 15.8
     - crossings OPEN (cutoff, trim_spare, drift, gmr_drift), integrator PASS, robfilt OPEN
       (gmr_drift)
   * - c55f529 (the benches of ac15fa5, on a third machine)
     - 69.3
     - 21.4
     - crossings OPEN (cutoff, trim_spare, drift, gmr_drift), integrator PASS, robfilt OPEN
       (gmr_drift)
   * - 2b8e8b2 (the same benches on main, on a machine of c55f529's speed)
     - 64.1
     - 19.8
     - crossings OPEN (cutoff, trim_spare, drift, gmr_drift), integrator PASS, robfilt OPEN
       (gmr_drift)
   * - 8f107ed (the wider nodes, twenty crossings)
     - 87.6
     - 26.6
     - crossings OPEN (gmr_drift), integrator PASS, robfilt OPEN (gmr_drift)
   * - 1c1189c (the count at codes 0 and 1 at two crossings, four runs more)
     - 79.3
     - 24.0
     - crossings OPEN (gmr_drift), integrator PASS, robfilt OPEN (gmr_drift)

The run at fcf6ec8 shared the machine with up to four other simulations for part of its time, so
its wall time and the run folders' seconds below are inflated by about a quarter. Its user time
is close to the 289 CPU-minutes measured there earlier. On a 2-core machine the run at fad3fd9
needs about 55 minutes of wall time, inside CI's 120.

The runs at 9e495f7 and 3b9688d ran on a slower machine than the first two (below). The run at
3b9688d was over the 150 CPU-minute budget. On a 2-core machine of that speed it would need about
90 minutes of wall time, inside CI's 120 (its user time over two cores; not run on such a
machine).

The run at ac15fa5 ran on an 8-core AMD EPYC machine, faster again: its count at tt took 47.5 s
of user time by ``signoff sim`` against about 181 s for the count's transient alone on the
3b9688d machine. Its benches differ from 3b9688d's only in the count's start and the tones'
length (below), so most of the fall from 175.5 to 51.4 CPU-minutes is the machine's. For its
first ten minutes ``make trim-count`` shared the machine with it (two ngspice runs). It is inside
the budget on this machine; on one as slow as the 3b9688d machine it would not be, by the
figures above. Its run folders were not set beside another run's with ``make ci-cost``, so
doc/ci_cost_runs.rst still compares the runs at 9e495f7 and 3b9688d.

The run at c55f529 ran alone on another 8-core AMD EPYC machine. Between ac15fa5 and c55f529 the
benches that CI runs changed only in comments and in drift's trim sweep, which calls the shared
code sweep with the same codes and supply, and every figure and verdict came out the same. On
that machine the count at tt took 60.5 s of user time by ``signoff sim`` at c55f529 against 47.5 s at
ac15fa5, so the rise from 51.4 to 69.3 CPU-minutes is about what the machine's speed gives. On a
2-core machine of that speed the run would need about 35 minutes of wall time (not run on such a
machine).

The run at 2b8e8b2 ran alone on an 8-core AMD EPYC machine on which the count at tt took 60.1 s of
user time by ``signoff sim`` at 2b8e8b2, as on the machine of c55f529. Every verdict and every
figure in the README's table came out as in the run at ac15fa5. On a 2-core machine of that speed
the run would need about 33 minutes of wall time (not run on such a machine).

The run at 8f107ed ran alone on an 8-core AMD EPYC machine. Its crossings configuration has four
more crossings than at 2b8e8b2 (ss and ff with typical passives, and tt with high and with typical
passives, each at 85 C and 1.62 V), a quarter more runs of every crossing bench, and the drift
bench reads an operating point ahead of its ac run. On a 2-core machine of that speed the run
would need about 45 minutes of wall time (its user time over two cores; not run on such a
machine).

Commits not in main's history
-----------------------------

The commits 3b9688d, 79b0c23, ac440c9, ac15fa5 and c55f529 named on this page, and ce5a7ab named
in doc/failures.rst, are not in main's history and cannot be checked out. Their line of work
reached main after afa35bd as commits 862a873 (the benches), 642a45d (the limiter bench) and
2b8e8b2 (documents and signoff/pending). Their runs are kept here as they were recorded. The runs
that the documents cite for the present circuit were repeated at 2b8e8b2: ``make records``,
``make mismatch``, ``make trim-count``, ``make limiter``, the count at tt behind K, the count at
the sixteen crossings, the ac runs with IREF moved, and a clean-clone CI run. Each gave the same
figures to the printed digits as the earlier run it replaces.

First round, fcf6ec8 to fad3fd9
-------------------------------

Where the time went
~~~~~~~~~~~~~~~~~~~

The count and tran benches were 72% of the run folders' time before. The count simulates 4.8 us
of the oscillator through the cosimulated counter at a 0.2 ns cap, and tran 2.5 us of power-up,
common-mode step and tones at a 0.05 ns cap. Every command bench also swept all 32 codes to find
its own trim, and the operating point at each code first spent 100 Newton iterations failing
before gmin stepping found it. After the cuts, count is still 51% of the time.

Cuts kept
~~~~~~~~~

Solver. Every ngspice run except the .noise runs (noise and the model's block decks, where KLU is
not supported) uses KLU, and every operating point starts with gmin stepping (noopiter). The AC
responses agree with the default solver within 1e-7 dB, and every figure of ac, integ, model,
power and headroom compared below (headroom at its two slowest crossings, 64.9 and 58.9 mV, in
``signoff sim`` runs) is unchanged to its printed digits.

Step caps and tolerances, set in each bench. thd is capped at 0.2 ns (50 points a period of the
tenth harmonic) instead of 0.05 ns; the THD moves by at most 0.0001 points. tran is capped at
0.1 ns instead of 0.05 ns. Its steps were cap-limited throughout, so the run shrinks with the cap, and the
trapezoidal warp of the 240 MHz tone grows to 0.2%, which raises the rejection by 0.05 dB at every
corner. The count's transient and func run at reltol 1e-3 within their caps, because the cap
already holds the oscillator's frequency (58.628 against 58.625 MHz at tt, the same count at every
corner compared).

Simulated length. The count stops at 4.62 us instead of 4.8 us. DONE rises at 4.52 us, the count
is read at 4.6 us, and the settled window for the frequency and amplitude still ends at 4.6 us.

Trim search. count, tran, integ and model find their trim in two short sweeps: every fourth code
and code 31, then the codes inside the span where the cutoff passes 80 MHz (12 codes instead of 32).
While the cutoff rises with the code this is the full sweep's answer, and a sweep that finds it
falling sweeps every code. ac and curve still sweep all 32 codes.

The flow ran twice, once as ``make flow`` in .ci/run and again as the sign-off's flow bench. CI now
runs it once, as the bench.

Attempts not kept
~~~~~~~~~~~~~~~~~

tran at a 0.2 ns cap read the same power-up but 0.26 dB more rejection at slow_cold, and at a
0.5 ns cap 1.7 dB more, so the cap stays at 0.1 ns. tran at reltol 1e-3 saved no time, because its
steps are set by the cap. Starting tran's tones 300 ns earlier would have cut 14% of it, but the
common-mode settling then read 28.3 ns instead of 35.4 ns at slow_cold, because the reference
value had not settled, so the bench keeps its 500 ns after the step. On a 0.6 us piece of the
count, raising trtol or itl4 did not change its timepoints, and device bypass saved 4%.

The count stays near 150 s a run because it must simulate the whole 3.2 us window of the counter
and the whole start-up of the oscillator at a 0.2 ns cap. A coarser cap moves the oscillator's
frequency by 0.03% or more, enough to flip a count at some corners.

Second round, after the g_m loop
--------------------------------

CI at 9e495f7 took 338.8 CPU-minutes on the machine of that run and of this round. Most of the
rise from 107.7 is that machine, not the g_m loop: there, the benches as at fad3fd9 (before the
g_m loop) cost about as much a run as at 9e495f7, each run by ``signoff sim`` at tt beside up to
three others: tran 221 against 224 s, count 361 against 379 s, ac 23 against 34 s. The g_m loop
added the drift and bias benches and about 0.3 s to each code's operating point and AC run. Eight ngspice
runs side by side also cost more CPU time each than four: ac at tt took 38.6 s of user time
alone, 43.0 s a run with four side by side and 49.0 s with eight.

Where the time went at 9e495f7: count 48% of the run folders' time (23 runs near 430 s each),
tran 24%, then integ, ac, thd, func and model. Profiling the count's transient with ``rusage`` at
tt showed 32327 timepoints, 3270 of them rejected, and 110655 iterations for 4.62 us: about 60
steps a period at the 0.2 ns cap and about 35 short steps at each pair of the slicer's edges.

Cuts kept
~~~~~~~~~

The figures in this round come from ``signoff sim`` runs of the changed benches on a scratch copy
of the tree, or from those runs' decks run by hand with ``rusage``, set against the CI run at
9e495f7. In all of them the integrator is the drawn cell extracted with capacitance only and the
other cells are schematics.

Count. The short steps at the slicer's edges follow the charge tolerance (chgtol) of the
truncation-error control: at 1e-12 C instead of the default 1e-14 C they are a few, and the 0.4 ns
cap then sets the step. On a 1.4 us piece at tt: 9581 timepoints, 914 rejected and 31773 iterations before; 3694, 4
and 13288 after. The oscillator's frequency moves by the cap's warp, 0.095 to 0.132% lower at the
sixteen crossings (``signoff sim signoff/crossings.toml count``), so K is retaken at tt (0.42411
MHz per count, was 0.42358); the count moved by one at five crossings. ``make trim-count`` was
rerun with the new K.

Since commit 79b0c23 te rises 10 ns into the count's run instead of 200 ns, straight from the
normal-mode operating point: the run stops at 4.42 us, the count is read at 4.4 us and the settled
window is 2.8 to 4.4 us. At tt the oscillator reads 59.165 MHz either way (``signoff sim
signoff/robfilt.toml count --corner tt`` on the content of ac440c9, extracted integrator, 47.5 s of
user time).

tran. The tones run as a second transient of 0.3 us from the operating point with the
common-mode step's current on, at the 0.1 ns cap they need; the power-up and the step run to
2.0 us at a 0.5 ns cap. At tt and slow_cold, against the single transient at 0.1 ns: power-up
645.6 against 645.9 ns and 901.1 against 901.5 ns, common-mode settling 23.1 against 23.5 ns and
35.1 against 35.5 ns, rejection unchanged to its printed digits. The rejection read from 50 ns
after the tones start agrees with that from 250 ns within 1e-4 dB, so since commit 79b0c23 the
tones stop at 0.25 us and are read from 50 to 250 ns. The CI run of ac15fa5 (extracted
integrator) reads the same rejection as that of 3b9688d at every crossing and locked corner to
the printed digits, 30.578 dB at tt.

thd. A 0.5 ns cap (20 points a period of the tenth harmonic) and noopiter: 0.07645 against
0.07665% at tt and 0.52177 against 0.52187% at ff_1v98_m40_high.

func. noopiter and chgtol 1e-12 as in the count: rejection 28.491 dB either way (``signoff sim``
at tt, 486 s of wall time beside other runs, against 629 s in the CI run at 9e495f7). Its step
count with either chgtol was not read.

Trim search. The first sweep takes codes 0, 16 and 31; up to two sweeps then take the pair of
codes that straight interpolation puts around the target, and a last one fills any gap. Where
the target lies beyond an end, the code next to it is swept. Four to six codes instead of about
twelve; the unit tests hold it to the full sweep's answer on rising, folding and stepped curves,
and in the two CI runs all 140 bench runs that print a code picked the same code.

CI starts at most four sign-off runs side by side.

Together the run folders' time fell from 20493 to 10693 s and CI's user time from 338.8 to
175.5 CPU-minutes. The count is still 44% of the run folders' time (23 runs near 200 s each) and
tran 17%. The next cuts would be the count's cap (below) and the extracted integrator's device
count; neither is taken here.

Attempts not kept
~~~~~~~~~~~~~~~~~

On the count's 1.4 us piece at tt, each against 9581 timepoints and 31773 iterations: a 0.4 ns
cap at the default chgtol took 7206 timepoints and 27046 iterations, because the slicer's edges
keep their short steps, and whole runs at 0.4 and 0.6 ns at four crossings took 338 to 392 s of
user time beside seven other runs; trtol 20, vntol 1e-5 or abstol 1e-10 alone, or the last two
with itl4 30, changed the iterations by less than 3%;
method gear took 11416 timepoints; the counter's input bridge at 1 ps delays changed nothing. At
chgtol 1e-12, caps of 0.5 and 0.6 ns take 14% and 24% fewer iterations than 0.4 ns but warp the
frequency by 0.09% and 0.19% more; not taken in this round. The whole count transient at tt
took 141.5 s of user time and 35473 iterations at 0.6 ns against 181.3 s and 46153 at 0.4 ns (the
same deck run by hand, both side by side), and the count bench at 0.6 ns (``signoff sim`` at tt)
read the oscillator at 59.051 MHz against 59.165 MHz. With K retaken at 0.6 ns (0.42493),
``make trim-count`` at 79b0c23 read the count's error from -0.95% at ff_1v62_m40_low to +1.09% at
ff_1v62_m40_high. The count went back to 0.4 ns and K to 0.42411 on a reading of that run as a
larger warp at one corner; the counts show it was not: the four crossings read the same counts
at both caps (187, 192, 190 and 189), so their errors moved with K alone, and at 0.4 ns they read
-1.14 to +0.90% (doc/trim_count.rst, at ac15fa5 and again at 2b8e8b2). Neither cap holds all five
corners within 1% on that circuit, for the reason in doc/failures.rst ("The count against the cutoff
at 27 C and 1.8 V"). The count stays at 0.4 ns, whose warp is
the smaller, and CI's run at ac15fa5 ran it there. For the code sweeps' operating points,
nodesets from a first operating point did not spare gmin stepping, and a gmin factor of
100 saved 7% of the iterations with the same responses; not kept.

Not cut: the integrator's extraction holds 99 devices, 69 of them parallel fingers of another
device, so the three integrators make 297 of the filter's 520 transistors. The netlist is the
sign-off's own extraction and the benches simulate it as it is.

Runs and figures
----------------

The tables below come from the run folders of the CI runs at 9e495f7 and 3b9688d (``make
ci-cost``); those of the first round are in this page's history at commit 07d8b78. In both runs
the integrator is the drawn cell extracted with capacitance only and the other cells are
schematics. The run folders' seconds are wall seconds with eight runs side by side at 9e495f7 and
four at 3b9688d. Every figure in the second table is kept within its bound except four count
errors, which move by 0.12 to 0.41 points because K was retaken and the count moved by one at
those corners; the worst count error is 1.92% (ss_1v62_85_low) against the 4% row.

.. include:: ci_cost_runs.rst
