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
     - differential voltage, about 90 mV below VDD, for a next stage of up to 0.2 pF per pin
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
128 uA so that every device keeps its headroom at code 31, and above the bound the cutoff stops
rising. The typical part trims at code 13, with I_B = 120.7 uA at mid code, and draws 8.44 mW at
mid code (thd and power benches in the CI run at commit 9e495f7, schematic bias, extracted
integrator).

Results
-------

The figures come from ``signoff run`` on signoff/robfilt.toml and signoff/crossings.toml in the
clean-clone CI run of commit 2b8e8b2. In every run the integrator is the drawn cell, extracted from
its layout with capacitance only, and the bias (the g_m loop), steering, replica, PF branch and
slicer are their schematics. Every figure is taken at the code that the bench's own trim picks at
that corner. The model's error in the same tables comes from the model bench of those runs, and
doc/records.rst (make records at commit 2b8e8b2) sets the model beside the transistors at every
corner and crossing.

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
     - 13
     - 21
     - 5
     -
   * - Cutoff (MHz)
     - 76 to 84
     - 80.30
     - 79.60
     - 79.96
     - 78.97 to 80.99 at tt
   * - Passband ripple (dB)
     - at most 1.0
     - 0.538
     - 0.500
     - 0.617
     - 0.503 to 0.559 at tt
   * - Attenuation at 240 MHz (dB)
     - at least 26
     - 30.54
     - 30.80
     - 30.78
     -
   * - THD, 40 uA at 10 MHz, mid code (%)
     - at most 1
     - 0.076
     - 0.386
     - 0.098
     - 0.065 to 0.122 at tt
   * - Count error (%)
     - at most 4
     - 0.36
     - 0.70
     - 1.34
     - 0.43 to 0.75 at tt (4 samples)
   * - Oscillator start (ns)
     - at most 800
     - 112
     - 197
     - 98
     -
   * - Integrator DC gain (dB)
     - at least 36
     -
     - 48.84
     -
     - 40.08 to 75.20 at slow_cold
   * - CMFB phase margin (deg)
     - at least 45
     - 58.8
     - 64.3
     - 59.4
     -
   * - Power-up (ns)
     - at most 1000
     - 646
     - 901
     - 530
     -
   * - Rejection of 240 MHz against 10 MHz from power-up (dB)
     - at least 26
     - 30.58
     - 30.83
     - 30.83
     -
   * - Rejection after a test-mode excursion (dB)
     - at least 26
     - 28.49
     -
     -
     -
   * - Power, mid code, oscillator off (mW)
     - at most 11
     - 8.44
     -
     -
     -
   * - Input noise at 10 MHz, .noise estimate (pA/rtHz)
     - at most 20 (stretch)
     - 16.87
     -
     -
     -
   * - Model cutoff against transistors (%)
     - at most 3
     - 0.75
     - 1.09
     - 0.78
     -


