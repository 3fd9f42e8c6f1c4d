Design failures
===============

Each failure met while the circuit was designed, with its cause and the fix taken. Figures come
from schematic simulations of the benches at the corner named, run on earlier versions of the cells
while they were designed. Those runs were not kept.

Integrator gain at slow_cold
----------------------------

The first integrator gave 26.5 dB at slow_cold against the 36 dB row. The PMOS cascode gate was
held at a fixed voltage, so at 1.62 V the main source devices sat at the edge of triode and their
output conductance loaded the integrating node. The cascode gate now comes from a high-swing
replica in bias_dac that tracks the corner and the code.

Cross device current lost in its cascode
----------------------------------------

With a w = 16 um cascode over the cross device, about 0.7% of the cross current was lost to the
cross device's own output conductance, and the residual node conductance spread from +1.7% of g_m
at slow_cold to -0.1% at fast_hot. The cascode was widened to w = 32 um (nf = 4), which raises the
cross drain closer to the diode's drain voltage, and the cross device was made 3.75% wider than
the diode to cancel what remains at nominal.

Ripple from excess phase
------------------------

Without lead resistors the filter showed 1.25 dB of ripple at tt, because the integrators carry
about 2 degrees of excess phase at 80 MHz. A res_generic_po resistor in series with each MIM
capacitor gives the phase lead that cancels it. The values follow R C_mim^2 / C_node, so INT2,
with the smallest capacitor, takes the largest resistor.

Steering switches loading the nodes
-----------------------------------

The first transmission gates were sized for a 20 mV drop (five 24 um devices per half). Their
junctions put about 0.3 pF on the INT2 and INT3 nodes, so the cutoff fell to 53 MHz at code 13 and
the tuning curve flattened. The drop only takes cascode headroom, so the gates were cut to 4 um
devices.

Tuning exponent
---------------

The copy's g_m was measured to rise with current at an exponent of 0.41 to 0.5, not 0.63 to 0.7.
With N0 = 17 the cutoff range was 0.75 to 1.25 times the typical trim. N0 is now 13, which keeps
the largest step under 4% but still leaves the range at 0.73 to 1.20 at tt (ac bench, schematic,
whole sign-off run at commit cbc0b83). This is listed as pending.

Test-mode amplitude control
---------------------------

A single degenerated same-side pair in pf_branch left only -10 uS of net conductance at fast_hot,
less than the loop's own loss, so the oscillator did not start there. The same-side part is now a
doublet of two pairs with 4:1 widths, whose conductance follows the cross pair's over temperature.

Slicer at fast_hot
------------------

With a DC-coupled first inverter the slicer missed every edge at fast_hot, because the
comparator output's DC level moves from mid-supply to near VDD over the corners. The first
inverter is now AC-coupled through a MIM capacitor and biased at its own trip point by a gated
replica inverter.

Integrator gain under mismatch on the extracted integrator
----------------------------------------------------------

With the extracted integrator in the filter, one of the eight fixed-seed samples of the integ
bench at slow_cold gave 34.54 dB against the 36 dB row (samples 34.54 to 66.91 dB,
`signoff run signoff/robfilt.toml`, extracted). The schematic, without its estimated wire loads,
gave 40.47 to 57.34 dB over the same eight seeds (`signoff sim ... integ --corner slow_cold
--samples 8 --schematic`). The
nominal gain barely moved (48.86 dB extracted, 47.97 dB schematic), and the kit's mismatch is
drawn per device instance, so the extracted netlist, with its own devices and order, draws other
values for the same seeds. The failing sample is a draw from the tail of the cancellation
mismatch (node conductance about 1.9% of g_m), the same tail that the 100-sample run is meant to
measure. No layout change can move it, because the simulation knows nothing of the matching
that the common-centroid rows give. The first 100-sample run (integ at slow_cold, 100 fixed seeds, commit
145ffb4, extracted integrator, signoff sim with -j 5 outside make) gave one sample of 100 at 35.8 dB, with the
node conductance at +0.71 +- 0.41% of g_m (mean and sigma). After the cross cascodes were widened
(Integrator gain at the hot top code, below) ``make mismatch`` at commit 96740fa gave none of
100 below 36 dB, worst 38.6 dB, +0.37 +- 0.37% of g_m (doc/mismatch.rst). The pair's matching
was not changed.

Lead resistors tracking the passives
------------------------------------

The first circuit's poly lead resistors follow the resistor corner, while the excess phase they
cancel follows the transistors. In the crossings run of the first circuit (integ at the trimmed
code, schematic) the excess phase ran from -0.58 degrees (85 C, high passives) to +1.30 degrees
(-40 C, low passives), and ac showed 1.021 dB of ripple at ss, 1.62 V, -40 C, low passives.
The copy cascodes were first cut from w = 16, l = 0.5 um to w = 8, l = 0.2 um, which took the
uncompensated excess phase at 80 MHz from 1.9 to 2.5 degrees down to 1.2 to 1.45 degrees; what
remains is mostly the copies' own channel delay. A scratch copy of the integ deck (lone
integrator with INT3's capacitor, several lead sizes side by side at the first circuit's trim
codes, schematic, not kept) then compared triode leads on the MIM's ground side.

With the lead at the copies' length (l = 1 um, gate on VBN) the excess phase at w = 220 um ran
from -0.21 degrees at slow_cold to +0.37 degrees at ss, 1.62 V, 85 C, low passives. Relative to
the copies' g_m such a lead loses about a fifth of its resistance from -40 to 85 C. A lead at
l = 0.5 um was worse (1.15 degrees of spread), and one at the diode's length (l = 2 um) was best
(0.42 degrees of spread at w = 400 um), leaving the MIM corners as the main term.

At l = 2 um and w = 470 um, integ gave +0.33 degrees at tt. A wider lead has less resistance and
so gives less lead; the width went the wrong way. At w = 340 um (INT1 and INT3) and 115 um (INT2)
integ gives -0.257 degrees (ff, 1.62 V, -40 C, high passives) to +0.239 degrees (ss, 1.98 V,
85 C, low passives) over the sixteen crossings and -0.24 to +0.21 degrees at the locked corners,
inside +-0.27 degrees with little margin. ac ripple is 0.50 to 0.746 dB over the crossings
(worst at ss, 1.98 V, -40 C, low passives).

Test-mode limiter in the current domain
---------------------------------------

Two faults in the limiter as first planned were found by analysis before it was built. A copy
subtracted from a PMOS source and mirrored by an NMOS diode is inverted twice, so its mirror must
land on the node that drives the copy; landed on the other node it is damping, not start-up
current. And the unit copy does not carry exactly I_B: a scratch DC transfer bench of the
limiter (schematic, not kept) measured 0.966 I_B (ff, 1.62 V, 85 C, low passives) to 1.096 I_B
(ss, 1.62 V, -40 C, low passives). A clip set by k I_B against f copies would then move by about
0.13 I_B over the corners, so the reference is taken from the copies themselves, summed over both
nodes so that the state cancels.

The first limiter built this way had stacked lvt diodes with a splitting pair on top and quarter
copies. count (schematic) gave an amplitude of 0.24 I_B at tt, 0.32 I_B at slow_cold and 0.13 I_B
at ff, 1.62 V, 85 C, low passives, where the envelope time constant was 277 ns and the start
506 ns. The scratch bench showed the limiter lagging the state by 25 to 40 degrees at 60 MHz,
because a few microamperes drove the diodes' and the pair's gates, and the 1.2 V stack left the
PMOS reference outputs too little headroom at 1.62 V. The limiter now has one regular-Vt diode per
side, an lvt pair on a tail from the same reference, and half copies, which lag 6 to 12 degrees.

With 3 x 3 um kick capacitors, count read a start of 0.8 ns at ss, 1.98 V, -40 C, low passives
and at ff, 1.98 V, -40 C, high passives: the edge itself passed 90% of the settled amplitude.
The kick capacitors are now 2.3 x 2.3 um.

