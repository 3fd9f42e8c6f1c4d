Datasheet
=========

robfilt is a third-order 0.5 dB Chebyshev lowpass that works in the current domain. It is the
channel-select filter of a wideband receiver's baseband on SKY130. A 5-bit code trims its cutoff
to 80 MHz from a 1.62 to 1.98 V supply over -40 to 85 C. The filter takes a differential signal
current and drives a differential voltage across two 1 kohm res_high_po loads to VDD. It is a
leapfrog of three fully balanced integrators on the states V1, I2 and V3 of a doubly terminated
ladder (X1 = X3 = 1.5963, X2 = 1.0967). Each integrator's diode conductance is cancelled by a
cascoded cross-coupled pair, so the integrating node sees almost no loss. In test mode INT2 and
INT3 close into a quadrature oscillator whose frequency is a fixed ratio of the cutoff, and an
on-chip counter gives the tester a 10-bit count of its cycles over 3.2 us.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IINP, IINN
     - input
     - differential signal current, entering IINP and leaving IINN, no DC path
   * - IREF
     - input
     - 10 uA reference current from a source to VDD, pin near 0.8 V
   * - CODE[4:0]
     - input
     - tuning code, CMOS levels of VDD
   * - TE
     - input
     - test enable, asserted high
   * - CLK_REF
     - input
     - 10 MHz tester clock, used in test mode only
   * - OUTP, OUTN
     - output
     - differential voltage, for a next stage of up to 0.2 pF per pin; at tt and the trimmed code
       the outputs sit about 80 mV below VDD (drift bench at commit 3e6fade, extracted
       integrator); the level moves with the corner and the code, from 40 to 148 mV over the
       corners and crossings at the codes trimmed at 27 C (drift bench in the CI run at commit
       8f107ed, extracted integrator)
   * - COUNT[9:0]
     - output
     - oscillator cycles in the 3.2 us window, valid while DONE is high
   * - DONE
     - output
     - high once COUNT is frozen, until TE falls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current IREF
     -
     - 10
     -
     - uA
   * - Input, in band
     -
     -
     - 40
     - uA peak per pin
   * - Source across IINP and IINN
     - 100
     -
     -
     - kohm, with up to 0.1 pF per pin
   * - Tester clock CLK_REF
     -
     - 10
     -
     - MHz
   * - Load per output pin
     -
     -
     - 0.2
     - pF

Normal operation
----------------

With TE low the filter passes the input current to the output as a transimpedance of R_L, 1 kohm,
at low frequency, with the 0.5 dB ripple band ending at the cutoff. The cutoff is set by g_m of the
integrators' copies over their node capacitance. The code sets that g_m, not the current: a g_m
loop in the bias cell holds a replica of the copies at g_m = ((27 + code) I_u + I_B / 16) / (IREF R),
with I_u = IREF / 10 and R a 7.40 kohm res_high_po resistor, so the cutoff stays nearly where it
was trimmed as mobility moves with temperature, and IREF's own value cancels. The I_B / 16 share
offsets the resistor's temperature coefficient (doc/gm_reference.rst). I_B is bounded near
160 uA, where code 31 still leaves every device 50 mV beyond saturation at 85 C and 1.62 V, and
above the bound the cutoff stops rising. The typical part trims at code 14, with I_B = 103.9 uA at
mid code, and draws 7.03 mW at mid code (thd and power benches in the run at commit 1fb1ca7
described under Results, schematic bias, extracted integrator).

Results
-------

The figures come from ``signoff run`` on signoff/robfilt.toml and signoff/crossings.toml in a
clean clone of commit 1fb1ca7. In every run the integrator is the drawn cell, extracted from its
layout with capacitance only, and the bias (the g_m loop), steering, replica, PF branch and slicer
are their schematics. Every figure is taken at the code that the bench's own trim picks at that
corner, except the count's two project rows at codes 0 and 1 (section "Test mode and the
count-to-cutoff ratio"). The model's error in the same tables comes from the
model bench of those runs, and doc/records.rst (``make records`` at commit 3e6fade) sets the model
beside the transistors at every corner and crossing.