At the sixteen crossings of ss or ff, 1.62 or 1.98 V, -40 or 85 C and low or high passives
(named PROCESS_VDD_TEMP_PASSIVES), with the same limits and the project's own headroom row of at
least 50 mV at code 31, which runs at the six 1.62 V crossings that leave the least room:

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
     - 79.18
     - 0.634
     - 31.09
     - 0.064
     - 0.91
     - 270
     - 47.02
     - 65.0
     - 949
     - 31.10
     - 54.6
     - 1.11
   * - ss_1v62_m40_high
     - 79.60
     - 0.500
     - 30.80
     - 0.386
     - 0.70
     - 197
     - 48.84
     - 64.3
     - 901
     - 30.83
     - not run
     - 1.09
   * - ss_1v62_85_low
     - 80.00
     - 0.625
     - 30.76
     - 0.098
     - 1.39
     - 115
     - 40.77
     - 59.2
     - 600
     - 30.81
     - 66.4
     - 1.19
   * - ss_1v62_85_high
     - 70.06
     - 0.500
     - 34.03
     - 0.113
     - 0.12
     - 118
     - 40.73
     - 60.4
     - 620
     - 34.08
     - 62.9
     - 0.91
   * - ss_1v98_m40_low
     - 80.81
     - 0.623
     - 30.53
     - 0.066
     - 0.28
     - 230
     - 51.63
     - 64.9
     - 903
     - 30.54
     - not run
     - 0.68
   * - ss_1v98_m40_high
     - 80.31
     - 0.500
     - 30.52
     - 0.420
     - 0.87
     - 169
     - 54.91
     - 64.2
     - 861
     - 30.54
     - not run
     - 0.55
   * - ss_1v98_85_low
     - 80.06
     - 0.641
     - 30.83
     - 0.087
     - 1.46
     - 106
     - 47.05
     - 58.1
     - 622
     - 30.88
     - not run
     - 0.91
   * - ss_1v98_85_high
     - 71.12
     - 0.500
     - 33.75
     - 0.104
     - 0.18
     - 108
     - 46.51
     - 59.5
     - 594
     - 33.80
     - not run
     - 0.67
   * - ff_1v62_m40_low
     - 80.66
     - 0.596
     - 30.45
     - 0.078
     - 0.63
     - 188
     - 49.71
     - 65.2
     - 723
     - 30.45
     - 63.0
     - 0.78
   * - ff_1v62_m40_high
     - 79.59
     - 0.502
     - 30.60
     - 0.481
     - 1.25
     - 154
     - 50.91
     - 64.7
     - 721
     - 30.62
     - not run
     - 0.72
   * - ff_1v62_85_low
     - 79.96
     - 0.599
     - 30.66
     - 0.107
     - 1.88
     - 107
     - 40.81
     - 60.5
     - 509
     - 30.71
     - 61.6
     - 1.04
   * - ff_1v62_85_high
     - 70.33
     - 0.500
     - 33.82
     - 0.135
     - 0.11
     - 99
     - 40.38
     - 61.8
     - 510
     - 33.86
     - 58.7
     - 0.79
   * - ff_1v98_m40_low
     - 80.25
     - 0.599
     - 30.64
     - 0.081
     - 0.65
     - 181
     - 54.82
     - 65.6
     - 699
     - 30.62
     - not run
     - 0.59
   * - ff_1v98_m40_high
     - 79.15
     - 0.508
     - 30.79
     - 0.522
     - 1.27
     - 146
     - 57.52
     - 65.0
     - 696
     - 30.80
     - not run
     - 0.46
   * - ff_1v98_85_low
     - 79.96
     - 0.617
     - 30.78
     - 0.098
     - 1.34
     - 98
     - 46.18
     - 59.4
     - 530
     - 30.83
     - not run
     - 0.78
   * - ff_1v98_85_high
     - 71.58
     - 0.500
     - 33.48
     - 0.131
     - 0.13
     - 88
     - 44.92
     - 61.0
     - 485
     - 33.53
     - not run
     - 0.53

The cutoff misses its row at the four crossings at 85 C with high passives, where code 31 reaches
only 70.06 to 71.58 MHz: the current bound that keeps the headroom at code 31 holds I_B there
(doc/gm_reference.rst). The drift row (the cutoff at the code trimmed at 27 C and 1.8 V) and the
codes to spare miss at the same four crossings, and g_m R against 27 C (gmr_drift) misses at every
corner and crossing; all stand open in signoff/pending, with the attempts made in
doc/failures.rst. Power-up is met at every crossing, worst 948.6 ns at ss_1v62_m40_low. Every other
row is met at every crossing.

The counter's logic figures and the flow's slack and violations are given in the section on the
counter below.

Code to cutoff
--------------

.. image:: code_curve.png

The model's cutoff at every code rises from 52.5 MHz at code 0 to 91.0 MHz at code 31 at tt, from
43.3 to 96.1 MHz at slow_cold and from 67.1 to 82.9 MHz at fast_hot. Over the corners and
crossings the model and the whole filter's ac sweep agree within 1.8% at every code. doc/records.rst
gives the curve at every corner and crossing, from ``make records`` at commit 2b8e8b2.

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
the slicer, and releases the counter. The oscillator runs at about 0.74 of the cutoff, near
59 MHz when the filter is trimmed. The counter waits 8 clk_ref periods for the oscillation to
settle, counts rising oscillator edges for 32 periods (3.2 us), copies the frozen count into the
clk_ref domain two periods later and raises DONE. COUNT saturates at 1023, and a dead oscillator
reads 0 with DONE raised. DONE and COUNT hold until TE falls, and a low TE clears both clock domains.

The cutoff is inferred from the count as

    f_c = K COUNT,  K = 0.42411 MHz per count.

K is fixed once, as the measured cutoff over the measured oscillator frequency times 3.2 us, from
one trimmed typical run of the count bench (``signoff sim signoff/robfilt.toml count --corner tt``
at commit 2b8e8b2, extracted integrator, code 13: cutoff 80.2952 MHz, oscillator 59.1650 MHz).
The same K is used at every corner, so the count error in the tables includes the spread of the
oscillator ratio. A trimmed part reads near 189 counts (80 MHz / K),
and one count is 0.53% of the cutoff.