The kept limiter was run with count (schematic) at the three locked corners and the sixteen
crossings. Every one oscillates, with starts of 66 to 208 ns from kicks of 10.6 to 18.2 mV
(differential) and a swing of 0.186 to 0.252 times the output copy's DC current, which the CMFB
holds at 0.97 to 1.10 I_B. The growth time constant fitted to the first half periods is 39 to
106 ns, or 4 to 17% of g_m of net negative damping, except at ss, 1.98 V, -40 C, low passives
(163 ns), where the kick already sits at 0.36 of the settled swing and the fit spans only the
limiter's knee. The net negative damping is above the 10% planned at several crossings, because
it moves with each integrator's residual conductance (review finding 2). The amplitude is set by
the point where the crossed damping overtakes the clipped pair, not by that margin, so the
excess only shortens the start.

Wherever the trim lands between 78 and 82 MHz (ten crossings and the locked corners), osc_ratio
lies within -2.5% and +1.3% of the 0.73589 behind K and the count error is 0.19 to 2.28%. At the
six 85 C crossings whose cutoff stays at 64.8 to 76.9 MHz (the tuning span of the bias and
integrator, not this block) osc_ratio is 4.4 to 9.8% high and the count error 4.4 to 9.9%.

The triode leads put about 27 pF of gate on VBN. tran's power-up grew from 220 to 359 ns in the
first circuit to 376 to 559 ns (schematic, every crossing and locked corner), inside the 1000 ns
row.

Well ties for the resized PMOS rows
-----------------------------------

The first redraw of the integrator at the resized schematic (PMOS sources in 24 um fingers, the
cascodes at 384 um in sixteen 24 um fingers) failed DRC in signoff/integrator.toml with 34 LU.3
errors. The cascode fingers' lower ends lay more than 15 um from the n-well ring, which only
surrounded the two PMOS rows. A well tie in n+ diffusion and local interconnect now crosses the
ring between the sources and the cascodes, as the substrate tie already did between the NMOS
copies and their cascodes, and DRC passes.

Headroom at the top code
------------------------

The headroom bench (benches/headroom.py) solves the filter at code 31 in both modes and reads
V_DS - V_DSAT of every conducting device of the integrators, the PF branch and the bias. On the
first circuit it read -372 mV at ss_1v62_85_high (schematic): the NMOS cascode bias stack sat under a
cascoded PMOS with only 0.39 V between VDD and VBNC, and the integrator's trim and fixed sources
were 67 and 33 mV inside triode.

The first attempt doubled the PMOS sources and cascodes, fed the VBNC stack from a plain PMOS copy,
and turned the source replica into a plain diode, because a diode taken across its cascode needs
more than the lvt threshold at ff and 85 C. It read 48 mV at ss_1v62_85_high and -26 mV at
ss_1v62_m40_high (headroom bench, schematic). The sense copies were L = 1 um devices compared with a
replica of the L = 2 um diode, so the CMFB held the diode 21% above the replica current and the
trim source carried 1.7 times a fixed one. The sense copies now have the diode's length.

The second attempt raised the current per code by 20% to widen the tuning span. It read 23 mV at
ss_1v62_85_high (headroom bench, schematic) on the copy cascodes that land through the steering
gates in test mode, and lowering VBNC to help them took the copies themselves to 34 mV at
ff_1v62_85_high. The copies share the node's gate voltage, so their V_DSAT rises with the code and
widening cannot help. The current was set 10% above the first circuit's instead.

The third attempt is the circuit as it stands: sources of 96 um, cascodes of 384 um at
l = 0.75 um, a fixed 10 uA from IREF in the VBPC diode so that the sources keep their margin at the
low codes, and VBNC 10 mV lower. It reads 65.4 mV (ss, 1.62 V, 85 C) and 67.9 mV (ff, 1.62 V, 85 C)
at both passives (headroom bench, schematic), set by the copy cascodes that land through the
steering gates in test mode at ss and by the VBX follower's sink at ff.

Residual node conductance across the corners
--------------------------------------------

With the PMOS sources widened and the cross cascodes still on VBNC, the lone integrator (integ
deck at fixed codes, schematic) read -0.96% of g_m at ss_1v62_m40_low and code 0 and +3.7% at
ss_1v62_85_high and code 31. VBNC comes from a weak-inversion diode, so the cross drain stays near
0.5 V while the node moves from 0.64 to 0.85 V, and the cross loses more current to its lower
drain voltage when hot. The PMOS cascode near its edge added up to 2.4% at the hot top code.

The first attempt gave the cross cascodes their own gate line, VBX, from a follower of the node
replica and a cascode replica, and halved the diode and cross pair against the copies, which
halves every term of the residual. The residual then stayed inside 0.3 to 1.2% at every crossing
and code, but the whole-filter CMFB margin fell to -9 degrees at ss_1v62_85_high (integ bench,
schematic). In the common-mode pattern (1, -2, 1) over INT1, INT2 and INT3 the landing copies cancel
the node's common-mode conductance, which is (2 r - 1) g_m for a pair at r times the copy current,
so a half-size pair leaves that mode with none.

The second attempt set the pair at 5/8 of the copy current with the CMFB gain halved (2:1 sense
mirror, ICM at I_B/8). It read 43.2 degrees at ss_1v62_85_high in test mode (integ bench,
schematic), under the 45 degree row.

The third attempt is the circuit as it stands: the pair at 3/4, the 2:1 sense mirror, and a VBX
replica of regular Vt, whose threshold step over the lvt cross cascode moves less with temperature
than the follower's weak-inversion V_GS. The residual reads 0.39 to 1.19% of g_m (38.5 to
48.1 dB) at the trimmed code of every crossing, with the CMFB margin at 54 degrees or more, and
the 8 mismatch samples at slow_cold read 39.0 to 50.3 dB (integ bench, schematic).

Tuning span
-----------

With N0 = 13 the first step at the cold, low-passive crossings reached 5.2% (ac bench,
ss_1v62_m40_low, schematic), because g_m rises with current at an exponent of 0.64 to 0.68 there, not
0.45 to 0.48. N0 = 20 brought the steps to 3% but left the top codes at the hot, high-passive
crossings folding over at 64 to 69 MHz (ac bench, ss_1v62_85_high and ff_1v62_85_high, schematic),
where the residual conductance of 3 to 4% flattened the curve. N0 is now 17, the largest step is
3.8%, and the curve rises at every step of every crossing and locked corner (ac bench,
schematic).

The hot, high-passive crossings still end at 72.2 to 74.3 MHz at code 31 (ac bench, schematic),
against the 76 MHz row. With the excess phase and the residual taken out, g_m X_1 / (2 pi C_node)
from the integ deck comes to 78.7 to 81.9 MHz there at code 31 and to 69.7 to 75.1 MHz at code 0 of
the cold, low-passive crossings, so a lead that holds the excess phase near zero would close the
span (an estimate from the schematic, not an ac run). The current at code 31 is capped by the copies' headroom (see above), and
at those corners the fixed poly lead gives -0.55 to -0.62 degrees of excess phase at code 31 (integ
bench), which lowers the ripple-band edge. The Widlar share of the plan was not built, because the
resistor corner cancels its temperature gain at exactly these crossings (see the design review).

Power-up with the slower CMFB
-----------------------------

With the CMFB gain halved for the coupled filter's margin and all four PMOS fingers equal, the
error nodes took 915 ns to come within 2% at slow_cold (tran bench, schematic), against the
1000 ns row. The error capacitor starts at VDD, and the pull-down current that drives it is only
the node's current deficit while the trim pair is off, which was 23% of the node current. The
fixed fingers are now 72 um against 96 um for the trim pair, so the trim pair carries about 40% of
the node current and the deficit at power-up is larger. slow_cold then reads 802 ns and the worst crossing,
ss_1v62_m40_low, 866 ns (tran bench, schematic), and the whole-filter CMFB margin falls from 63 to 55 degrees at the hot crossings
(integ bench, schematic).

PF branch mirror after the sources were widened
-----------------------------------------------