At the locked corners (tt: 27 C, 1.8 V; slow_cold: ss, -40 C, 1.62 V, high R and C; fast_hot: ff,
85 C, 1.98 V, low R and C):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - 8 mismatch samples
   * - Trim code
     -
     - 14
     - 22
     - 6
     -
   * - Cutoff (MHz)
     - 76 to 84
     - 80.02
     - 79.86
     - 81.06
     - 79.11 to 81.06 at tt
   * - Passband ripple (dB)
     - at most 1.0
     - 0.599
     - 0.560
     - 0.658
     - 0.571 to 0.633 at tt
   * - Attenuation at 240 MHz (dB)
     - at least 26
     - 30.74
     - 30.86
     - 30.43
     -
   * - THD, 40 uA at 10 MHz, mid code (%)
     - at most 1
     - 0.145
     - 0.649
     - 0.050
     - 0.105 to 0.248 at tt
   * - Count error (%)
     - at most 4
     - 0.35
     - 0.14
     - 0.56
     - 0.46 to 0.83 at tt (4 samples)
   * - Oscillator start (ns)
     - at most 800
     - 115
     - 165
     - 105
     -
   * - Integrator DC gain (dB)
     - at least 36
     -
     - 45.79
     -
     - 36.54 to 49.78 at slow_cold
   * - CMFB phase margin (deg)
     - at least 45
     - 66.1
     - 72.5
     - 61.6
     -
   * - Power-up (ns)
     - at most 1000
     - 557
     - 848
     - 589
     -
   * - Rejection of 240 MHz against 10 MHz from power-up (dB)
     - at least 26
     - 30.79
     - 30.90
     - 30.47
     -
   * - Rejection after a test-mode excursion (dB)
     - at least 26
     - 29.45
     -
     -
     -
   * - Power, mid code, oscillator off (mW)
     - at most 11
     - 7.03
     -
     -
     -
   * - Input noise at 10 MHz, .noise estimate (pA/rtHz)
     - at most 20 (stretch)
     - 16.13
     -
     -
     -
   * - Model cutoff against transistors (%)
     - at most 3
     - 0.57
     - 0.92
     - 0.58
     -


