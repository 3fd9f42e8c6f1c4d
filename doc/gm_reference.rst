g_m reference
=============

The code sets the copies' g_m, not their current. The bias cell holds the g_m of a replica of the
integrator's copy device at a fixed ratio of a res_high_po resistor, so that one trim at 27 C and
1.8 V keeps the cutoff over temperature and supply. This page gives the loop, its numbers against
findings Y1 to Y5 of the design review, and the drift budget of the plan's section 10 with the
figure measured for each share.

Loop
----

IREF (10 uA) runs through R, two res_high_po halves of w = 1 um, l = 10.3 um (7.40 kohm at tt,
27 C), centred on VBN, the node replica's gate voltage at I_B. The replica pair (xqh on GHI, xql
on GLO, each a copy device w = 10.8 um, l = 1 um under a copy cascode on VBNC) therefore straddles the
copies' own V_GS by IREF R (74 mV at tt). The DAC sinks (N0 + code) units of 1 uA, copied from
IREF, from VBP beside the lower replica. A self-cascoded PMOS mirror turns the upper replica's
current onto VBP. VBP is the loop's only high-impedance node and settles where

    g_m IREF R = (N0 + code) I_u + I_B / 16

with I_u = IREF / 10, so IREF's own value cancels except in the last share. N0 = 27.

The last share (xtcm, a w = 1.2 um, l = 2 um device on VBN, a sixteenth of the node replica) is the
temperature correction. At a held g_m, I_B rises with temperature about as fast as mobility falls,
so a share of I_B in the step lifts g_m with temperature and offsets the resistor's own
+0.514e-3 /K. It also adds to the loop's feedback, which stays negative while the share is under
about a third of the step.

A current bound caps I_B near 160 uA. A PMOS copy of I_B / 8 (cascoded at VBPC) is compared with
20 uA from IREF, and the excess, mirrored nine times onto the mirror's input, pushes VBP back up.
Without it, at 85 C and the top codes of the slow and low-resistance corners the copies cannot
reach the asked g_m, and the loop runs on into a second operating point with the replica in triode
at 16 to 22 mA (doc/failures.rst, "The g_m loop without a bound").

The bound sits where code 31 still leaves every device of the integrators, the PF branch and the
bias 50 mV beyond saturation at 85 C and 1.62 V in both modes. It reaches that current because
the integrators' nfets are wide enough to give the hot g_m at a modest overdrive, and because
VBNC, a long regular-Vt diode, moves the copies' drains with their V_DSAT from cold to hot.

Numbers against Y1 to Y5
------------------------

.. list-table::
   :header-rows: 1

   * - Finding
     - Figure
     - Run
   * - Y1, span and step
     - (N0 + 29) / (N0 + 2) = 1.93 against the 1.71 in g_m that the R and C corners ask. At the
       twenty crossings the trim lands at codes 5 to 23 at 27 C and at codes 5 to 24 at the
       crossing's own temperature and supply, with at least five codes left on each side. The
       largest step is 3.94% at tt and up to 4.44% at the ff crossings (the first codes, where
       1 / N0 = 3.7% in g_m), over the 4% of the tuning range budget. N0 = 29 would bring the steps
       to about 4.07%
     - ac and drift in the run at commit 66613b4, schematic bias, extracted integrator
   * - Y2, drift at one trim
     - inside 76.8 to 83.2 MHz at all twenty crossings and at the three locked corners (-1.97 to
       +0.83%), and at tt from -0.65 to +0.29% over -40 to 85 C and 1.62 to 1.98 V
     - drift in the run at commit 66613b4, and the drift bench at tt at commit 3e6fade
       (doc/datasheet.rst)
   * - Y3, current at the top code
     - I_B bounded near 160 uA (176 uA at fast_hot, code 31, where the limiter's own gain sets the
       excess). The headroom row at code 31 holds with 59.0 to 67.2 mV at the six 1.62 V
       crossings. Above the bound the cutoff stops rising: at fast_hot from about code 12, six codes
       above its trim, and at the 85 C, high-passive crossings from codes 26 to 29, while they
       trim at codes 23 and 24 (each code step under half its nominal size counted as flat)
     - headroom and the ac code sweeps in the run at commit 66613b4, and doc/records.rst
   * - Y4, count at 27 C
     - see doc/trim_count.rst
     - ``make trim-count``
   * - Y5, mid-code I_B
     - 103.9 uA (tt), lowest 59.1 uA at ff, 1.98 V, -40 C, high passives, and 65.7 uA at ss,
       1.62 V, -40 C, high passives. The 80 uA floor of the finding is not met; the THD row at those
       crossings is the check (0.847% at ff_1v98_m40_high)
     - I_B printed by the thd bench in the run at commit 66613b4, schematic bias, extracted
       integrator
   * - Power
     - 7.03 mW at tt, code 16, against 11 mW
     - power bench in the run at commit 66613b4, schematic bias, extracted integrator

