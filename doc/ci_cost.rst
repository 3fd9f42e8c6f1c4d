CI cost
=======

CI runs the unit tests, draws the integrator, and then runs ``signoff run`` on every configuration
in signoff/ whole: signoff/crossings.toml at its sixteen crossings, signoff/integrator.toml on the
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
   * - fad3fd9 (after)
     - 107.7
     - 17.4
     - crossings OPEN (cutoff, power-up), integrator PASS, robfilt PASS

The run at fcf6ec8 shared the machine with up to four other simulations for part of its time, so
its wall time and the run folders' seconds below are inflated by about a quarter. Its user time
is close to the 289 CPU-minutes measured there earlier. On a 2-core machine the run at fad3fd9
needs about 55 minutes of wall time, inside CI's 120.

Where the time went
-------------------

The count and tran benches were 72% of the run folders' time before. The count simulates 4.8 us
of the oscillator through the cosimulated counter at a 0.2 ns cap, and tran 2.5 us of power-up,
common-mode step and tones at a 0.05 ns cap. Every command bench also swept all 32 codes to find
its own trim, and the operating point at each code first spent 100 Newton iterations failing
before gmin stepping found it. After the cuts, count is still 51% of the time.

Cuts kept
---------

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
-----------------

tran at a 0.2 ns cap read the same power-up but 0.26 dB more rejection at slow_cold, and at a
0.5 ns cap 1.7 dB more, so the cap stays at 0.1 ns. tran at reltol 1e-3 saved no time, because its
steps are set by the cap. Starting tran's tones 300 ns earlier would have cut 14% of it, but the
common-mode settling then read 28.3 ns instead of 35.4 ns at slow_cold, because the reference
value had not settled, so the bench keeps its 500 ns after the step. On a 0.6 us piece of the
count, raising trtol or itl4 did not change its timepoints, and device bypass saved 4%.

The count stays near 150 s a run because it must simulate the whole 3.2 us window of the counter
and the whole start-up of the oscillator at a 0.2 ns cap. A coarser cap moves the oscillator's
frequency by 0.03% or more, enough to flip a count at some corners.

Runs and figures
----------------

The tables below come from the run folders of the two CI runs above (``make ci-cost``). In both, the
integrator is the drawn cell extracted with capacitance only and the other cells are schematics. Each
figure in the second table is kept within its bound. tran is also compared at ss_1v62_m40_low, where
power-up misses its row: 1037.4 ns before and after.

.. include:: ci_cost_runs.rst
