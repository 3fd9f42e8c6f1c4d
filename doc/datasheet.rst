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

The bias changed to the g_m loop after the runs below. The README's results table gives the
figures of the g_m loop at every corner and crossing, and the tables in this section are those of
the earlier bias at commit ac05c79, kept until the next whole run replaces them.

The transistor figures come from ``signoff run`` on signoff/robfilt.toml and
signoff/crossings.toml at commit ac05c79. In every run the integrator is the drawn cell, extracted
from its layout with capacitance only, and the bias, steering, replica, PF branch and slicer are
their schematics. Every figure is taken at the code that the bench's own trim picks at that corner.
The model's error in the same tables comes from the model bench of those runs, and doc/records.rst
(make records at commit ac05c79) sets the model beside the transistors at every corner and crossing.
The power-up figures come instead from ``signoff sim signoff/robfilt.toml tran --samples 0`` and
``signoff sim signoff/crossings.toml tran`` at commit 448c0cc, whose tran bench measures the
settling against the filter's operating point. The circuit is that of ac05c79.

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
     - 16
     - 12
     - 23
     -
   * - Cutoff (MHz)
     - 76 to 84
     - 79.50
     - 79.49
     - 80.25
     - 79.51 to 80.53 at tt
   * - Passband ripple (dB)
     - at most 1.0
     - 0.535
     - 0.500
     - 0.617
     - 0.518 to 0.576 at tt
   * - Attenuation at 240 MHz (dB)
     - at least 26
     - 30.82
     - 30.84
     - 30.68
     -
   * - THD, 40 uA at 10 MHz, mid code (%)
     - at most 1
     - 0.121
     - 0.138
     - 0.147
     - 0.120 to 0.150 at tt
   * - Count error (%)
     - at most 4
     - 0.42
     - 0.97
     - 1.58
     - 0.10 to 1.04 at tt (4 samples)
   * - Oscillator start (ns)
     - at most 800
     - 113
     - 197
     - 90
     -
   * - Integrator DC gain (dB)
     - at least 36
     -
     - 48.75
     -
     - 38.66 to 58.87 at slow_cold
   * - CMFB phase margin (deg)
     - at least 45
     - 58.8
     - 64.3
     - 59.4
     -
   * - Power-up (ns)
     - at most 1000
     - 705
     - 989
     - 530
     -
   * - Rejection of 240 MHz against 10 MHz from power-up (dB)
     - at least 26
     - 30.80
     - 30.82
     - 30.68
     -
   * - Rejection after a test-mode excursion (dB)
     - at least 26
     - 30.89
     -
     -
     -
   * - Power, mid code, oscillator off (mW)
     - at most 11
     - 6.50
     -
     -
     -
   * - Input noise at 10 MHz, .noise estimate (pA/rtHz)
     - at most 20 (stretch)
     - 15.92
     -
     -
     -
   * - Model cutoff against transistors (%)
     - at most 3
     - 0.79
     - 1.11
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
     - 81.05
     - 0.636
     - 30.48
     - 0.127
     - 0.45
     - 255
     - 47.26
     - 64.6
     - 1037
     - 30.45
     - 57.5
     - 1.15
   * - ss_1v62_m40_high
     - 79.49
     - 0.500
     - 30.84
     - 0.138
     - 0.97
     - 197
     - 48.75
     - 64.3
     - 989
     - 30.82
     - not run
     - 1.11
   * - ss_1v62_85_low
     - 80.14
     - 0.624
     - 30.70
     - 0.154
     - 1.44
     - 114
     - 40.60
     - 59.3
     - 615
     - 30.71
     - 65.7
     - 1.18
   * - ss_1v62_85_high
     - 70.93
     - 0.500
     - 33.70
     - 0.166
     - 0.01
     - 117
     - 39.76
     - 60.8
     - 640
     - 33.70
     - 65.7
     - 0.99
   * - ss_1v98_m40_low
     - 79.35
     - 0.622
     - 31.02
     - 0.126
     - 0.45
     - 243
     - 51.23
     - 65.2
     - 1027
     - 30.97
     - not run
     - 0.70
   * - ss_1v98_m40_high
     - 79.76
     - 0.500
     - 30.70
     - 0.136
     - 1.69
     - 178
     - 54.72
     - 64.3
     - 946
     - 30.68
     - not run
     - 0.56
   * - ss_1v98_85_low
     - 80.25
     - 0.641
     - 30.76
     - 0.143
     - 1.05
     - 106
     - 46.98
     - 58.1
     - 603
     - 30.76
     - not run
     - 0.91
   * - ss_1v98_85_high
     - 72.80
     - 0.500
     - 33.16
     - 0.155
     - 0.33
     - 96
     - 45.65
     - 60.1
     - 606
     - 33.16
     - not run
     - 0.74
   * - ff_1v62_m40_low
     - 80.95
     - 0.596
     - 30.36
     - 0.116
     - 0.33
     - 180
     - 49.66
     - 65.1
     - 887
     - 30.31
     - 64.9
     - 0.80
   * - ff_1v62_m40_high
     - 79.71
     - 0.502
     - 30.56
     - 0.125
     - 1.23
     - 154
     - 50.83
     - 64.6
     - 845
     - 30.53
     - not run
     - 0.70
   * - ff_1v62_85_low
     - 80.03
     - 0.598
     - 30.64
     - 0.159
     - 1.83
     - 98
     - 40.71
     - 60.5
     - 544
     - 30.64
     - 58.9
     - 1.04
   * - ff_1v62_85_high
     - 71.75
     - 0.500
     - 33.24
     - 0.172
     - 0.61
     - 97
     - 38.48
     - 62.7
     - 548
     - 33.24
     - 58.9
     - 0.87
   * - ff_1v98_m40_low
     - 79.52
     - 0.598
     - 30.89
     - 0.115
     - 0.68
     - 191
     - 54.60
     - 65.8
     - 876
     - 30.82
     - not run
     - 0.63
   * - ff_1v98_m40_high
     - 80.56
     - 0.509
     - 30.32
     - 0.124
     - 1.21
     - 136
     - 57.89
     - 64.7
     - 805
     - 30.28
     - not run
     - 0.45
   * - ff_1v98_85_low
     - 80.25
     - 0.617
     - 30.68
     - 0.147
     - 1.58
     - 90
     - 45.99
     - 59.4
     - 530
     - 30.68
     - not run
     - 0.78
   * - ff_1v98_85_high
     - 74.12
     - 0.500
     - 32.61
     - 0.159
     - 0.31
     - 84
     - 43.02
     - 62.1
     - 518
     - 32.61
     - not run
     - 0.71

