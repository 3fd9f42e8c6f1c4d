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
on GLO, each a copy device w = 9 um, l = 1 um under a copy cascode on VBNC) therefore straddles the
copies' own V_GS by IREF R (74 mV at tt). The DAC sinks (N0 + code) units of 1 uA, copied from
IREF, from VBP beside the lower replica. A self-cascoded PMOS mirror turns the upper replica's
current onto VBP. VBP is the loop's only high-impedance node and settles where

    g_m IREF R = (N0 + code) I_u + I_B / 16

with I_u = IREF / 10, so IREF's own value cancels except in the last share. N0 = 27.

The last share (xtcm, a w = 1 um, l = 2 um device on VBN, a sixteenth of the node replica) is the
temperature correction. At a held g_m, I_B rises with temperature about as fast as mobility falls,
so a share of I_B in the step lifts g_m with temperature and offsets the resistor's own
+0.514e-3 /K. It also adds to the loop's feedback, which stays negative while the share is under
about a third of the step.

A current bound caps I_B near 128 uA. A PMOS copy of I_B / 8 (cascoded at VBPC) is compared with
16 uA from IREF, and the excess, mirrored twelve times onto the mirror's input, pushes VBP back up.
Without it, at 85 C and the top codes of the slow and low-resistance corners the copies cannot
reach the asked g_m, and the loop runs on into a second operating point with the replica in triode
at 16 to 22 mA (doc/failures.rst, "The g_m loop without a bound").

Numbers against Y1 to Y5
------------------------

.. list-table::
   :header-rows: 1

   * - Finding
     - Figure
     - Run
   * - Y1, span and step
     - (N0 + 29) / (N0 + 2) = 1.93 against the 1.71 in g_m that the R and C corners ask. At the 16
       crossings the trim lands at codes 4 to 22 at 27 C, so at least 4 codes are left on each side
       where the bound does not act. The largest step is 3.92% at tt and up to 4.37% at the ff
       crossings (the first codes, where 1 / N0 = 3.7% in g_m), over the 4% of the tuning range
       budget. N0 = 29 would bring the steps to about 4.07% and leave ss, 1.62 V, -40 C, low
       passives two codes
     - ``signoff sim signoff/crossings.toml drift``, ac at tt, schematic bias, extracted integrator
   * - Y2, drift at one trim
     - inside 76.8 to 83.2 MHz at 12 of 16 crossings and at the three locked corners (-1.96 to
       +0.71%). The four 85 C, high-passive crossings read 69.11 to 70.32 MHz, and the typical part
       reads 74.55 MHz at 85 C (-7.15%), both held by the current bound
     - ``signoff sim signoff/crossings.toml drift`` and the same at the locked corners
   * - Y3, current at the top code
     - I_B bounded near 128 uA (145 uA at ff, 1.62 V, 85 C, low R, code 31, where the limiter's
       own gain sets the excess). The headroom row at code 31 holds with 54.6 to 66.4 mV at the six
       1.62 V crossings. Above the bound the cutoff stops rising: at tt, 85 C already at the trimmed
       code 13, where the loop asks for 158 uA (a scratch operating point with the bound widened, schematic bias, not kept), and at the 85 C high-passive crossings from about
       code 24, where they reach 70 to 72 MHz at code 31
     - ``signoff sim signoff/crossings.toml headroom`` and the ac code sweep at those corners
   * - Y4, count at 27 C
     - see doc/trim_count.rst
     - ``make trim-count``
   * - Y5, mid-code I_B
     - 120.7 uA (tt), lowest 61.8 uA at ff, 1.98 V, -40 C, high passives, and 67.0 uA at ss,
       1.62 V, -40 C, high passives. The 80 uA floor of the finding is not met; the THD row at those
       crossings is the check (0.522% at ff_1v98_m40_high)
     - I_B printed by the thd bench in the CI run at commit 9e495f7, schematic bias, extracted
       integrator
   * - Power
     - 8.44 mW at tt, code 16, against 11 mW
     - power bench in the CI run at commit 9e495f7, schematic bias, extracted integrator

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
     - +-1.96% at the first step (tt), +-1.2% at code 16
   * - g_m R over -40 to 85 C and 1.62 to 1.98 V
     - +-1%
     - -1.8 to +3.7% below the bound (bias bench, codes 0 and 16 at the locked corners); above
       the bound g_m R falls with the held current
   * - excess phase with temperature
     - +-0.15 deg
     - not separated from the drift row

The drift row itself (cutoff at the corner's own temperature and supply, at the code trimmed at
27 C and 1.8 V) is the figure that counts, and it reads -1.96 to +0.71% where the bound does not
act. Where it acts, the copies cannot carry the current that holds g_m at 85 C within the headroom
that code 31 leaves at 1.62 V, and no choice of the bound resolves both. More g_m per unit of
current in the copies (wider copies nearer moderate inversion) is the next step.

Loop stability and start-up
---------------------------

The bias bench breaks the g_m loop where VBN feeds the resistor string and the temperature share,
and the limiter's loop by current injection where its cascoded copy feeds its diode, with the
filter's gates on VBP, VBPC, VBN, VBNC and VBX as lumped capacitors measured from the whole filter.
At the locked corners the g_m loop has 63.6 to 97.4 degrees at 0.6 to 2.4 MHz, and where the
bound acts (code 31 at tt, codes 16 and 31 at fast_hot) the limiter's loop has 54.1 to 60.4
degrees at 11.0 to 12.7 MHz. The lowest margin at the crossings is 48.8 degrees (limiter, code 31,
ss, 1.98 V, -40 C, low passives). Both come from the bias bench with a 9.8 pF MIM on VBP
(``signoff sim`` at the locked corners and at four crossings, before the commit that set it).

The self-biased core cannot rest at zero current, because the DAC sinks its IREF copy from VBP
whatever the replica does. From the tran bench's 100 ns ramp the bias alone settles within 2% of
its operating point in 240 to 515 ns, and from a 10 us ramp it follows the supply and is settled
when the ramp ends.

IREF
----

With IREF at 9 and 11 uA the typical part trims at codes 12 and 13 (79.31 and 79.35 MHz) against
code 13 at 10 uA (``signoff sim signoff/robfilt.toml ac --corner tt --at iref_ua=9,11``), so IREF's
value moves the trim by one code at most.