Cutoff over temperature after one trim
--------------------------------------

A part trimmed at 27 C and 1.8 V keeps its code. At the typical corner (tt, typical passives) it
trims at code 13, and at that code the cutoff reads:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Supply (V)
     - Cutoff (MHz)
     - Against the trim (%)
   * - -40
     - 1.8
     - 79.74
     - -0.69
   * - 0
     - 1.8
     - 80.16
     - -0.17
   * - 27
     - 1.8
     - 80.30
     - 0
   * - 55
     - 1.8
     - 80.25
     - -0.06
   * - 85
     - 1.8
     - 74.55
     - -7.15
   * - 27
     - 1.62
     - 80.46
     - +0.20
   * - 27
     - 1.98
     - 80.38
     - +0.10

The figures come from the drift bench at tt (``signoff sim signoff/robfilt.toml drift --corner tt
--at temp=-40,0,27,55,85`` and ``--at vdd=1.62,1.98`` at commit e8a7a65, extracted integrator).
At 85 C the current bound holds I_B at 128 uA where the loop asks for 158 uA (a scratch operating
point with the bound widened, schematic bias, not kept), so the typical part
reads 74.55 MHz there, below the specification's 76 MHz. This is a miss, listed in
signoff/pending. At the crossings the drift row holds everywhere except the four 85 C,
high-passive crossings (doc/gm_reference.rst).

Trim procedure
--------------

The tester trims each part from the count alone, once, at 27 C and 1.8 V. The count's own error
there is budgeted at +-1%, and the cutoff then holds over temperature and supply as given under
"Cutoff over temperature after one trim". ``make trim-count`` at commit 2b8e8b2 (doc/trim_count.rst,
extracted integrator) reads the count's error at -1.14% at ff_1v62_m40_low, outside that budget,
and from -0.44 to +0.90% at tt and the other three corners it runs; signoff/pending lists it.

1. Set CODE to 16 with TE low, and wait 1.1 us for the bias and CMFB to settle.
2. Raise TE and wait for DONE, which rises 42 clk_ref periods after the first clk_ref edge that
   sees TE high, about 4.4 us.
3. Read COUNT and infer the cutoff as K COUNT.
4. Lower TE for at least one clk_ref period, step CODE up if the inferred cutoff is below 80 MHz
   and down if it is above, and repeat from the wait in step 1.
5. Keep the code whose count lies nearest 189.

A binary search over the five bits takes five measurements, about 5.6 us each with the 1.1 us
settling wait, so the trim takes about 28 us of tester time at 10 MHz. Because the cutoff rises
monotonically with the code at 27 C, the search cannot settle on a wrong branch. Above the current
bound the cutoff rises only slowly, and at 27 C the bound acts only above the codes that any
process and passive corner trims to. The 1.1 us wait is taken
from the power-up bench, in which the bias and CMFB settle within 1.04 us of the supply ramp at
every corner and crossing (tran at commit 448c0cc); no run steps the code alone, so the settling
after a code step is not simulated.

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
     - 12
     - 79.31
     - 12, 19
     - 4.03
   * - 10
     - 13
     - 80.30
     - 13, 18
     - 3.92
   * - 11
     - 13
     - 79.36
     - 13, 18
     - 3.96

The figures come from the ac bench at tt (``signoff sim signoff/robfilt.toml ac --corner tt --at
iref_ua=9,10,11`` at commit 2b8e8b2, extracted integrator, other blocks schematic). The largest
step of 4.03% at 9 uA is above the tuning range's 4%, a part of the tuning_range item in
signoff/pending.

At 85 C the bound acts. It is mirrored from IREF, so it moves with IREF, and at tt the trim runs
out at code 31 with 74.48, 76.78 and 78.70 MHz at 9, 10 and 11 uA (the same bench with ``--at
temp=85`` at commit 2b8e8b2). A part fed 9 uA is then below the specification's 76 MHz, a miss
listed in signoff/pending (iref_low_tt_85). No run moves IREF at the other corners or crossings.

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
needs the oscillator above about 15 MHz; at code 0 the slowest crossing still gives about 34 MHz.

Layout
------

.. image:: integrator_layout.png

The integrator with its CMFB is drawn with the kit's device generators by layout/integrator.tcl, as
doc/layout.rst describes. DRC and LVS pass in signoff/integrator.toml, and every whole-filter run
above simulates its extracted netlist.