The crossings are the sixteen combinations of ss or ff, 1.62 or 1.98 V, -40 or 85 C and low or
high passives, and four more at 85 C and 1.62 V: ss and ff with typical passives, and tt with high
and with typical passives (named PROCESS_VDD_TEMP_PASSIVES). They keep the same limits, and the
project's own headroom row of at least 50 mV at code 31 runs at the six 1.62 V crossings with low
or high passives, which leave the least room:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cutoff (MHz)
     - Ripple (dB)
     - Atten. 240 MHz (dB)
     - THD (%)
     - Count error (%)
     - Start (ns)
     - Integrator gain (dB)
     - CMFB margin (deg)
     - Power-up (ns)
     - Rejection (dB)
     - Headroom (mV)
     - Model error (%)
   * - ss_1v62_m40_low
     - 78.72
     - 0.744
     - 31.48
     - 0.101
     - 1.42
     - 197
     - 43.88
     - 73.0
     - 878
     - 31.50
     - 67.2
     - 1.00
   * - ss_1v62_m40_high
     - 79.86
     - 0.560
     - 30.86
     - 0.649
     - 0.14
     - 165
     - 45.79
     - 72.5
     - 848
     - 30.90
     - not run
     - 0.92
   * - ss_1v62_85_low
     - 78.86
     - 0.708
     - 31.31
     - 0.059
     - 1.06
     - 127
     - 51.95
     - 62.0
     - 671
     - 31.37
     - 63.0
     - 0.98
   * - ss_1v62_85_high
     - 79.54
     - 0.500
     - 30.65
     - 0.197
     - 1.33
     - 105
     - 48.03
     - 62.1
     - 594
     - 30.72
     - 59.0
     - 0.90
   * - ss_1v98_m40_low
     - 80.31
     - 0.720
     - 30.89
     - 0.105
     - 0.71
     - 176
     - 47.03
     - 72.8
     - 840
     - 30.90
     - not run
     - 0.65
   * - ss_1v98_m40_high
     - 80.25
     - 0.534
     - 30.64
     - 0.702
     - 0.97
     - 138
     - 49.60
     - 72.4
     - 817
     - 30.68
     - not run
     - 0.45
   * - ss_1v98_85_low
     - 78.99
     - 0.696
     - 31.23
     - 0.048
     - 0.68
     - 108
     - 78.31
     - 61.3
     - 663
     - 31.29
     - not run
     - 0.66
   * - ss_1v98_85_high
     - 80.03
     - 0.500
     - 30.51
     - 0.194
     - 1.79
     - 87
     - 76.31
     - 61.1
     - 567
     - 30.57
     - not run
     - 0.50
   * - ff_1v62_m40_low
     - 80.10
     - 0.689
     - 30.84
     - 0.130
     - 1.51
     - 185
     - 45.90
     - 72.9
     - 640
     - 30.84
     - 61.3
     - 0.71
   * - ff_1v62_m40_high
     - 79.75
     - 0.500
     - 30.65
     - 0.775
     - 0.54
     - 155
     - 47.34
     - 72.6
     - 666
     - 30.68
     - not run
     - 0.54
   * - ff_1v62_85_low
     - 80.71
     - 0.658
     - 30.50
     - 0.057
     - 1.20
     - 106
     - 52.58
     - 62.1
     - 620
     - 30.55
     - 62.2
     - 0.78
   * - ff_1v62_85_high
     - 79.73
     - 0.503
     - 30.35
     - 0.249
     - 2.17
     - 95
     - 48.49
     - 62.2
     - 465
     - 30.41
     - 59.7
     - 0.62
   * - ff_1v98_m40_low
     - 79.47
     - 0.686
     - 31.08
     - 0.137
     - 1.28
     - 178
     - 48.86
     - 73.2
     - 625
     - 31.04
     - not run
     - 0.62
   * - ff_1v98_m40_high
     - 80.42
     - 0.500
     - 30.43
     - 0.847
     - 1.29
     - 146
     - 51.46
     - 72.6
     - 639
     - 30.45
     - not run
     - 0.33
   * - ff_1v98_85_low
     - 81.06
     - 0.658
     - 30.43
     - 0.050
     - 0.56
     - 105
     - 76.86
     - 61.6
     - 589
     - 30.47
     - not run
     - 0.58
   * - ff_1v98_85_high
     - 80.28
     - 0.511
     - 30.22
     - 0.248
     - 2.00
     - 87
     - 63.74
     - 61.5
     - 444
     - 30.28
     - not run
     - 0.28
   * - ss_1v62_85_typ
     - 80.01
     - 0.601
     - 30.74
     - 0.082
     - 0.21
     - 115
     - 50.21
     - 61.9
     - 577
     - 30.81
     - not run
     - 0.94
   * - ff_1v62_85_typ
     - 78.89
     - 0.555
     - 30.91
     - 0.099
     - 0.00
     - 106
     - 51.35
     - 62.4
     - 540
     - 30.97
     - not run
     - 0.65
   * - tt_1v62_85_high
     - 80.46
     - 0.500
     - 30.20
     - 0.222
     - 1.24
     - 95
     - 47.83
     - 61.9
     - 532
     - 30.27
     - not run
     - 0.79
   * - tt_1v62_85_typ
     - 79.43
     - 0.578
     - 30.85
     - 0.090
     - 0.14
     - 106
     - 50.79
     - 62.0
     - 508
     - 30.91
     - not run
     - 0.87


