Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. The table keeps each
finding with its failing case, its severity, the fix taken in the circuit, and the test or run
that covers it. Rows R1 to R12 come from the review of the plan. C1 comes from a second review of
the plan, made by reading alone. D1 to D6 come from a review of the architecture changes made after
the crossings were run, and only the findings on the bias and the integrator are listed here.
X1 to X8 come from the run of the first circuit at the crossings, V1 to V7 from the review of the
fourth revision, W1 to W5 from the run of the corners and layout landing, and Y1 to Y5 from the
review of the fifth revision, whose g_m reference is not built yet. Z1 comes from runs at 85 C and
1.62 V with typical passives, and T1 from runs of test mode at the lowest codes. Each row names
the run that covers it, or says that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - THD at 10 MHz, 40 uA and mid code with I_B near 40 uA: each side's linear range is only
       about +-I_B, so a state of 0.5 I_B gives 1.7 to 2.8% against the 1% row.
     - serious
     - I_B of about 80 uA at the typical trim code, so the states stay near 0.25 I_B.
     - thd at every corner, crossing and its 8 samples. ``make thd-sweep`` (doc/thd_sweep.rst)
       sweeps I_B in the large-signal model: 0.13% at the typical bias, above 1% only below
       about 40 uA.
   * - R2
     - Test mode: a feedback copy with the same curve as the loop copies only stops the
       oscillation when the loop copies compress, which moves f_osc far from 0.7558 f_c.
     - serious
     - pf_branch limits in the current domain. Half copies of each INT3 node are compared with
       7/6 of their own rest current, so each side's excess cuts off a sixth of the copies'
       current away from rest. A pair splits a tail by the ratio of the two excesses and lands
       on its own side (negative conductance), and crossed mirrors of the excesses add damping
       that keeps rising once the pair is clipped, which pins the amplitude.
     - count at every corner, its 4 samples and the crossings, with osc_ratio, amplitude_mv and
       amplitude_ib.
   * - R3
     - Integrator gain at slow_cold under mismatch: the residual node conductance of a short
       diode and cross pair has a sigma near 1% of g_m, and a lone integrator rails from its own
       offset.
     - serious
     - Diode and cross pair at l = 2 um and 3/4 of the copy current, the cross device cascoded
       and widened by 4.4% for the drain voltage it loses under its cascode. The cross
       cascodes take their gate from VBX, which follows the node replica, so the cross drain
       tracks the node. integ holds the node at balance with a bench dc servo and prints
       dc_gain_db and the signed node_g_pct.
     - integ at slow_cold with 8 samples in CI, node_g_pct at every corner and crossing. The
       100-sample run is X7's.
   * - R4
     - Ripple: the cascode and copy parasitics give 1.6 to 1.9 degrees of excess phase at
       80 MHz, which raises the ripple above 1 dB.
     - serious
     - Copies are steered at their cascode drains, never at a gate, and the copy cascodes are
       short (w = 8, l = 0.2 um). Each MIM's bottom plate goes to VSS through a triode
       nfet_01v8_lvt at l = 2 um with its gate on VBN (w = 340 um on INT1 and INT3, 115 um on
       INT2), so the lead follows the transistors.
     - integ prints excess_phase_deg at every corner; ac ripple at every corner and sample.
   * - R5
     - Count error at tt with the ideal K: excess phase and finite gain move f_c but not f_osc.
     - serious
     - K is fixed once from the trimmed typical transistor run, as its measured cutoff over its
       measured oscillator frequency times the window, and used unchanged at every corner.
     - count at every corner and its samples.
   * - R6
     - Test-mode entry: muting a copy at its gate takes its capacitance off C3.
     - serious
     - Drain steering through transmission gates, with a steered replica copy on each muted
       path, so a node keeps one on and one off gate in both modes. The replica's own drain
       still lands on INT3's node through the test-path gate, and the damping copy's delay
       leaves with it, so INT3's node gains 2.30 to 3.15% in test mode (count, crossings run at
       commit ac05c79, extracted integrator) against the 0.3% budget (pending after three
       attempts, the third met in a scratch copy and not kept, see the design failures).
     - count prints the INT3 node capacitance with te low and high.
   * - R7
     - Counter: a reset through osc-clocked synchronisers never arrives while osc is static.
     - serious
     - A low te clears the osc domain asynchronously and is released through two osc flops. The
       frozen count is copied two clk_ref periods after the window closes.
     - The d_cosim tests of the counter (two te pulses, te dropped mid-window, a dead osc). The
       logic bench in Icarus against its own reference model: osc static low and high during
       reset from unknown power-up states, two te pulses, te dropped mid-window, osc stuck low
       and high, saturation, and 55 runs at fixed-seed random frequencies and phases. The
       Icarus reset test with osc held low. A planted synchronous osc-domain clear fails the
       logic bench.
   * - R8
     - Trim: with N0 = 13 and an exponent of 0.63 to 0.7 the first step exceeds 4%.
     - moderate
     - The case held at the cold, low-passive crossings, where the cutoff rises with current at
       an exponent of 0.64 to 0.68 near code 0 and N0 = 13 gave a first step of 5.2% (ac bench,
       ss_1v62_m40_low, schematic). N0 is now 17, which gives at most 3.7% at every crossing.
     - ac prints code, step_pct, code0_ratio and code31_ratio at every corner and crossing.
   * - R9
     - Slicer: the output pins sit near VDD, where neither an nfet pair with a pfet load nor a
       pfet pair can work.
     - serious
     - The slicer reads its own small copies of INT3's state on loads near mid-supply, with an
       nfet pair, an AC-coupled inverter and a gated NOR.
     - count at every corner and crossing, where the slicer clocks the counter in the whole
       filter. The slicer's own deck, tests/cases/slicer_tb.sp, is in no run at the crossings.
   * - R10
     - Parasitic share: at the plan's sizes the unit gates put 74% of C2 on the node.
     - moderate
     - The copies are l = 1 um and C_i is set from the measured node capacitance. A split of
       INT2's node at tt (schematic, see the design failures) puts 402 of its 760 fF of parasitic
       on the copies and the two cascode drains and 246 fF on the diode and cross pair. INT2
       reads 62.3% (make records at commit ac05c79, extracted integrator), over the 50% budget
       (pending after three attempts, the third met on the schematic only).
     - integ prints c_node_ff, c_parasitic_ff and par_share_pct; ac cutoff at every corner.
   * - R11
     - Input source with a DC path draws tens of uA from INT1's node and adds to its
       termination.
     - moderate
     - Every bench drives the input through a floating source with 100 kohm across the pins and
       0.1 pF per pin.
     - ac, thd, noise, tran and func.
   * - R12
     - CMFB stability: neighbouring integrators couple positively in common mode, which a
       single-integrator bench cannot see.
     - moderate
     - integ measures the margin on the whole filter (see C1); tran applies a 50 uA common-mode
       step into INT2 and prints cm_settle_ns.
     - integ cmfb_pm_deg; tran startup_ns and cm_settle_ns at every corner.
   * - C1
     - The CMFB margin of one integrator overstates the coupled filter's: in the pattern where
       INT2 moves against INT1 and INT3 the net common-mode conductance is only g_m, so a loop
       with 60 degrees alone may keep about 30.
     - serious
     - The case held. In the integ bench (schematic, whole sign-off run at commit cbc0b83) at tt
       the lone integrator shows 83 degrees, while the whole filter's
       weakest characteristic locus, whose eigenvector is close to (1, -2, 1), shows 67 degrees
       in normal mode and 66 in test mode. integ now opens all three loops of the whole filter
       together at the trim gates, in both modes, and reports the lowest margin of every locus
       and of the lone integrator as cmfb_pm_deg, against the same 45 degree row.
     - integ at every corner and its 8 samples at slow_cold (cmfb_pm_single_deg,
       cmfb_pm_normal_deg, cmfb_pm_test_deg, cmfb_pm_deg); tran cm_settle_ns.
   * - D1
     - The Widlar share narrows the spread far less than planned. The crossings that set the
       spread pair cold with low passives and hot with high passives, so the resistor corner
       cancels the share's rise with temperature: I_u comes to 0.966 and 1.009 there, and the
       spread stays near 1.72.
     - serious
     - No Widlar share. The DAC stays I_u (N0 + code) from IREF, with N0 = 17 and I_B of
       3.15 uA per unit, sized from the exponents measured at both ends of the codes.
       The second circuit's spread is lower than 1.72 because the residual no longer folds the
       hot curves.
     - ac at every crossing and locked corner (code, step_pct, code0_ratio, code31_ratio).
   * - D2
     - The net negative damping of the limiter is not a ratio of device sizes: a residual inside
       the 36 dB window on INT2 and INT3 moves it by up to 3.9% of g_m, and the limiter mirror's
       gain at rest is only 0.81 to 0.89.
     - serious
     - The amplitude is set by the crossed damping overtaking the clipped pair, not by the small-
       signal margin, and the net negative damping was sized from the simulated operating point.
       The margin moves with the residual as found (4 to 17% of g_m over the crossings on the
       oscillator branch, count, schematic); this only moves the start time.
     - count osc_start_ns and envelope_tau_ns at every corner and crossing, and at codes 0 and 1 at
       ss_1v98_m40_high and ss_1v62_m40_high, CI runs.
   * - D3
     - A second clip made by biasing the mirror's cascode is soft, so the amplitude is not set by
       the clip ratio and a negative residual drives it to 0.6 to 1.9 I_B.
     - serious
     - Both clips are zero-current clips: each side's excess flows into a diode that cuts off, and
       a pair on those diodes splits a fixed tail, so a side takes the whole tail once the other
       diode is off. The swing read 0.186 to 0.252 of the output copy's current at every
       crossing on the oscillator branch (count, schematic); with the PF pair widened for the
       tail's headroom it read 0.25 to 0.35 I_B, over the budget. The damping mirrors and the
       diodes are now one unit device (T1), and the swing reads 0.218 to 0.315 I_B at the
       trimmed codes and 0.180 to 0.199 I_B at codes 0 and 1 at ss, -40 C, high passives (count,
       signoff runs at commit 1fb1ca7, extracted integrator); above 0.3 I_B at three 85 C
       crossings (signoff/pending, osc_amplitude).
     - count amplitude_ib and osc_ratio at every corner and crossing, CI runs; the limiter's DC
       transfer (tests/cases/pf_branch_tb.sp through the limiter bench, ``make limiter``,
       doc/limiter.rst, commit 1fb1ca7) at every corner and crossing: knees at 0.16 to 0.19 I_B,
       and the describing function's zero at 0.20 to 0.25 I_B.
   * - D4
     - A triode lead at the diode's length tracks the diode's g_m, not the copies', so its
       resistance relative to the copies moves by -19 to +13% over the corners.
     - moderate
     - Not taken as proposed. A scratch comparison of leads at l = 0.5, 1 and 2 um (copy of the
       integ deck, schematic, not kept) gave 1.15, 0.58 and 0.42 degrees of excess-phase spread
       over the crossings, so the leads are at l = 2 um (see the failures page). The integ bench
       at the trimmed code then read -0.257 to +0.239 degrees over the crossings on the
       oscillator branch (schematic). With the integrator extracted it reads -0.04 to +0.46
       degrees (crossings run at commit ac05c79), over the +-0.27 degree budget and pending.
     - integ excess_phase_deg and ac ripple_db at every corner and crossing, CI runs.
   * - D5
     - Headroom at the top code: the copies share the node's gate voltage, so at 85 C and code
       31 their V_DSAT reaches 0.35 V or more and a fixed VBNC can put them in triode.
     - moderate
     - PMOS sources and cascodes widened, a plain-diode source replica, VBPC from a weak diode
       with a fixed share from IREF, VBNC from a plain PMOS copy, and the cross cascodes on
       their own line VBX. The code-31 current is set where the copies and the copy cascodes
       both keep 50 mV.
     - headroom bench at code 31 at ss and ff, 1.62 V, 85 C, both passives, and at ss and ff,
       1.62 V, -40 C, low passives, a row of signoff/crossings.toml. The PF branch's reference
       mirror was redrawn for it, the replica's dump diodes were widened, VBNC raised a little
       and the ICM cascodes narrowed; the row reads 57.5 to 65.7 mV (crossings run at commit
       ac05c79).
   * - D6
     - The planned rise of I_u with temperature was overstated (19.7% with the resistor's
       temperature coefficient, not 25%).
     - minor
     - Moot, since the share is not built (D1).
     - none
   * - X1
     - Tuning at hot crossings: at ss, 1.62 V, 85 C, high passives the cutoff peaked at 64.7 MHz
       (code 20) and collapsed to 35.5 MHz at code 27; at ff, 1.98 V, 85 C, high passives code 31
       reached only 71.5 MHz. The PMOS source and cascode had about 0.39 V each at code 27.
     - serious
     - PMOS sources and cascodes widened, N0 = 17, VBX for the cross cascodes; headroom bench and row at code 31. The curve now rises at every step at every crossing (steps of at most 3.93%), but the four 85 C high-passive crossings reach only 70.93 to 74.12 MHz at code 31 (ac, crossings run at commit ac05c79, extracted integrator), listed in signoff/pending as a miss (W2).
     - ac (code, step_pct, code0_ratio, code31_ratio) and headroom at every crossing of
       signoff/crossings.toml, in CI.
   * - X2
     - Test mode at 85 C and 1.62 V: no oscillation, so the count read nothing.
     - serious
     - The current-domain limiter in pf_branch; every crossing now oscillates, start 85 to 255 ns (count, crossings run at commit ac05c79, extracted integrator).
     - count (osc_start_ns, growth) at every crossing, in CI.
   * - X3
     - Count against cutoff: 10.6 to 13.8% at cold low-passive and hot high-passive crossings,
       osc_ratio 0.639 to 0.820 against 0.7177 behind K, with a swing near 0.8 I_B at code 1.
     - serious
     - Limiter with zero-current clips at a fixed fraction of the copies' current, MOS leads under the MIMs, K = 0.42466 MHz per count from the typical run's f_c and f_osc. Count error 0.01 to 1.83% at every crossing and 0.42 to 1.58% at the locked corners (count, runs at commit ac05c79, extracted integrator).
     - count (count_err_pct, osc_ratio, swing in units of I_B) at every crossing, in CI.
   * - X4
     - Ripple at cold crossings with low passives: 1.021 and 1.024 dB at ss, -40 C.
     - moderate
     - Triode nfet leads on the capacitors' ground side, gate on VBN. Ripple 0.50 to 0.641 dB at every crossing (ac, crossings run at commit ac05c79, extracted integrator); the excess phase misses its +-0.27 degree budget at the low-passive crossings (pending).
     - ac ripple_db and integ excess_phase_deg at every crossing, in CI.
   * - X5
     - integ measured every corner at code 13 while the trim picks codes 1 to 31.
     - moderate
     - integ runs the ac trim itself and measures the lone integrator and the CMFB loops at that
       code. It showed 28.9 to 32.6 dB at every 85 C crossing on the first circuit.
     - integ at every corner and crossing (code printed), in CI.
   * - X6
     - The start kick loaded INT3's P side alone.
     - minor
     - A twin kick MIM (2.3 x 2.3 um, about 11 fF) from the inverted enable to INT3's N side.
     - count at every corner and crossing; c_int3_change_pct.
   * - X7
     - DC gain under mismatch: the 100-sample run was never made.
     - moderate
     - ``make mismatch`` runs 100 fixed seeds of integ at slow_cold and writes doc/mismatch.rst.
     - make mismatch at commit f5072ca (extracted integrator): 2 of 100 samples below 36 dB, worst
       34.1 dB, node conductance -0.44 to +1.97% of g_m; doc/mismatch.rst. Not met, listed in
       signoff/pending (integ_gain_yield).
   * - X8
     - The crossings were in no run that CI makes.
     - serious
     - signoff/crossings.toml (kind models) with the sixteen crossings as corners and rows on ac,
       thd, count, integ and tran, run whole by .ci/run.
     - CI.
   * - V1
     - A linear DAC cannot give both the span and a 4% first step.
     - serious
     - N0 = 17 from the exponents measured at both ends; the temperature-rising share was not
       built (D1). The hot, high-passive crossings still fall short at code 31.
     - ac at every crossing (code, step_pct, code31_ratio), CI crossings run, extracted integrator.
   * - V2
     - A poly lead tracks the passives, not the transistors.
     - serious
     - Triode nfet leads on the capacitors' ground side, gate on VBN; lighter copy cascodes.
       integ reads -0.04 to +0.46 degrees over the crossings (crossings run at commit ac05c79,
       extracted integrator), so the spread still misses its budget (pending after three
       attempts, see the design failures).
     - integ excess_phase_deg and ac ripple at every crossing, CI crossings run, extracted integrator.
   * - V3
     - A voltage-domain limiter cannot hold the swing at 0.15 to 0.3 I_B.
     - serious
     - Current-domain limiter in pf_branch with zero-current clips.
     - count amplitude_ib and osc_ratio at every crossing, CI crossings run.
   * - V4
     - K from a count lets the quantisation enter twice.
     - moderate
     - K = 0.42466 MHz per count from the typical run's f_c and f_osc.
     - count at every corner and crossing, CI runs.
   * - V5
     - The crossings held rows on ac, count and integ only.
     - moderate
     - signoff/crossings.toml holds rows on ac, thd, count, integ and tran.
     - CI crossings run.
   * - V6
     - Drawn cross fingers at another width than the schematic fail LVS.
     - moderate
     - Every finger is drawn at its schematic width; each side's copies on their own gate net.
     - LVS in signoff/integrator.toml, CI.
   * - V7
     - The copy cascode sources had no estimated wire load.
     - moderate
     - Loads added before drawing; the extracted netlist now carries 3.8 to 4.0 fF there.
     - integ at every corner and crossing, extracted, CI runs.
   * - W1
     - One trim does not hold: at tt and 1.8 V the code trimmed at 27 C (16) reads 93.73 MHz at
       -40 C and 68.50 MHz at 85 C.
     - serious
     - The code sets g_m through a g_m loop against IREF x R (doc/gm_reference.rst), with a share of
       I_B against the resistor's coefficient and a bound on I_B for the headroom at code 31.
     - The drift bench (trim at 27 C and 1.8 V, read at the corner's own temperature and supply) at
       every crossing and locked corner, CI runs: inside 76.8 to 83.2 MHz at the three locked
       corners and 12 of 16 crossings. The four 85 C, high-passive crossings read 69 to 70 MHz and
       stand in signoff/pending.
   * - W2
     - The code runs out at every 85 C corner with high MIM (70.3 to 74.1 MHz at code 31), and the
       three recorded attempts changed N0 at a fixed unit, so the row was not shown out of reach.
     - serious
     - out_of_reach is removed from signoff/crossings.toml. With the g_m loop every crossing but the
       four 85 C, high-passive ones trims with at least four codes to spare. Those four are held
       by the current bound that keeps the headroom at code 31 and reach 69 to 70 MHz; they stay in
       signoff/pending.
     - ac at every crossing prints the codes to spare (spare_low, spare_high, row trim_spare) and the
       largest step, CI crossings run.
   * - W3
     - CI took 289 CPU-minutes, so it cannot finish within 120 minutes on a 2-core machine.
     - serious
     - The benches' own cost is cut (solver, step caps, simulated length, trim search), with every
       configuration, crossing, sample, fault and row still run; doc/ci_cost.rst gives each bench
       before and after.
     - User time of ``time bash .ci/run`` on a clean clone with an empty HOME: 107.7 CPU-minutes
       at commit fad3fd9 (278.6 at fcf6ec8), in the README and doc/ci_cost.rst. On a slower
       machine, after the g_m loop: 338.8 at 9e495f7 and, after a second round of cuts, 175.5 at
       3b9688d, over the 150 CPU-minute budget. On faster 8-core machines 51.4 at ac15fa5 and 64.1
       at 2b8e8b2, inside it (3b9688d and ac15fa5 are not in main's history, doc/ci_cost.rst). On a
       machine as slow as the 3b9688d one these benches would still be over it (not run there).
   * - W4
     - IREF at 9 and 11 uA moves the trim at tt from code 16 to 20 and 13, and at tt, 85 C with
       9 uA the top code reads 75.5 MHz.
     - moderate
     - With the code inside the g_m loop IREF's value cancels, apart from the temperature share
       and the bound. The bound is mirrored from IREF, so it falls with IREF. Not met at 85 C:
       the top code reads 74.48 MHz there with 9 uA (signoff/pending, iref_low_tt_85).
     - ``signoff sim signoff/robfilt.toml ac --corner tt --at iref_ua=9,10,11`` at commit
       2b8e8b2: codes 12, 13 and 13, and with ``--at temp=85`` at the same commit code 31 at
       74.48, 76.78 and 78.70 MHz (extracted integrator, other blocks schematic). No other corner
       moves IREF.
   * - W5
     - ``make records`` and ``make thd-sweep`` import matplotlib, which no set-up step installed.
     - moderate
     - requirements.txt lists every Python package a make target imports; the README's set-up and
       .ci/run install it.
     - ``make records`` on a fresh clone of fad3fd9 after the README's set-up, with an empty HOME:
       it ran (2.2 minutes on 8 cores), and doc/records.rst changed only in its commit.
   * - Y1
     - A DAC that scales a constant-g_m current leaves the exponent in the code, so no N0 gives both
       two codes to spare and a 4% first step.
     - serious
     - The code inside the g_m loop with N0 = 27: (N0 + 29) / (N0 + 2) = 1.93.
     - ac and drift at every crossing: trims at codes 5 to 24, largest step 3.94% at tt
       (run at commit 66613b4).
   * - Y2
     - A reference held at its replica's density leaves the copies' exponent moving with
       temperature (86.6 MHz at -40 C, 74.7 MHz at 85 C for a part trimmed at tt).
     - serious
     - The replica pair is two copy devices under copy cascodes, straddling the node replica's
       V_GS, so it sits at the copies' density at every code. The budget with its measured shares
       is in doc/gm_reference.rst.
     - The drift row at every crossing and locked corner, CI runs.
   * - Y3
     - Holding g_m at a resistor makes the top-code current follow 1/(mu R^2), about 1.2 mA a PMOS
       source at ss, 1.62 V, 85 C with low R, more than the present headroom allows.
     - serious
     - I_B is bounded near 160 uA. Where the bound acts the cutoff stops rising; every crossing
       trims at least two rising codes below it.
     - headroom at code 31 at the six 1.62 V crossings and ac over all codes, CI crossings run.
   * - Y4
     - A part whose count reads 3.4% high trims to 77.4 MHz and reads 73.6 MHz at 85 C.
     - serious
     - The count's error at 27 C and 1.8 V budgeted at +-1% and set aside in the drift row's window
       of 76.8 to 83.2 MHz. Met: -0.95 to +0.996% over the five corners, with 0.004 points to
       spare at ff_1v62_m40_high.
     - ``make trim-count`` at commit b81fad1, doc/trim_count.rst.
   * - Y5
     - Mid-code I_B falls to about 55 to 60 uA at -40 C with high R, so the THD margin halves.
     - moderate
     - Not met: the lowest mid-code I_B is 59.1 uA (ff, 1.98 V, -40 C, high passives), against
       103.9 uA at tt (I_B printed by the thd bench, run at commit 66613b4, schematic bias), with
       THD 0.847% there. The wider nodes that carry 85 C hold g_m at less current.
     - thd at mid code at every crossing, CI crossings run; the THD figures are in the README.
   * - Z1
     - At 85 C, 1.62 V the bound near 128 uA held the tuned cutoff at 69 to 76 MHz (ac, drift at
       02181c0, extracted).
     - serious
     - Nodes 1.2 times wider, VBNC tracks V_DSAT, bound 160 uA.
     - ac, drift, headroom in CI.
   * - T1
     - At ss, -40 C, high passives, codes 0 and 1, the oscillator died (1.98 V) or crept up (1.62 V).
     - serious
     - Damping mirrors and excess diode from one unit; tail 9/10.
     - count, codes 0 and 1, ss_1v98_m40_high and ss_1v62_m40_high, CI.
