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
4, away from the signal rows, with its top plate on icm and its bottom plate on vdd. A substrate
tie in diffusion and local interconnect crosses the NMOS ring between the copies and their
cascodes, because the copy cascodes would otherwise lie more than 15 um from a tap.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row, bottom to top
     - Contents
   * - diode and cross
     - Eight l = 2 um fingers, each at its own schematic width (diode 8 um, cross 8.3 um), in the
       order xn xp dp dn dp dn xn xp between two dummies. P and N are mirrored about the centre and
       the gates alternate between inp and inn. The cross cascodes (nf = 4) sit at the row ends.
   * - copies
     - m3p m2n m1p sensp sensn m1n m2p m3n, mirrored about the same centre, each side's copies on
       its own gate track.
   * - copy cascodes
     - Above their copies, each source stripe joined straight to its copy's drain on metal 1.
   * - PMOS sources
     - sp sn sn tp tn sp sp sn between two dummies. The four devices of each node share the
       centroid of the row, and the two trimmed devices (gates on cmg) are in the middle.
   * - PMOS cascodes and mirror
     - mpd, the P and N cascodes (nf = 8) and mpe, with the gates above.

Dummies have gate, source and drain on their rail, so LVS drops them. Horizontal tracks are on
metal 2, and the nets that cross rows (inp, inn, vbnc, cms, sp, sn) run on metal 3 spines outside
the rings. Gate straps are metal 1. Where two rows share a gate channel, the lower row's tracks lie
below the upper row's, so no two straps cross.

Ports
-----

Every port is labelled in the top cell: vss and vdd on their rails' metal 2 tracks, inp, inn and
vbnc on their metal 3 spines, o1p to o3n on metal 1 at the copy cascode drains, and vbp, vbpc, icm
and cmg on metal 2.

Extraction
----------

The integrating nodes carry about 56 fF of wiring each (to the substrate, the PMOS cascode
sources, vbnc and the other node), against the 15 fF that the schematic estimated, and the copy
cascode sources about 5.3 fF against 3 fF. The trim absorbs the extra node capacitance with a code
two or three steps higher. The table compares the schematic before the layout (wire loads
included) with the filter on the extracted integrator, from
`signoff sim signoff/robfilt.toml ac integ --samples 0` at each corner.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, schematic
     - tt, extracted
     - slow_cold, schematic
     - slow_cold, extracted
     - fast_hot, schematic
     - fast_hot, extracted
   * - Trim code
     - 13
     - 15
     - 7
     - 8
     - 18
     - 21
   * - Cutoff (MHz)
     - 79.79
     - 80.23
     - 80.42
     - 80.52
     - 79.68
     - 80.15
   * - Ripple (dB)
     - 0.643
     - 0.640
     - 0.514
     - 0.500
     - 0.727
     - 0.705
   * - Attenuation at 240 MHz (dB)
     - 31.40
     - 31.23
     - 30.64
     - 30.67
     - 31.48
     - 31.24
   * - Excess phase at 80 MHz (deg)
     - 0.388
     - 0.399
     - -0.214
     - -0.179
     - 0.873
     - 0.868
   * - Integrator DC gain (dB)
     - 58.05
     - 53.31
     - 47.97
     - 48.86
     - 38.09
     - 36.69
   * - Parasitic share of INT3's node (%)
     - 41.6
     - 42.8
     - 45.8
     - 46.8
     - 37.0
     - 38.5
   * - CMFB phase margin (deg)
     - 66.2
     - 65.6
     - 73.6
     - 73.1
     - 62.7
     - 62.1

The lone drawn integrator, biased by kit transistors from bench current sources at I_B = 90 uA
(benches/integ_block.sp), gives a DC current gain of 45.7 dB at tt, 64.9 dB at slow_cold and
37.0 dB at fast_hot on the extracted netlist. Only slow_cold is judged, against the
specification's 36 dB.

Layout fault
------------

tests/faults/layout_cross_own_side.patch straps the gates of both P-side cross fingers to the inp
gate track instead of inn. LVS in signoff/integrator.toml reports the misplaced gates.