Every row is met at all twenty crossings and at the locked corners, except g_m R against 27 C
(gmr_drift, a project row), which misses at every corner and crossing that leaves 27 C and stands
open in signoff/pending with the attempts made in doc/failures.rst. The cutoff at the code
trimmed at 27 C and 1.8 V (the project row drift) reads 77.66 to 81.06 MHz over the crossings and
79.86 to 81.06 MHz at the locked corners, and every trim leaves at least five codes on each side.
The g_m loop's phase margin (bias_pm) is at least 51.95 degrees, and at code 16 at the three 85 C,
1.62 V, typical-passive crossings neither the g_m loop nor the bound's loop reaches unity gain, so
that code has no crossing.

The counter's logic figures and the flow's slack and violations are given in the section on the
counter below.

Code to cutoff
--------------

.. image:: code_curve.png

The model's cutoff at every code rises from 51.2 MHz at code 0 to 105.8 MHz at code 31 at tt, from
42.4 to 94.4 MHz at slow_cold and from 64.3 to 102.6 MHz at fast_hot, where the current bound
flattens it above about code 12, six codes above the trim. Over the corners and crossings the
model and the whole filter's ac sweep agree within 1.8% at every code. doc/records.rst gives the
curve at every corner and crossing, from ``make records`` at commit 3e6fade.

.. image:: response.png

The response at the trimmed code is shown at each locked corner, from the transistors (solid) and
the model (dashed). The model's input noise follows the transistors' .noise estimate to within
10% from 1 to 100 MHz (noise.png, same run).

.. image:: noise.png

The THD against I_B sweep of the model's large-signal form (``make thd-sweep``, doc/thd_sweep.rst)
gives 0.13% at the typical bias and stays below 1% for every I_B above 40 uA, which leaves the
whole code range with margin.

Test mode and the count-to-cutoff ratio
---------------------------------------

Raising TE steers the INT1 to INT2 copy and most of INT3's damping away, enables the PF branch and
the slicer, and releases the counter. The oscillator runs at about 0.73 of the cutoff, near
58 MHz when the filter is trimmed. The counter waits 8 clk_ref periods for the oscillation to
settle, counts rising oscillator edges for 32 periods (3.2 us), copies the frozen count into the
clk_ref domain two periods later and raises DONE. COUNT saturates at 1023, and a dead oscillator
reads 0 with DONE raised. DONE and COUNT hold until TE falls, and a low TE clears both clock domains.

The cutoff is inferred from the count as

    f_c = K COUNT,  K = 0.42873 MHz per count.

K is fixed once, as the measured cutoff over the measured oscillator frequency times 3.2 us, from
one trimmed typical run of the count bench (``signoff sim signoff/robfilt.toml count --corner tt``
at commit 8dd8eac, extracted integrator, code 14: cutoff 80.0214 MHz, oscillator 58.3268 MHz).
The same K is used at every corner, so the count error in the tables includes the spread of the
oscillator ratio. A trimmed part reads near 187 counts (80 MHz / K),
and one count is 0.54% of the cutoff.

The PF branch starts the oscillator and sets its swing: a pair splits a fixed tail by the ratio of
the two sides' excess currents over half copies of INT3's state (negative conductance), and
crossed mirrors of the same excesses add damping that keeps rising once the pair is clipped. Its
excess diodes and damping mirrors are one unit device, so the pair outweighs the damping from weak
inversion (-40 C, the lowest codes) to the hot top codes. In the runs above the oscillation
reaches 90% of its swing 87 to 197 ns after TE rises at the trimmed code of every corner and
crossing (116 to 432 ns over the four tt samples), and its peak state current is 0.22 to 0.315 of
the output copy's DC current (0.14 to 0.27 over the four tt samples).

