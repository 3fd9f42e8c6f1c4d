Integrator layout
=================

One integrator with its CMFB is drawn by layout/integrator.tcl, a Magic script that places the
sky130A device generators (sky130::DEVICE_defaults, _convert, _check and the drawing procedure)
and joins them with rectangles whose positions follow from the device sizes at the top of the
script. `make layout` writes build/gds/integrator.gds, and `make layout-png` draws
doc/integrator_layout.png from it. The GDS is never committed. Every run of signoff/robfilt.toml
and signoff/crossings.toml simulates the extracted netlist (capacitance only) in place of the
schematic, and signoff/integrator.toml checks the cell alone.

.. image:: integrator_layout.png
   :width: 60%

Floorplan
---------

The NMOS rows sit inside a substrate ring and the PMOS rows inside an n-well ring, both tied to
their rails on metal 1. The error capacitor is placed to the right of the PMOS rows on metal 3 and
4, away from the signal rows, with its top plate on icm and its bottom plate on vdd. Both rings are
also crossed by a tie in diffusion and local interconnect. The substrate tie runs between the copies
and their cascodes, and the well tie between the PMOS sources and their cascodes, because the middle
of those rows would otherwise lie more than 15 um from a tap (LU.3).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row, bottom to top
     - Contents
   * - diode and cross
     - Eight l = 2 um fingers, each at its own schematic width (diode 7.2 um, cross 7.515 um), in the
       order xn xp dp dn dp dn xn xp between two dummies. P and N are mirrored about the centre and
       the gates alternate between inp and inn. The cross cascodes (w = 57.6 um, nf = 6) sit at the row ends
       with their gates on vbx.
   * - copies
     - m3p m2n m1p sensp sensn m1n m2p m3n, mirrored about the same centre, each side's copies on
       its own gate track. The sense copies have the diode's length (l = 2 um).
   * - copy cascodes
     - Above their copies (w = 9.6 um, l = 0.2 um), each source stripe joined straight to its copy's
       drain on metal 1.
   * - PMOS sources
     - sp sn sn tp tn sp sp sn between two dummies, all in 24 um fingers. The fixed devices have
       three fingers (72 um) and the trimmed ones four (96 um). The halves are mirrored stripe by
       stripe about the centre, and the two trimmed devices (gates on cmg) are in the middle.
   * - PMOS cascodes and mirror
     - mpd (two 6 um fingers), the P and N cascodes (384 um in sixteen 24 um fingers) and mpe (one
       6 um finger), with the gates above.

The schematic gives the PMOS devices as single wide devices (the cascodes with nf = 8). They are
drawn with more, shorter fingers to keep the PMOS rows about as wide as the NMOS rows. Netgen
merges the parallel fingers, so LVS compares the summed widths.

Dummies have gate, source and drain on their rail, so LVS drops them. Horizontal tracks are on
metal 2, and the nets that cross rows (inp, inn, cms, sp, sn) run on metal 3 spines outside
the rings. Gate straps are metal 1. Where two rows share a gate channel, the lower row's tracks lie
below the upper row's, so no two straps cross.

Ports
-----

Every port is labelled in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Port
     - Label
   * - vss, vdd
     - Metal 2, on the rail tracks of the diode row and the PMOS source row
   * - inp, inn
     - Metal 3, on their spines
   * - o1p to o3n
     - Metal 1, at the copy cascode drains
   * - vbp, cmg
     - Metal 2, on the gate tracks below the PMOS sources
   * - vbpc, icm
     - Metal 2, on the cascode gate track and the mirror output track
   * - vbnc
     - Metal 2, on the copy cascode gate track
   * - vbx
     - Metal 2, on the cross cascode gate track

Extraction
----------

The integrating nodes carry about 93 fF of wiring each, against the 15 fF that the schematic
estimated. Most of it sits in the PMOS cascodes, between the drain stripes and the source stripes
(about 30 fF to sp or sn) and the gate (about 18 fF to vbpc), so it grows with the cascode width
and not with the routing. The rest goes to the substrate (20 fF), the cross drain (5 fF) and the
other node (3.6 fF). The copy cascode sources carry 3.8 to 4.0 fF against 3 fF. These wiring
figures were read from an earlier extraction, with 32 um cross cascodes and nfets 1/1.2 as wide on
the nodes; they have not been read again since. The table gives the filter on the extracted
integrator (the drawing as it stands) from the whole sign-off run of signoff/robfilt.toml in a
clean clone of commit 66613b4.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Trim code
     - 14
     - 22
     - 6
   * - Integrator DC gain (dB)
     - 59.01
     - 45.79
     - 76.86
   * - Excess phase at 80 MHz (deg)
     - 0.307
     - 0.277
     - 0.428
   * - Parasitic share of INT3's node (%)
     - 49.0
     - 52.6
     - 45.4
   * - CMFB phase margin (deg)
     - 66.1
     - 72.5
     - 61.6

At tt the ac bench reads 80.03 MHz at code 14, 0.600 dB of ripple and 30.74 dB at 240 MHz.

The lone drawn integrator, biased by kit transistors from bench current sources at I_B = 90 uA
(benches/integ_block.sp), gave a DC current gain of 43.4 dB at tt, 41.1 dB at slow_cold and
43.2 dB at fast_hot on the extracted netlist with 32 um cross cascodes and the narrower nodes, and
gives 43.00 dB at slow_cold as drawn now (signoff run signoff/integrator.toml at commit f5072ca). Only slow_cold
is judged, against the specification's 36 dB. The bench builds every bias the way bias_dac does, scaled to its own I_B.
The PMOS source replica is a plain 106 um diode, VBNC a long regular-Vt diode, and vbx is the node replica taken down by an LVT
follower and back up by a regular-VT diode fed from a long PMOS copy.

Layout fault
------------

tests/faults/layout_cross_own_side.patch straps the gates of both P-side cross fingers to the inp
gate track instead of inn. LVS in signoff/integrator.toml reports the misplaced gates.