After the merge the headroom bench read -339 mV at ff_1v62_85_low (code 31, schematic): the PF
branch's PMOS reference mirror had been sized at the old source density of 24 um per I_B, while
VBP and VBPC now set 106 um per I_B, so its devices sat in triode. Its fingers were widened by 4.25
with the finger counts kept, so the clip ratios are unchanged. The margin rose to -90.8 mV at
ff_1v62_85_low, 6.3 mV at ss_1v62_85_high and 43.9 mV at ss_1v62_m40_low (headroom, schematic),
with the count still met there (0.42 to 2.41%). The row stays pending.

Tuning span with N0 = 14
------------------------

A copy of the merged circuit with N0 = 14 (``signoff sim signoff/crossings.toml ac``, schematic,
all sixteen crossings) still reached only 71.8 to 74.8 MHz at code 31 at the four 85 C,
high-passive crossings, and its largest step grew to 5.1%. N0 stays 17. The span is capped by the
copies' headroom at code 31, not by N0.

PF branch headroom after the merge
----------------------------------

With the PF mirror widened, the headroom bench still read -89.1 mV at ff_1v62_85_low (crossings run at commit 145ffb4, schematic
PF branch, extracted integrator): the reference mirror's cascode, whose drain is the reference
diode's own gate, had only 0.16 V across it at 0.25 V of V_DSAT. That cascode needs the reference
diode's V_SG to exceed the diode's V_SD by its V_DSAT, which the lvt threshold at ff and 85 C does
not give at the integrator sources' density. The tail read 5.9 mV at ss_1v62_85_high.

The first attempt made the mirror regular Vt and doubled the tail. The reference node fell by
0.55 V, and the reference copies' NMOS cascodes under it read -22.5 mV (ff_1v62_85_low) and
-57.9 mV (ss_1v62_85_high) (headroom bench, schematic PF branch, extracted integrator, not kept).

The second attempt kept lvt, drew the mirror devices at 2.5 times the density and their cascodes
at a quarter of it, quadrupled the tail and doubled the pair. The reference cascode read 28.1 mV
at ff_1v62_85_low (headroom, schematic PF branch, extracted integrator, not kept).

The third attempt is the circuit as it stands: mirror devices at three times the density (2.8 um
fingers), cascodes at a quarter (8.5 um fingers), tail at 160 um, pair at 8 um and the half
copies' cascodes at 6 um. The PF branch now keeps 50 mV at every crossing at 1.62 V. The row's
least figures are the integrator's own copies, 49.7 mV at ff, 1.62 V, 85 C, and INT1's and INT3's
copy cascodes in test mode, 43.5 mV at ss, 1.62 V, -40 C (headroom in the crossings run at
commit e64e3c3, schematic PF branch, extracted integrator). The row was widened to the cold 1.62 V crossings when the
latter was found, and stays pending.

The wider pair also raises the oscillation's swing: count read 0.25 to 0.35 I_B over the sixteen
crossings in the crossings run at commit e64e3c3 (extracted integrator) (0.306 to 0.346 I_B at the 85 C crossings), over the 0.3 I_B of the amplitude budget,
with count error 0.34 to 2.72% and start 77 to 193 ns. Putting the pair back at 4 um gave 0.29 to
0.33 I_B at the 85 C crossings, a start of 356 ns at ss_1v62_m40_low and 44.3 mV on the tail at
ss_1v62_85_high (count and headroom, five crossings, extracted integrator, not kept), so the pair stays at 8 um and the amplitude
is listed as pending.

Integrator gain at the hot top code
-----------------------------------

The integ bench in the crossings configuration at commit 145ffb4 read 35.53 dB at ff_1v62_85_high (integ at code 31, extracted integrator),
a residual of 1.67% of g_m. The cross cascode's V_GS grows with current and temperature, so the
cross drain sits further below the node at the hot top code and the cross loses current. The
cross cascodes were widened from 32 to 48 um (six 8 um fingers, drawn). integ then read 37.69 dB
at ff_1v62_85_high and 37.7 to 57.6 dB over the sixteen crossings, with the residual at 0.13 to
1.31% of g_m, positive at every crossing (integ in the crossings run at commit e64e3c3, extracted integrator),
and the drawn cell's integ_block 44.83 dB at slow_cold (signoff run signoff/integrator.toml at
commit e64e3c3).

Tuning span with a linear DAC
-----------------------------

After the three attempts on N0 (13, 17 and 14, above) the span was first held as out of reach for
this circuit. With I_B = I_u (N0 + code) the first step in g_m is alpha / N0 and the span
((N0 + 31) / N0)^alpha. The cold, low-passive crossings trim at codes 4 to 6 with alpha near
0.66, so a 4% step needs N0 of at least 17, which gives a span of 2.82 in current and about 1.63
in g_m at the hot end, where alpha is near 0.47. The four 85 C, high-passive crossings need about
8% more g_m than code 31 gives: with the wider cross cascodes the ac bench reads 70.45
(ss_1v62_85_high) to 73.46 MHz (ff_1v98_85_high) there (crossings run at commit e64e3c3,
extracted integrator).
Closing it needs copies nearer weak inversion, whose alpha is higher at both ends, or a DAC
whose unit current rises with temperature independently of the resistor corner; neither is
built.

The three attempts changed N0 at a fixed unit current, which moves the span between the ends of
the code but not its temperature share. They do not show the row out of reach, so out_of_reach
was taken out of signoff/crossings.toml: the cutoff row now fails in the crossings' run and stands
in signoff/pending with its best figure until the g_m reference of the plan's section 10 is built.

Lead retune after extraction
----------------------------

With the extracted integrator, integ read an excess phase of -0.04 to +0.12 degrees at the
high-passive crossings and +0.34 to +0.47 degrees at the low-passive ones (crossings run at
e64e3c3), against the +-0.27 degree budget; the spread follows the MIM corner. Leads 18% narrower
(280 um for INT1 and INT3, 95 um for INT2, and the integ deck's copy of INT3's lead) centred it at
-0.29 to +0.27 degrees and lowered the worst ripple from 0.640 to 0.575 dB, but the extra lead
lowered the ripple-band edge: ss_1v62_85_low then trimmed at code 31 and the hot, high-passive
crossings fell to 69.3 to 72.3 MHz (ac and integ, sixteen crossings, extracted integrator, not
kept). The leads stay at 340 and 115 um, and the excess phase is listed as pending.

Model fit of the lead and the copies' pole
------------------------------------------

The first model bench fitted (1 + s / z1) / (1 + s / p1) to what was left of each integrator's
transfer over 20 to 300 MHz. At tt it returned z1 at -325 MHz and stopped (``signoff sim
signoff/robfilt.toml model --corner tt``, working tree before commit 55ec187). The lead and the
copies' pole lie near 4 and 3.3 GHz and nearly cancel, so the two columns of the linear fit are
almost parallel and only their difference is defined. The bench now takes p1 from the copies'
transconductance g_m(f) and z1 from the node admittance, each a one-parameter fit.

INT3's block without its damping copy
-------------------------------------

The first lone INT3 deck held its own damping copy's output at a fixed node, so INT3's node lost
one copy's DC current and the load of its steering. INT3 read a gain of 3124 against INT2's 413 at
tt, and at ff_1v98_m40_high its node conductance turned negative and the model stopped on a
negative gain (``signoff sim signoff/crossings.toml model``, same working tree). A replica of the
damping path now lands on INT3's node through its steering, as in the top cell. INT3 then reads a
gain of 414 and 51 fF more node capacitance, and the model's cutoff error went from 0.02 to 0.62%
over the crossings to 0.45 to 1.13% (commit 55ec187, ``make records`` at 01079e5). The model now sits
0.5 to 1.1% below the transistors at every corner. The closer figure before was two errors
cancelling, and the remaining offset is not explained. The model also accepts a negative gain now,
since a node that the cross pair over-cancels is stable inside the leapfrog.

Copy and cascode headroom at the 1.62 V crossings
-------------------------------------------------