The count holds at the lowest codes too. Two project rows of signoff/crossings.toml run the count
bench at codes 0 and 1 at ss, -40 C, high passives, at 1.98 V (ss_1v98_m40_high) and at 1.62 V
(ss_1v62_m40_high, the condition of slow_cold), where the margin of the oscillator's start is
least: the count error reads 0.03 to 0.53% and the start 424 to 485 ns, with a swing of 0.18 to
0.20 of the copy's current. At ss, -40 C, 1.8 V, high passives, code 0 the count error is 0.13%
and the start 463 ns (``signoff sim signoff/crossings.toml count --corner ss_1v98_m40_high --at
code=0 --at vdd=1.8`` at commit 1fb1ca7, extracted integrator). Test mode was not run at other
codes away from the trim. The swing is above the plan's 0.3 of the copy's current at three 85 C
crossings (0.300 to 0.315) and below its 0.15 in one tt sample (0.144), both listed in
signoff/pending (osc_amplitude).

Cutoff over temperature after one trim
--------------------------------------

A part trimmed at 27 C and 1.8 V keeps its code. At the typical corner (tt, typical passives) it
trims at code 14, and at that code the cutoff and the outputs' level read:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Supply (V)
     - Cutoff (MHz)
     - Against the trim (%)
     - Outputs below VDD (mV)
   * - -40
     - 1.8
     - 79.51
     - -0.65
     - 53.3
   * - 0
     - 1.8
     - 80.00
     - -0.04
     - 68.6
   * - 27
     - 1.8
     - 80.03
     - 0
     - 80.4
   * - 55
     - 1.8
     - 79.88
     - -0.19
     - 94.3
   * - 85
     - 1.8
     - 79.57
     - -0.58
     - 111.8
   * - 27
     - 1.62
     - 80.26
     - +0.29
     - 81.7
   * - 27
     - 1.98
     - 80.03
     - +0.00
     - 79.3

The figures come from the drift bench at tt (``signoff sim signoff/robfilt.toml drift --corner tt
--at temp=-40,0,27,55,85`` and ``--at vdd=1.62,1.98`` at commit 3e6fade, extracted integrator).
At the twenty crossings the drift row holds, from 77.66 MHz (ss_1v98_m40_low) to 81.06 MHz
(ff_1v98_85_low), including 85 C at 1.62 V with typical passives at ss, ff and tt and with high
passives at every process (the run at commit 1fb1ca7 under Results).

Trim procedure
--------------

The tester trims each part from the count alone, once, at 27 C and 1.8 V. The count's own error
there is budgeted at +-1%, and the cutoff then holds over temperature and supply as given under
"Cutoff over temperature after one trim". ``make trim-count`` at commit b81fad1 (doc/trim_count.rst,
extracted integrator) reads the count's error from -0.95% (ss_1v62_m40_low) to +0.996%
(ff_1v62_m40_high) at tt and the four corners it runs, inside that budget with 0.004 points to
spare at ff_1v62_m40_high.

1. Set CODE to 16 with TE low, and wait 1.1 us for the bias and CMFB to settle.
2. Raise TE and wait for DONE, which rises 42 clk_ref periods after the first clk_ref edge that
   sees TE high, about 4.4 us.
3. Read COUNT and infer the cutoff as K COUNT.
4. Lower TE for at least one clk_ref period, step CODE up if the inferred cutoff is below 80 MHz
   and down if it is above, and repeat from the wait in step 1.
5. Keep the code whose inferred cutoff, K COUNT, lies nearest 80 MHz (a count near 186.6).

A binary search over the five bits takes five measurements, about 5.6 us each with the 1.1 us
settling wait, so the trim takes about 28 us of tester time at 10 MHz. Because the cutoff rises
monotonically with the code at 27 C, the search cannot settle on a wrong branch. Above the current
bound the cutoff rises only slowly, and at 27 C the bound acts only above the codes that any
process and passive corner trims to. The 1.1 us wait is taken
from the power-up bench, in which the bias and CMFB settle within 0.88 us of the supply ramp at
every corner and crossing (tran in the run at commit 1fb1ca7); no run steps the code alone, so the
settling after a code step is not simulated.