Drift budget
------------

The plan's budget against the specification's 76 to 84 MHz, with the figure measured for each
share.

.. list-table::
   :header-rows: 1

   * - Share
     - Budget
     - Measured
   * - count against cutoff at 27 C and 1.8 V
     - +-1%
     - doc/trim_count.rst
   * - half a code step
     - +-1.3 to 1.7% low, under +-1% above mid code
     - +-1.97% at the largest step (tt), about +-1.2% at code 16 (ac in the run at commit
       66613b4, extracted integrator)
   * - g_m R over -40 to 85 C and 1.62 to 1.98 V
     - +-1%
     - -4.7 to +3.4% below the bound (bias bench in the run at commit 66613b4, schematic bias,
       codes 0 and 16 at the locked corners and the crossings); above the bound g_m R falls with
       the held current
   * - excess phase with temperature
     - +-0.15 deg
     - not separated from the drift row

The drift row itself (cutoff at the corner's own temperature and supply, at the code trimmed at
27 C and 1.8 V) is the figure that counts, and it reads -1.97 to +0.83% at every crossing and
locked corner (drift in the run at commit 66613b4, extracted integrator), although g_m R moves by
more than its share; no run separates the two.

Loop stability and start-up
---------------------------

The bias bench breaks the g_m loop where VBN feeds the resistor string and the temperature share,
and the limiter's loop by current injection where its cascoded copy feeds its diode, with the
filter's gates on VBP, VBPC, VBN, VBNC and VBX as lumped capacitors measured from the whole filter.
At the locked corners the g_m loop has 71.9 to 102.7 degrees at 0.74 to 2.28 MHz, and where the
bound acts (code 31 at tt, codes 16 and 31 at fast_hot) the limiter's loop has 56.1 to 65.8
degrees at 8.6 to 10.8 MHz. Over the crossings the g_m loop has 67.6 degrees and more and the
limiter's loop 52.0 to 66.6 degrees, the lowest at code 31 at ss, 1.98 V, -40 C, low passives. Just
under the bound at 85 C and 1.62 V with typical passives (code 16) neither loop's gain reaches one,
so that code has no crossing; the g_m loop's DC gain there is -1.0 to -1.7 dB, against 2.8 to
20.6 dB at code 0 over the crossings. All come from the bias bench with a 9.8 pF MIM on VBP in the
run at commit 66613b4.

The self-biased core cannot rest at zero current, because the DAC sinks its IREF copy from VBP
whatever the replica does. From a 100 ns ramp the bias alone settles within 2% of its operating
point in 265 to 612 ns over the corners and crossings, and from a 10 us ramp it follows the supply
and is settled when the ramp ends (bias bench, the same run).

IREF
----

With IREF at 9 and 11 uA the typical part trims at codes 13 and 14 (78.92 and 79.23 MHz) against
code 14 at 10 uA (``signoff sim signoff/robfilt.toml ac --corner tt --at iref_ua=9,11`` at commit
8f20069), so IREF's value moves the trim by one code at most; at 85 C it trims at codes 14 to 15
with 79.57 to 81.05 MHz over the three values (doc/datasheet.rst).