At code 31 the headroom row read 43.5 mV at ss_1v62_m40_low and 49.7 mV at ff_1v62_85_low
(crossings run at commit e64e3c3). At the cold crossing in test mode the steered copy cascodes of
INT1 and INT3 drain into the replica's dump, which the four 24 um PMOS diodes held at 0.70 V,
120 mV below the integrating nodes. At the hot crossing the integrators' copies had 0.370 V
against a V_DSAT of 0.320 V. Every attempt below was judged with the headroom bench at the
1.62 V crossings (schematic bias, extracted integrator, working tree before commit 65e3ac0).

1. Dump diodes widened to 60 um and the VBNC diode xkd narrowed from 10 to 8 um. The copies rose to
   62.9 mV, but the ICM cascode of INT3 fell to 41.5 mV in test mode at the cold crossing, because
   its drain sits on the trim node, which drops in test mode, while its source follows VBNC up.
2. VBNC moved by the weak-inversion diode xkb instead (40 to 50 um with xkd 10 to 12 um), to raise
   it more when hot than when cold. The cold crossing stayed at 43.3 to 44.8 mV. Widening the ICM
   cascodes to 8 and 12 um made it worse (32.8 and 25.2 mV), since in weak inversion their V_GS
   falls faster than their V_DSAT.
3. Dump diodes at 60 um, xkd at 9 um and the ICM cascodes narrowed from 4 to 2 um, so their source
   sits lower. Every device keeps 57.5 mV or more at the six 1.62 V crossings (kept, commit
   65e3ac0). At 1.5 um the ICM sinks below them lost their own margin (38.1 mV).

Oscillator amplitude above the budget
-------------------------------------

With the PF pair widened for its tail's headroom, the state swing read 0.247 to 0.348 I_B over the
crossings (``signoff run signoff/crossings.toml`` at commit 65e3ac0), against the 0.15 to 0.3 I_B
budget. The limiter bench shows why: the knees sit at 0.16 to 0.19 I_B, near the designed sixth,
but the oscillation runs on past the clip until the crossed damping overtakes the clipped pair,
near the zero of the limiter's describing function (0.21 to 0.31 I_B, ``make limiter``). The
crossed damping mirrors were therefore widened, each attempt judged with the count bench at the
sixteen crossings (``signoff sim signoff/crossings.toml count``, extracted integrator).

1. 3 to 4.5 um: 0.096 to 0.123 I_B where it oscillated, and no oscillation at the eight -40 C
   crossings, because the crossed damping then outweighs the pair at small signal.
2. 3 to 3.5 um: 0.133 to 0.251 I_B, count error 0.14 to 1.76%, start 85 to 337 ns; the swing
   falls below 0.15 I_B at ss_1v98_m40_low.
3. 3 to 3.35 um (kept, commit ac05c79): 0.168 to 0.275 I_B, count error 0.01 to 1.83%, start 85 to
   255 ns at the sixteen crossings.

Parasitic share of INT2's node
------------------------------

INT2 carries the same integrator as INT1 and INT3 on a smaller capacitor, so its node has the
largest parasitic share. The model bench read 60.2% at tt with the schematic integrator
(``signoff sim signoff/robfilt.toml model --corner tt --schematic`` at commit c5c94e7) and 62.3%
extracted, against the 50% budget. A scratch deck built from the model bench's own INT2 block
(schematic, tt, code 15, not kept) put a 0 V probe in every pin on the node and read each
element's share of C_i at 10 MHz. Of the 760 fF of parasitic per side, the three output copies
carry 167 fF, the cross pair's gates 149 fF, the cross cascode 120 fF, the PMOS cascode 115 fF,
the diodes 98 fF, the steering of INT1's copy 58 fF, the sense copy 23 fF, the wire load 20 fF and
INT3's landing copy 11 fF. Only 11 fF of the cross cascode's share is its drain junction. The rest
is the cross current delayed by the cascode's gate capacitance at the cross drain, which the node
reads as capacitance. The PMOS cascode's share is its drain junction (87 fF) and its source node
seen through g_ds / g_m.

Every attempt re-derived the capacitors from C_i = g_m X_i / w_c, so that tt trims at code 14 or
15 near 80 MHz, and widened the leads so that their zero follows the copies' pole as before
(R C_mim^2 / C_node). Each was judged with the model bench at tt, and the ones that met the share
also with integ at slow_cold, ac at tt and headroom at the 1.62 V crossings. All figures are from
the schematic integrator, and the baseline is the same command on commit c5c94e7.

1. Output copies at l = 0.5 um. At the same W/L (4.5 um) they carried 20% less current and tt
   trimmed at code 23. At 6 um, their old current, INT2 read 45.4%, but the copies' g_m rose 14%
   against the diode's and the whole-filter CMFB margin fell from 61.1 to 40.1 degrees at tt
   (integ, normal mode). The landing copies then cancel nearly all of the common-mode
   conductance of the (1, -2, 1) mode. At 5.15 um, which gives the old g_m, INT2 read 51.4%
   (INT1 37.5%, INT3 37.7%) with the margin at 64.4 degrees. The copies' pole moved from 3.4 to
   7.1 GHz, so the leads at l = 2 um had to be 2.6 times wider. The PF branch's half copies,
   shortened with the copies, carry less current, and its reference cascode fell to 45.6 mV at
   the 85 C, ff, 1.62 V crossings (headroom).
2. Diodes, cross pair, sense copies and the bias's node replica, common-mode sinks and VBX sink
   at l = 1 um with the same W/L, the copies narrowed to 8.1 um for the old ratio of diode to
   copy g_m, and the cross pair 4.5% wider than the diode for the old residual. INT2 read 41.7%
   (INT1 31.3%, INT3 32.8%). The pair's area is a quarter, so the spread of the cancellation
   doubled. integ at slow_cold read 42.85 dB nominal and 35.54 to 65.33 dB over its eight samples
   (baseline 40.88 to 66.59 dB), and headroom read 42.4 mV on the PF half copies' cascodes at
   ss_1v62_m40_low.
3. The copies of the first attempt at 5.15 um, the PMOS cascodes at l = 0.5 um (256 um, the same
   W/L, with their two replicas in the bias), the cross cascodes at l = 0.35 um (33.6 um), the
   cross pair 4.3% wider than the diode to recentre the residual, the PF mirror's fingers
   narrowed from 2.8 to 2.63 um for the lower copy current, capacitors of 24.55 um (INT1, INT3)
   and 18.13 um (INT2), and leads at l = 1 um (608 and 264 um). INT2 reads 46.7% at tt (INT1
   34.4%, INT3 34.6%), with the model 1.28% below the transistors (baseline 0.89%). integ at
   slow_cold reads 50.02 dB nominal and 42.18 to 67.86 dB over the samples, with the CMFB margin
   at 74.7 degrees. ac at tt trims at code 14 to 79.36 MHz with 0.500 dB of ripple, and headroom
   keeps 60.9 mV (baseline 58.1 mV). Over the crossings (ac and integ, schematic) the worst hot,
   high-passive cutoff rises from 72.87 to 74.47 MHz, the excess phase spread narrows from -0.24
   to +0.24 degrees to -0.10 to +0.20 degrees, and the worst gain at the hot top code falls from
   38.30 to 37.57 dB. The copies work at a lower overdrive, so the largest code step grows from
   4.04 to 5.32% at the cold crossings.

With the leads of the third attempt at l = 2 um (1056 and 460 um), VBN carried 3.3 times the old
gate area. tran at slow_cold still read a power-up of 931.7 ns, because it compares every node
with its own value at 0.95 us, but the error nodes then sat 0.32 V above their operating point
and took until 1.47 us to settle. At l = 1 um the lead has about the old gate area and tran reads
897.6 ns with the error nodes settled.

The third attempt is a schematic result. The drawn integrator has not been redrawn for its
copies, cross fingers and cascodes, the extracted cell adds about two points to INT2's share, and
the count's K would have to be taken again from its typical run (count error 1.94 to 2.29% at the
locked corners with the old K). The share stays pending until the cell is redrawn and the
crossings are run on the extracted integrator. The patch of the third attempt is kept
beside the cutoff attempts' records as parasitic_share_3.patch, so that it can be drawn and run
whole.

Excess phase against the MIM corner
-----------------------------------

