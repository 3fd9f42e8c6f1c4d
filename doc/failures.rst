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