The trim against IREF
---------------------

The g_m loop sets g_m against IREF x R with a unit I_u = IREF / 10, so IREF's own value cancels
except in the I_B / 16 share against the resistor's coefficient and at the current bound. A part
fed 10% off in IREF therefore trims at nearly the same code:

.. list-table::
   :header-rows: 1

   * - IREF (uA)
     - Trimmed code
     - Cutoff (MHz)
     - Codes to spare, low and high
     - Largest step (%)
   * - 9
     - 13
     - 78.92
     - 13, 18
     - 4.02
   * - 10
     - 14
     - 80.03
     - 14, 17
     - 3.94
   * - 11
     - 14
     - 79.23
     - 14, 17
     - 3.98

The figures come from the ac bench at tt (``signoff sim signoff/robfilt.toml ac --corner tt --at
iref_ua=9,11`` at commit 8f20069, and the run at commit 66613b4 for 10 uA, extracted integrator,
other blocks schematic). The largest step of 4.02% at 9 uA is above the tuning range's 4%, a part
of the tuning_range item in signoff/pending.

The bound is mirrored from IREF, so it moves with IREF, but at 85 C the typical part trims below
it at every IREF run: codes 14, 14 and 15 with 81.05, 79.57 and 80.55 MHz at 9, 10 and 11 uA, with
code 31 still 11 to 21% above the trimmed cutoff (the same bench with ``--at temp=85 --at
iref_ua=9,10,11`` at commit 8f20069). No run moves IREF at the other corners or crossings.

Counter
-------

The counter is one SystemVerilog module, rtl/cutoff_counter.sv, with two clock domains. A low TE
clears both at once, the oscillator's domain asynchronously because the oscillator is static while
TE is low, and each domain leaves reset through two flops of its own clock.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Self-checking bench against its own reference model, failed checks
     - 0 in 62 cases
     - ``signoff sim signoff/robfilt.toml logic``, Icarus, commit b265f24
   * - Outputs unknown after TE has been low for one clk_ref period, osc held low
     - 0
     - ``signoff sim signoff/robfilt.toml reset``, Icarus, commit b265f24
   * - Setup and hold slack at the slow and fast corners with a 5% derate, route violations
     - setup 2.906 ns (slow), hold 0.157 ns (fast), 0 violations
     - ``signoff sim signoff/robfilt.toml flow``, OpenROAD flow on sky130_fd_sc_hd, commit 5863ba3

The bench's cases are an oscillator static during reset, two TE pulses, TE dropped in the window,
an oscillator stuck high or low, saturation at 1023 and fixed-seed random oscillator frequencies
(20 to 120 MHz) and phases against clk_ref. A count may differ from the reference by one edge,
because an oscillator edge near either end of the window can fall on either side of the
synchronised window. In the whole filter the counter runs in ngspice through d_cosim with
Verilator at every corner and crossing of the count bench.

The counter is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd (``make flow``).
clk_ref is constrained at 10 MHz and osc at 100 MHz, above the fastest oscillator of about 66 MHz
(code 31 at the fastest crossing). Timing is taken at ss, -40 C, 1.60 V and at ff, -40 C, 1.95 V
with a 5% derate, each corner in its own OpenSTA session on the routed netlist with the flow's
extracted parasitics. The frozen count is copied into the clk_ref domain without a handshake, which
needs the oscillator above about 15 MHz; at code 0 the oscillator runs at 30.0 MHz at ss,
1.98 V, -40 C, high passives (count, the run above).

Layout
------

.. image:: integrator_layout.png

The integrator with its CMFB is drawn with the kit's device generators by layout/integrator.tcl, as
doc/layout.rst describes. DRC and LVS pass in signoff/integrator.toml, and every whole-filter run
above simulates its extracted netlist.