The cutoff misses its row at the four crossings at 85 C with high passives, where code 31 reaches
only 70.93 to 74.12 MHz. That row fails in the crossings' run and stands open in signoff/pending.
doc/failures.rst and doc/attempts record three attempts, which changed N0 at a fixed unit and so
do not show the row out of reach. Power-up misses
its row at the two cold, low-passive ss crossings (1037 and 1027 ns), where the CMFB error nodes
settle last. That row stands open in signoff/pending with no attempt made yet. Every other row is
met at every crossing.

The counter's logic figures and the flow's slack and violations are given in the section on the
counter below.

Code to cutoff
--------------

.. image:: code_curve.png

The model's cutoff at every code rises from 55.5 MHz at code 0 to 93.4 MHz at code 31 at tt, from
56.5 to 102.9 MHz at slow_cold and from 55.5 to 84.0 MHz at fast_hot. Over the corners and
crossings the model and the whole filter's ac sweep agree within 1.7% at every code. doc/records.rst
gives the curve at every corner and crossing, from ``make records`` at commit ac05c79.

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

    f_c = K COUNT,  K = 0.42358 MHz per count.

K is fixed once, as the measured cutoff over the measured oscillator frequency times 3.2 us, from
one trimmed typical run of the count bench (the count bench at tt in ``signoff run
signoff/robfilt.toml`` at commit 61c1326, extracted integrator, code 13: cutoff 80.2952 MHz,
oscillator 59.2381 MHz). The same K is used at every corner, so the count error in the tables
includes the spread of the oscillator ratio. A trimmed part reads near 189 counts (80 MHz / K),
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
there is budgeted at +-1% (doc/trim_count.rst), and the cutoff then holds over temperature and
supply as given under "Cutoff over temperature after one trim".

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