The lead's phase scales as R C_mim^2 / C_node. R tracks 1/g_m, and g_m is trimmed to the node
capacitance, so the lead follows the square of the MIM's share of the node. The drawn integrator
puts about 790 fF of gates and wiring on INT3's node beside 918 to 1169 fF of MIM. That share
therefore runs from 0.54 at low passives to 0.60 at high passives. The uncompensated excess phase
also falls at the higher codes that the high passives trim to. Both terms move the same way. At
commit ac05c79, integ read -0.038 degrees (ff_1v62_m40_high) to +0.459 degrees (ss_1v98_85_low)
with the extracted integrator. With the schematic it read -0.236 to +0.236 degrees
(``signoff sim signoff/crossings.toml integ``, sixteen crossings, run both ways). The first
attempt, leads 18% narrower, is described under "Lead retune after extraction".

Attempt 2 lightened the copy cascode sources. It ran on the schematic only, because the drawn
cell still joins each copy to its cascode in metal. Each copy now shares one uncontacted diffusion
with its cascode. The copy drain is 0.945 um2 and 9.21 um instead of 2.61 um2 and 18.58 um, and
the cascode source is 0.84 um2 and 8.21 um instead of 2.32 um2 and 16.58 um. At four crossings
this took only 0.05 to 0.10 degrees off the uncompensated excess phase. The leads were widened to
365 um (INT1, INT3) and 124 um (INT2) to re-centre it. integ then read -0.208 to +0.208 degrees,
against -0.236 to +0.236 degrees, with every trimmed code and gain unchanged. It read -0.150 to
+0.185 degrees at the locked corners, against -0.150 to +0.174 degrees. No ac cutoff moved by
more than 0.21 MHz and no ripple by more than 0.013 dB. The hot, high-passive crossings read
72.93 to 76.34 MHz at code 31, against 72.87 to 76.16 MHz (every run on the schematic). Two
stronger cuts were tried at four crossings and dropped. Cascodes at l = 0.15 um took 0.16 degrees
off but cost 1 to 3 dB of integrator gain. Cascodes at w = 5 um gave 34.16 dB at ff_1v62_85_high,
below the 36 dB row. The junctions at the cascode source are therefore a small part of what
remains.

Attempt 3 split each integrating capacitor in two. One part stays a MIM with its triode lead. The
other is an nfet_01v8_lvt gate on the node, whose channel goes to VSS through a triode lead of
its own with its gate on VBN. The gate capacitance does not follow the MIM corner, so its share
of the node, and with it its lead, falls where the MIM's lead rises.

======================  =============================  =============================
Device                  INT1 and INT3                  INT2
======================  =============================  =============================
MIM                     19.85 x 19.85 um (was 22.65)   13.75 x 13.75 um (was 15.7)
MIM lead                w = 670 um, l = 2 (was 340)    w = 380 um, l = 2 (was 115)
Gate share              w = 16 um, l = 2, nf = 2       w = 8 um, l = 2, nf = 2
Gate share lead         w = 18 um, l = 2, nf = 2       w = 5.4 um, l = 2
======================  =============================  =============================

With the extracted integrator, integ read -0.082 degrees (ff_1v62_m40_high) to +0.046 degrees
(ss_1v98_85_low) over the sixteen crossings and -0.064 (tt) to +0.018 degrees (fast_hot) at the
locked corners, against +0.038 to +0.426 degrees. INT2's own phase is not measured by integ. In
ac the worst ripple fell from 0.641 to 0.507 dB, and the four hot, high-passive crossings rose
from 70.93 to 74.12 MHz to 71.71 to 74.92 MHz at code 31. The excess phase at low passives had
been raising the ripple-band edge, so the hot, low-passive crossings now trim 2 to 5 codes
higher. ss_1v62_85_low and ff_1v62_85_low reach code 31 at 78.34 and 79.27 MHz, with no code
left above them. The lowest attenuation at 240 MHz fell from 30.32 to 29.51 dB. The leads put
about 59 pF of gate on VBN instead of 26 pF. Power-up in tran moved from 928.9 to 936.1 ns at
ss_1v62_m40_low and from 548.0 to 724.1 ns at ff_1v62_85_high. The common mode of the filter then took
403 ns instead of 28 ns to settle at ss_1v62_m40_low (tran's cm_settle_ns, no row). THD at those two crossings was
unchanged. At four crossings osc_ratio moved from 0.724 to 0.746 to 0.740 to 0.747, and the
count error moved from 0.01 to 1.83% to 0.67 to 1.46%. Every figure here is from
``signoff sim signoff/crossings.toml`` (integ and ac at sixteen crossings, tran and thd at two,
count at four) or ``signoff sim signoff/robfilt.toml integ --samples 0``, with the extracted
integrator.

Attempt 3 meets the budget, but it was not kept. The model bench reads only the MIM and its lead
from the top cell. The fault patch for INT2's capacitor no longer applies. K would need to be set
again from the typical count run. The gate shares are nonlinear and follow the FET corner, and
their spread under mismatch was not run. The excess phase stays pending. The patch of the third attempt is kept with the
attempts' records as excess_phase_3.patch.

INT3's node capacitance between the modes
-----------------------------------------

The count bench reads INT3's node capacitance at 1 GHz from its differential admittance with te
low and high. At commit ac05c79 it rose 2.30 to 3.15% with te high over the sixteen crossings
(``signoff sim signoff/crossings.toml count``, extracted integrator), against the 0.3% budget. A
scratch bench (``signoff sim signoff/crossings.toml`` with a bench of its own, extracted
integrator, not kept) put a zero-volt source between each instance and n3p or n3n and split the change. Every element below is in fF per side over the sixteen
crossings.

.. list-table::
   :header-rows: 1

   * - Element
     - Normal mode
     - Test mode
     - Change
   * - Damping steering gates (xsb1, xsb2)
     - -11.8 to +13.5
     - 8.8 to 9.7
     - -4.6 to +21.4
   * - Replica steering gates (xsb3, xsb4)
     - 8.8 to 9.7
     - 32.0 to 51.6
     - 22.4 to 42.7
   * - PF branch
     - 61.6 to 64.7
     - 63.9 to 73.9
     - 1.6 to 9.8
   * - Slicer, kick capacitors, INT3's own devices, INT2's landing
     - unchanged
     - unchanged
     - under 1

The damping copy's current at its cascode drain lags by 36 to 52 ps, which is -22.6 to -28.9 fF
on the node. It then crosses the normal-path gate, whose drop hides part of o33p's capacitance,
so the damping gates read most negative at 1.62 V on ss. The replica's node (its cascode drain,
both gates' junctions and the wire loads, about 40 fF) lands through the test-path gate in test
mode, and the same resistance hides part of it at 1.62 V. The two gate terms therefore move
against each other and sum to 33 to 44 fF. The PF branch adds the rest, most at 85 C. The sum is
38 to 52 fF, nearly the same in fF at both passive corners, so the low-passive crossings, with
the smaller node, read the highest change.

The lost term cannot be cancelled by another conductance, since any delayed conductance that
cancels the damping copy's real part adds to its imaginary part. Each attempt below therefore
switches a stand-in capacitance onto the node in normal mode. It is an nfet whose gate is on n3p
or n3n and whose source and drain are on tei, so the channel is inverted while te is low and
empty in test mode, and the currents of the two sides cancel on tei. Each attempt was sized with
the scratch bench at the sixteen crossings (extracted integrator).

1. lvt nfet, w = 7 um, l = 1.1 um: -0.366 to +0.373% (scratch bench). At w = 6 um it switched 37.5
   to 39 fF, and ss_1v62_85_low read 0.769% against 0.023% at ff_1v98_m40_low. The residual
   follows temperature (the PF branch) and supply (the gates). The count bench was not run
   on this attempt.
2. As 1 with the nfets of the four steering gates at INT3 three times wider (12 um) through a
   width parameter of steer: -0.427 to +0.268% (scratch bench). The supply term shrank, the
   temperature term stayed. The count bench was not run on this attempt.
3. As 2 with a regular-Vt stand-in, w = 7.35 um, l = 1.1 um. Its channel fills more when hot,
   41 to 42 fF switched at -40 C and 45 fF at 85 C at w = 7.3 um, which takes up part of the PF
   branch's rise. The scratch bench read -0.254 to +0.304% at w = 7.3 um and -0.489 to +0.053% at
   w = 8 um. At w = 7.35 um the count bench read -0.270% (ss_1v98_m40_low) to +0.286%
   (ss_1v62_85_low), count error 0.07 to 1.86%, swing 0.172 to 0.276 I_B, start 86 to 259 ns and
   osc_ratio 0.7230 to 0.7444 (``signoff sim signoff/crossings.toml count``, extracted
   integrator). The budget is met at every crossing with 0.014% to spare. The baseline run of
   the same command read 0.013 to 1.83%, 0.168 to 0.275 I_B, 85 to 255 ns and 0.7240 to 0.7462.

Every attempt adds 55 to 60 fF to the normal-mode node (the stand-in and the wider gates'
junctions), which the trim absorbs at tt: ac at tt read 79.86 MHz at code 17, 0.535 dB ripple
and 30.86 dB at 240 MHz with attempt 3, against 79.50 MHz at code 16, 0.535 dB and 30.82 dB
(``signoff sim signoff/robfilt.toml ac --corner tt``, extracted integrator). Where the trim runs
out of code it costs cutoff: the four 85 C, high-passive crossings fall by 0.6 to 0.7 MHz
(70.28 MHz at ss_1v62_85_high), and ss_1v62_85_low now trims at code 31 (the scratch bench's own trim).
Taking the stand-in's capacitance out of C3's MIM would avoid that, at the cost of some of the
lead's phase. The headroom row did not move (57.5 to 65.7 mV at the six 1.62 V crossings, both
runs). The PF branch's own share is much larger at the oscillation frequency: at 60 MHz, small
signal at the test-mode operating point, it adds 136 to 363 fF, so the 1 GHz figure says little
of what the oscillator sees.

The third attempt meets the budget, but it was not kept. Its stand-in adds to the parasitic share
of INT3's node, which already reads 47.2% against 50%, and it interacts with the candidates for
the parasitic share and the excess phase above. The shorter copies and cascodes of the parasitic
share's third attempt alone lowered the change to 1.66 to 1.72% at the locked corners (count,
schematic). thd, integ, tran, and count at the locked corners and with samples were not run on
this attempt. The three candidates are to be taken together in one revision of the cells. The
patch of the third attempt is kept with the attempts' records as mode_capacitance_3.patch.

Power-up against the operating point
------------------------------------

The tran bench first took each node's settled value from the node itself at 0.95 us, so a node
still drifting then read as settled. At slow_cold the three CMFB error nodes were still 3.5% above
their operating point at 0.95 us (0.817 V against 0.790 V), closing in with a time constant of
about 70 ns, while the bench read a power-up of 917 ns. The bench now takes every node's value
from an operating point of the same filter with the supply up, and searches up to 1.45 us, with
the common-mode step and the tones moved 0.5 us later. It reads 988.9 ns at slow_cold, and
1037.4 ns at ss_1v62_m40_low and 1027.0 ns at ss_1v98_m40_low against the 1000 ns row, the
other crossings 518 to 989 ns (``signoff sim signoff/robfilt.toml tran --samples 0`` and
``signoff sim signoff/crossings.toml tran`` at commit 448c0cc, extracted integrator). The hot
crossings did not move. The row at the two cold, low-passive crossings stands in signoff/pending
with no attempt made yet. A larger share of trim current at power-up, as in "Power-up with the
slower CMFB" above, is where an attempt would start.

One trim over temperature: the g_m loop without a bound
-------------------------------------------------------

The first g_m loop put the DAC and the lower replica's drain on VBP and mirrored the upper replica's
current onto it, with the replica cascodes on VBNC. At tt, 85 C, code 24 and at ss, high passives,
85 C, code 31 the operating point came out at 16.9 to 22.2 mA, with VBP near 0.8 V and both
replicas in triode (V_DS 0.49 V against 0.6 V of V_DSAT). A supply ramp reached the same state.
Once the replicas leave saturation their current difference at a fixed gate step shrinks with more
current, so the loop asks for still more and settles in a second state. A replica cascode gate from
a narrow diode kept the replicas saturated to higher current, but at ss, 85 C and 1.62 V the
copies cannot reach the asked g_m at any current (g_m flattens near 0.75 mS at 500 uA), and the loop
ran away again. The fix is a bound on I_B: a cascoded PMOS copy of I_B / 8 against a share of IREF,
whose excess is mirrored onto the mirror's input. The bound first sat at 256 uA, where the headroom
row at code 31 failed by up to 94 mV (the loop mirror's cascodes at ff, 85 C). At 128 uA the row holds
at every 1.62 V crossing, and the cutoff stops rising where the bound acts (doc/gm_reference.rst).

One trim over temperature: two-stage g_m loops
----------------------------------------------

With VBP as the summing node, the cascoded mirror onto VBP has to fit in one V_SG of the PMOS
sources. At ff, 1.62 V, 85 C its cascodes read -60 to -94 mV of margin. Two second stages that give
the summing node a level of its own were tried. With an NMOS stage (err driving a degenerated nfet
into a PMOS diode at VBP) err sat 0.2 to 0.4 V below the mirror's diode, and the mirror's current
error moved g_m R by +-5% between 1.62 and 1.98 V. A PMOS stage from VDD kept err level with the
diode and took the supply error to 0.4%, but the loop then read 21.6 dB of gain at DC and -26 to
-54 degrees of margin at 12 to 22 MHz (bias bench, tt), and a transient at tt, code 31 oscillated
at 7.2 MHz. A separate cascode gate for the mirror (a narrow diode at I_B / 8) traded the margin
of the diode's cascode at ff, 85 C (-12 mV) against that of the output at -40 C (48 mV).

The loop kept is single-stage again, with a self-cascoded mirror: each side's lower device shares
its cascode's gate and works in triode, so the diode side needs one V_SG and the output one V_DSAT
of the composite, which fits under VBP at every corner. The mirror then holds its two sides within
0.5%. Its DC gain is low (13 to 21 dB), so g_m R sits 8 to 20% above (N0 + code) / 10, a constant
part that the trim takes out.

One trim over temperature: the resistor's coefficient
-----------------------------------------------------

With g_m R held, the cutoff follows 1 / R. At tt the code trimmed at 27 C read +4.6% at -40 C and
-7.4% at 85 C, the cold side mostly the resistor's +0.514e-3 /K. A share of I_B in the DAC's step
lifts g_m with temperature, since at a held g_m I_B rises with temperature. I_B / 8 overcorrected
(-4.8% at -40 C), I_B / 16 gives +0.5% at -40 C at tt. The hot side stays low where the bound acts.

Limiter loop margin
-------------------

Above the bound the limiter's own loop holds the current. Its mirror at sixteen times gave 38 to
50 degrees at 15 to 19 MHz. Eight times gave 64 degrees but let I_B rise far enough over the bound
at ss, 1.62 V, -40 C, code 31 that the PF branch's reference cascode kept only 48.6 mV. Twelve
times keeps the PF branch at 54.6 mV, and a MIM on VBP lowers the limiter's crossover: with
7.2 pF the crossings read 44.6 to 60.0 degrees, with 9.8 pF the lowest is 48.8 degrees. A voltage
injection at the limiter's diode had shown a second crossing near 40 to 140 MHz; it read the ratio
of the two nodes' capacitances, and a current injection at the same place shows one crossing.
Note that the MIM model's mult parameter does not multiply the capacitance, so the MIM is drawn at
its full size.

Power-up at the cold crossings with the g_m loop
------------------------------------------------

With the g_m-loop bias the power-up reads 948.6 ns at ss_1v62_m40_low and 902.9 ns at
ss_1v98_m40_low, and 485.5 to 901.5 ns at the other crossings and at slow_cold (``signoff sim``
of the tran bench at commit 9ea2065, extracted integrator). The bias now settles within about
0.5 us of the ramp at every corner (bias bench), which takes the CMFB's tail inside the 1 us row.
No change was made for this row itself.


More g_m per current in the copies
----------------------------------

At the four 85 C, high-passive crossings the current bound holds I_B where the g_m loop asks for
more, and code 31 reaches only 70 to 72 MHz. A candidate raises g_m per current: the six output
copies and the loop's replica pair 1.5 times wider (w = 13.5 um, l = 1 um), so that both run
nearer moderate inversion at the same density (doc/attempts/cutoff_wider_copies.patch). It was
run with every cell as its schematic (``signoff sim signoff/crossings.toml ac headroom
--schematic`` and ``signoff sim signoff/robfilt.toml ac --schematic`` on a scratch copy). The
same runs of the present cells on their schematics read 71.97 to 73.49 MHz at code 31 at those
four crossings.

- The cutoff trims to 79.17 to 81.31 MHz at all sixteen crossings and to 79.48 to 80.21 MHz at
  the locked corners. The four hot, high-passive crossings trim at codes 27 and 28 with three or
  four codes to spare; ff_1v98_m40_high keeps four and every other crossing at least five.
- The largest code step grows to 4.55% (4.29% before on the same schematic runs).
- Headroom at code 31 fails at all six 1.62 V crossings. The limiter's reference cascode reads
  -70 mV where the bound no longer acts, because it leaves saturation when the limiter is off.
  INT1's CMFB trim sources read 33.2 mV at ss_1v62_85_low, where I_B sits at the bound.

Not kept, because it fails the headroom row. It was not run for THD, power, noise, excess phase,
the parasitic share or the count, and the layout was not redrawn for it. A keepable form would
retune the bound for the wider copies and take the limiter's cascode out of the headroom check
while the limiter is off. The cutoff, drift and trim_spare rows stay in signoff/pending.

The trim sources' margin follows from the copies alone being wider: at the diode's V_GS they carry
1.5 times their former share of I_B out of the next nodes, and the CMFB's trim pair makes up the
balance. Scaling every device on the nodes and on VBN by the same 1.5 (diodes, cross pair, CMFB
sense, the node replica and its shares) keeps those ratios, but at a held g_m I_B then falls to
about 0.67 times, and the THD at mid code, 0.522% at ff_1v98_m40_high now, would rise with the
square of the signal over I_B to about 1.2% against the 1% row, while the larger gates add to the
nodes' capacitance and take back part of the codes gained. That estimate is analysis only; the
scaled circuit was not run.

The current bound at 160 and 192 uA
-----------------------------------

The bound is the limiter's reference sink (xln and xlc in the bias); widening it from its present
fingers to nf = 20 and nf = 24 puts the bound near 160 and 192 uA. Both were run on scratch copies
of commit 79b0c23 (not in main's history, doc/ci_cost.rst; ``signoff sim signoff/crossings.toml ac
headroom``, extracted integrator).

- At 160 uA the four 85 C, high-passive crossings still trim at code 31, at 72.56 to 75.76 MHz, and
  headroom at code 31 fails at ss_1v62_m40_low (10.7 mV) and reads 40.3 to 42.4 mV at the ff,
  85 C crossings.
- At 192 uA ss_1v98_85_high and ff_1v98_85_high trim to 78.5 to 78.7 MHz, but ss_1v62_85_high and
  ff_1v62_85_high trim at codes 20 and 21 to only 72.5 to 72.8 MHz: above those codes the cutoff
  falls, because at 1.62 V the copies leave saturation and their g_m flattens with more current.
  Headroom reads -25.1 to 60.6 mV and fails at five crossings.

These are two values of the one parameter, not a new mechanism: at 1.62 V the self-cascoded copies
and their PMOS sources do not leave room for the current that 80 MHz needs at 85 C with high MIM,
whatever the bound. The bound stays at 128 uA.

Smaller integrating capacitors would ask less g_m at every corner instead. For the four hot,
high-passive crossings to trim at code 29 with code 31 still under the bound, code 31 would have to
reach 80 x 58 / 56 = 82.9 MHz at the g_m that gives 70.06 MHz now, so the node capacitance would
have to fall by at least 16%, and with the MIM at about 60% of the node at high passives, the MIMs
by about 27%. The cold crossings would then trim at 16% less g_m too; with g_m near I_B^0.6 their
I_B would fall by 22 to 29%, and the THD at mid code, which the model raises about as I_B^-2.4
near 50 to 60 uA (doc/thd_sweep.rst), would go from 0.522% at ff_1v98_m40_high to about 0.9 to
1.2% against the 1% row, while INT2's parasitic share, already over its budget, would grow. That
estimate is analysis only; no smaller capacitor was run.

The count against the cutoff at 27 C and 1.8 V
----------------------------------------------

``make trim-count`` at commit 2b8e8b2 (extracted integrator) reads the count's error at -1.14% at
ff_1v62_m40_low, outside the +-1% that the drift row's window sets aside for the tester's trim, and
-0.44 to +0.90% at tt and the other three corners. The same corners read -0.62 to +0.90% at 3b9688d
(a commit not in main's history, doc/ci_cost.rst), where TE rose 190 ns later. The cause is the
oscillator's frequency over the cutoff, 0.7303 to 0.7432 over the five corners, about +-0.9% around
K, with one count (0.53%) on top, so the corner that falls outside depends on where the count's
window meets the oscillation. No fix has been tried. The ratio follows the passive corner rather
than the process (0.7303 and 0.7315 at low passives, 0.7427 and 0.7432 at high, 0.7368 at tt); its
cause in the circuit was not run down. With the PF branch's matched damping units and K taken
again (commits 8dd8eac and 1fb1ca7), ``make trim-count`` at commit b81fad1 reads -0.95 to +0.996%,
inside +-1% with 0.004 points to spare at ff_1v62_m40_high, so the row left signoff/pending; no
change aimed at it, and its cause is still not run down.

The limiter bench under KLU
---------------------------

``make limiter`` at commit ce5a7ab (not in main's history, doc/ci_cost.rst) first stopped at
fast_hot, where ngspice's dc sweep of INT3's state failed near -0.3 V after gmin and source
stepping, and at slow_cold it gave a one-sided peak of 5202 I_B. The benches had moved to the KLU solver after the limiter was last run (commit
ac05c79), and this deck's DC servo on the common mode does not hold its solution under KLU at the
sweep's far end. The limiter bench now keeps ngspice's default solver, and at every corner and
crossing the transfer is symmetric to the five digits printed (``make limiter`` at commit 2b8e8b2).

The cutoff at 85 C and 1.62 V
-----------------------------

At 85 C and 1.62 V the cutoff after tuning missed 76 MHz not only at the high-passive crossings
but with typical passives at ss, ff and tt (75.47 to 75.86 MHz at code 31, and 73.69 to 73.94 MHz
at the code trimmed at 27 C), and with high passives at tt (70.32 MHz, 69.44 MHz after the trim),
on the ac and drift benches at those four conditions (commit 02181c0, extracted integrator). The
current bound held I_B near 128 uA where the g_m loop asked for more. A probe of the operating
point against the code on a scratch copy (schematic) showed why more current did not help: the
copies' margin to saturation was 246 to 311 mV at -40 C but only 29 to 48 mV at 85 C, because the
VBNC stack's wide weak-inversion diode carries a threshold that falls with heat while the copies'
V_DSAT rises, and VBX's long PMOS copy and the node replica's cascode left saturation as I_B rose.
Four attempts were run on scratch copies of commit 02181c0 (ac and headroom, and drift where it is
named, with ``signoff sim signoff/crossings.toml``, extracted integrator, other blocks schematic).

1. The bound alone at 200 uA (xln and xlc at 25 fingers). At 1.62 V the cutoff peaked at codes 13
   to 21 at 72.5 to 77.9 MHz and fell above them, and headroom at code 31 failed at five of the six
   crossings, down to -32.8 mV (the PF branch's reference cascode at ss_1v62_m40_low).
2. VBNC from a self-cascoded pair, the wide diode's gate moved onto VBNC so that VBNC would follow
   the overdrive. VBNC fell to about one threshold, the copies sat in triode at every corner
   (-250 to -390 mV of margin) and the cutoff read 2 to 5 MHz (probe, schematic). Not kept.
3. In the bias and the PF branch alone: VBNC from one long regular-Vt diode, VBX's PMOS fed from a diode of its own,
   the node replica's cascode and the PF branch's reference mirror wider, and the bound swept from
   160 to 224 uA with the VBNC diode from w = 1 to 1.25 um. With the diode at 1.1 um and the bound
   at 160 uA headroom held (57.3 to 82.5 mV) and the typical-passive conditions trimmed to 79.9 to
   80.4 MHz, but the 1.62 V high-passive crossings stopped at code 31 at 74.74 (ss), 76.75 (ff) and
   76.00 MHz (tt), with drift 74.16 MHz at ss_1v62_85_high. With the diode at 1 um, which gives the
   copies more drain voltage, every cutoff was met at 160 and 168 uA (76.66 and 77.22 MHz and up),
   but headroom fell to 30.7 and 19.5 mV, at the copy cascodes that land through the steering and
   at INT3's CMFB trim sources in test mode; at 168 and 176 uA with VBPC lowered for those trim
   sources the cutoff fell again (74.28 and 73.45 MHz at ss_1v62_85_high). Near 170 uA the
   integrator's own stacks ran out, not the bias. The whole sign-off run of the 1.1 um, 160 uA form
   also showed VBX's new PMOS raising the lone integrator's residual at slow_cold (46.3 dB, worst
   sample 37.2 dB), and the bias bench stopped at five 1.62 V, 85 C crossings, where at one of its
   codes neither the g_m loop nor the limiter had gain above one.
4. The circuit as it stands. Every nfet on the integrating nodes (diode, cross pair and its
   cascodes, copies and their cascodes, CMFB sense) is 1.2 times wider, with every replica of
   them in the bias, PF branch, replica and slicer, so a held g_m needs 1/1.2 of the current at a
   lower overdrive. The MIMs shrink to 21.5 and 14 um for the added gate capacitance, which keeps
   the typical trim at code 14, and the triode leads narrow to 270 and 72 um to keep their phase
   (integ reads +0.28 to +0.43 degrees at the locked corners). From the third attempt it keeps the
   regular-Vt VBNC diode (w = 1.25 um), the node replica's cascode (348 um), VBPC's diode at
   4.2 um and the bound near 160 uA, but not VBX's PMOS or the wider PF mirror. The cross pair is
   4.4% wider than the diode, which put the lone integrator's residual at 0.51% at slow_cold and
   0.01% at fast_hot; the scaled nodes alone had read 1.08% and 0.52%. The limiter's mirror is
   nine times rather than twelve, because at twelve its loop read 40.1 degrees at
   ss_1v62_m40_low. The bias bench now reads a code at which neither loop reaches unity gain as
   one without a crossing (code 16 at the three 85 C, 1.62 V, typical-passive crossings).

The figures of the kept circuit are in the datasheet (the sign-off runs in a clean clone of commit
66613b4). Its costs: THD at mid code rises with the lower I_B, to 0.847% at ff_1v98_m40_high; the
lowest of the eight slow_cold mismatch samples of the integrator's gain reads 36.54 dB, against
40.08 dB before, and ``make mismatch`` at commit f5072ca has 2 of 100 samples below 36 dB (worst
34.1 dB), against none before; and INT2's parasitic share rises from 62.3 to 70.4% at tt. The
mid-code I_B floor, the gain yield and the parasitic share stand in signoff/pending.

The oscillator at the lowest codes
----------------------------------

At ss, -40 C, high passives, codes 0 and 1 the test-mode oscillator did not start at 1.98 V (0.03
and 0.13 mV left in the settled window, the count 97.9 and 70.9% low) and at 1.62 V it crept to
7.4 and 9.1 mV in 2.6 and 1.9 us, with the count 16.7% low at code 0 (``signoff sim
signoff/crossings.toml count --at code=0,1`` at commit 0832748, whose circuit is that of commit
bb1ca9b, extracted integrator). The count bench had run only at the trimmed codes, codes 5 to 24.
The PF branch's operating point at ss, 1.98 V, -40 C, code 0 (a scratch copy of
tests/cases/pf_branch_tb.sp with an ac analysis, bias and PF branch schematic, not kept) showed
the cause: the pair and the crossed damping both ran in weak
inversion, where the pair's gain over the excess diode is only the ratio of their slope factors,
1.25, and the 3.35 um damping mirrors carried 2.50 times the 1.5 um diode's current (2.12 at
ss, 1.62 V, 85 C, code 31). The pair's 2.59 and the damping's 2.50, in the diode's g_m, left a
small-signal negative conductance of 0.038 of the copy's g_m (0.088 at 1.62 V), too little for
the loss of the INT2/INT3 loop in test mode there.

Four attempts were run with count (signoff sim of both configurations, extracted integrator) on
scratch copies of commit 0832748, and the scratch testbench above (schematic) read the PF
branch's small-signal conductance at 30 and 57 MHz and its describing-function zero at six
conditions.

1. The tail mirror 1.4 times wider (xmt and xmtc at 7 and 28 fingers). Codes 0 and 1 started in
   247 to 256 ns with count errors of 0.95 to 2.44%, but at tt the swing rose to 0.62 I_B and the
   oscillator ratio fell by 2.8%, so the count error read 2.90% there and 2.22 to 3.81% over the
   four samples. Not kept.
2. The damping mirrors at 2.35 um. Codes 0 and 1 started in 264 to 301 ns (count error 0.62 to
   1.40%), with the same swing at tt (0.61 I_B) and count errors of 3.42% (samples 2.59 to 2.86%).
   Both first attempts move the balance of pair and damping beyond the clip, where only one side's
   damping keeps rising, so the swing runs away. Not kept.
3. On the limiter testbench alone: a stack of two lvt diodes under a regular-Vt pair, which
   doubles the pair's gain at any inversion. The small-signal conductance rose to 1.5 to 2 of the
   copy's g_m and the describing-function zero to 0.33 I_B at tt, and at the hot top codes the
   testbench found no balance within its sweep. Not run further.
4. The damping mirrors and the excess diode as one unit (0.75/0.5: diode two units, each mirror
   four) and the tail under l=2 at nine tenths of its diode. The describing-function zero held at
   0.20 to 0.26 I_B on the testbench, but codes 0 and 1 reached 90% of their swing in 935 to
   1057 ns, and one tt sample in 828 ns, against 800: after TE's kick the state stayed below 3% of
   its swing from 200 to 400 ns before it grew, which fits the tail's four times larger gates
   charging from the tail diode's 10 uA. Not kept.

The circuit keeps the fourth attempt's units at the tail's former length (l = 1, nine fingers of
the diode's ten) with a 16 um damping switch, whose drop had degenerated the mirrors at the hot
top codes. The mirror ratio reads 1.93 to 1.96 from -40 C at code 0 to 85 C at code 31 on the
scratch testbench (schematic), the small-signal conductance 0.22 to 0.26 of the copy's g_m at ss,
-40 C, code 0 and 0.50 at tt. The tail still reads 0.77 of its diode at -40 C and 0.84 at 85 C
through its low drain voltage, so at three 85 C crossings the swing reads 0.300 to 0.315 I_B,
above the architecture's 0.3 (count in the signoff runs at commit 1fb1ca7, extracted integrator;
signoff/pending, osc_amplitude). Its figures are in the datasheet.

Two faults of the project's own tools came up on the way. The count bench took the start as the
first time the state passed 90% of its settled swing, so where TE's kick was larger than the
swing and died away before the oscillation built, it read 0.7 ns (ss_1v62_m40_high, code 0, on
the circuit of commit bb1ca9b) against 2633 ns for the oscillation itself; the start is now taken
from the last half period whose peak falls short of 90%. And ``make trim-count`` stopped once
the count bench had rows at codes 0 and 1, because signoff sim runs them beside the trimmed runs
and the page took them for second runs of a corner; the page now leaves out runs whose header
sets the code.
