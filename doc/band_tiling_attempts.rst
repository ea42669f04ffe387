=======================
Band tiling attempts
=======================

1 Result
========

The band tiling closes at the five locked corners with the stated error band of 3 % on the total
tank inductance and an inductor Q from 8 to 15, on the extracted cells with the varactor's bases
biased from VB (attempt 5). The chosen tank (L = 2.05 nH with 44 pH of leads, 126 varactor devices
a side at a coupling ratio of 10, an LSB of one 200 fF unit) has a worst band of 1.360 steps at
ff_cold against the 1.1 required, and its span passes 2.400 GHz by 26.8 MHz at ff_cold and
2.4835 GHz by 27.1 MHz at ss_hot. All six crossings close with the same tank, the narrowest being
ff_wcs_cold at 1.103 steps.
These figures come from ``make tiling`` (``signoff run signoff/primitives.toml`` and
``signoff run signoff/primitives_crossings.toml`` on the extracted cells, then flow/capacitance.py
and flow/tiling.py) with the large-signal table of ``make large-signal``, all of 2026-12-25.
The coverage rows of the VCO stay open in signoff/pending until the VCO is drawn; the cover bench
measures them on the pre-layout view (section 5). Nothing in the specification was changed.

The closure at the crossings above is the 2.05 nH tank's: the VCO no longer uses it. The VCO's tank
(attempt 8: 2.34 nH, 112 varactor devices a side) was tiled at the five locked corners only
(doc/band_tiling.rst, section 6), and it fails the crossing of ff transistors with wcs passives at
-40 C. There, on the pre-layout view with VTUNE held at the pin by a source, codes 4 and 5 do not
overlap at 1.08 V, so part of the ISM band between them is reached by no code, and at 1.2 V they
only touch: one 200 fF bank step with the MIM at wcs equals the varactor's tuning range with the HBT
junctions at bcs and cold, where that range is smallest. The cover bench runs the five locked
corners only and signoff/vco_crossings.toml is not written, so no bench of CI holds this case; it is
an open row of signoff/pending.

2 Attempts
==========

The attempts below were made in turn. Each used the search of flow/tiling.py over L from 1.5 nH to
3.0 nH, 60 to 400 devices a side, both bank units and an LSB of one to three units, at the five
locked corners with the 3 % band and Q from 8 to 15.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Capacitances from
     - Best tank
     - Worst width/step
     - Margins at 2.400 and 2.4835 GHz
   * - 1
     - First sizes of the cells, bank switch of 40 um and 80 um, pull-ups of 52 kohm
     - ``signoff sim signoff/primitives_crossings.toml BENCH --schematic`` at each corner
     - L = 1.97 nH, 198 devices a side
     - 1.204 (ff_cold)
     - 9.7 MHz and 8.5 MHz, closes
   * - 2
     - The extracted cells, with the first floor plan of the bank unit (extracted Coff of
       20.6 fF and on-state Q of 22.7 for the 200 fF unit at tt)
     - ``signoff run`` of both configurations, first bank floor plan
     - L = 1.74 nH, 156 devices a side
     - 1.040 (ff_cold)
     - -5.6 MHz and -5.5 MHz
   * - 3
     - Bank unit redrawn with wide A and B combs from opposite sides (on-state Q of 35.6 and
       33.9 at tt; Coff unchanged at 20.9 fF and 36.8 fF)
     - ``signoff run`` of both configurations, varactor layout of attempt 2
     - L = 1.74 nH, 156 devices a side
     - 1.043 (ff_cold)
     - -5.2 MHz and -6.7 MHz
   * - 4
     - Varactor layout with 0.8 um between the VTUNE straps and the base plates (0.25 um before),
       which raises the change of varactor_array_n16 at ff_cold from 4.1 % to 4.3 %
     - ``make tiling`` on the cells of attempt 4
     - L = 1.77 nH, 158 devices a side
     - 1.057 (ff_cold)
     - -3.3 MHz and -6.6 MHz
   * - 5
     - Bases biased from VB by varactor_bias_r1k5 (0.349 V at ff_cold, 0.282 V at ss_hot), in
       varactor_array_vb_n16, with the large-signal C at 1.2 Vpp at ss_hot and ff_hot and 44 pH
       of leads in the total inductance
     - ``make large-signal`` and ``make tiling`` as committed
     - L = 2.05 nH, 126 devices a side
     - 1.360 (ff_cold)
     - 26.8 MHz and 27.1 MHz, closes

Attempt 1 closed on schematic capacitances and was not taken, because the coverage rows are judged
after extraction. Raising the coupling ratio up to 30 on the attempt 4 capacitances does not close
either (doc/band_tiling.rst, section 4, variant B).

3 Analysis
==========

The bias of attempt 5 raises the change of the extracted array from VTUNE = 0 V to 1.08 V from
4.3 % to 6.5 % at ff_cold (varactor_array_n16 against varactor_array_vb_n16), because the junction
works 0.35 V further forward, where its capacitance moves faster with voltage. At the hot corners
the change doubles (15.1 % at ss_hot), and the large-signal runs show the cost there: at 1.2 Vpp and
VTUNE = 0 V the bases of the n8 array settle near 0 V within a few nanoseconds, its C falls by
6.2 % and its Q from 81 to 46 at ss_hot. The tiling takes that C, which moves the low edge of the
hot corners up by 41 MHz (ff_hot) and 46 MHz (ss_hot), and their low margins stay at 47.5 MHz and
221.5 MHz. The narrowest corner
stays ff_cold, where the design review found no conduction.

The analysis of attempts 2 to 4 follows.

Extraction removes about a third of the tuning range of the varactor. The change from VTUNE = 0 V to
1.08 V of varactor_array_n16 falls from 7.6 % (schematic) to 5.2 % at tt and from 6.3 % to 4.1 % at
ff_cold (attempt 3), because each device carried about 6.7 fF of base-node wiring beside its
18.6 fF junction (extraction of varactor_array_n8). Attempt 4 recovered less than a tenth of
that loss. An extraction of one bare npn13G2 PCell (Nx = 4), scaled to Nx = 10, puts about half
of the wiring inside the PCell. The off state of the bank unit rises from
11.9 fF to 20.9 fF, mostly through the coupling of the switch's own source and drain strips, which
lowers the unit's on/off ratio from 8.4 to 4.9. Both losses narrow the band that each code covers,
while the corner spread of the whole tank stays the same, so the 3 % inductance band no longer fits.

Of the changes that were left to try after attempt 4, the base bias is made. The others
(less base-node metal, a bank switch of wider pitch, a narrower inductance band) stay available as
margin.

4 Crossings
===========

With the tank of attempt 4, the crossing ff_wcs_cold (ff transistors, wcs passives, -40 C) left a
gap between bands (worst width/step 0.858). With the tank of attempt 5 every crossing closes, and
ff_wcs_cold is the narrowest at 1.103 steps, with 106.4 MHz and 171.6 MHz of span margin.
No large-signal run was made at the hot crossings, which take the small-signal capacitance.

5 The cover bench on the pre-layout view
========================================

The tiling is a small-signal estimate on the extracted cells. The cover bench
(benches/vco_cover.py) runs the oscillator itself on the pre-layout view: the schematic's
hierarchy with the extracted netlists of the five primitives, the spiral's model netlist and
100 fF of wiring estimate on each tank node (doc/vco_cover.rst). Three attempts were made on it.
The rule of architecture section 2.4.2 asks that the bench clear each ISM edge by at least 1 %
(about 24 MHz) at the five locked corners before the layout of vco_core is started, and that the
tiling close with the bench's factors, the 3 % band on L and the same margin.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Run
     - Result
   * - 6
     - Nothing: the tank of attempt 5 (L = 2.05 nH with the spiral of 2 turns of 10 um at 2 um,
       inner 237.55 um, on the model with the TopMetal1 shunt), on the pre-layout view
     - The cover bench through ``signoff sim`` at the five corners, the first form of its chain
       (each side ended at the first code past the edge)
     - At ff_cold the lowest point, code 7 at vtune_lo, runs at 2.4455 GHz: the low ISM edge is
       missed by 45.5 MHz and no band holds 2.44175 GHz, so the span is not a number. The
       transients run 2.3 % to 2.7 % above their AC resonance. ss_cold passes 2.400 GHz by only
       4.0 MHz at code 4 (a higher code was not run). The other corners pass both edges.
   * - 7
     - The total inductance raised from 2.05 nH to 2.19 nH, so that every band moves down by
       about 3.3 %: the sizing code's spiral of 2 turns of 8 um at 2 um, inner 245.18 um
       (2.146 nH by the model, Q 8.90 at 125 C), IBIAS 250 uA
     - ``signoff run signoff/vco.toml`` of 2026-12-25 (the cover bench's tables of that run made
       the first doc/vco_cover_points.csv)
     - Both edges are cleared by at least 1 % at the five corners (doc/vco_cover.rst). The low
       edge is closest at ff_cold, code 7 at vtune_lo, 2.3648 GHz (35.2 MHz, 1.47 %), the last
       code; the high edge at ss_hot, code 0 at vtune_hi, 2.5930 GHz (109.5 MHz). The
       transients run 2.4 % to 3.0 % above their AC resonance at the chain ends.
   * - 8
     - The tank that the tiling chooses with the cover bench's factors of attempt 7, the 1 %
       margin and whole cells: 112 varactor devices a side (8 cells), 2.34 nH, the spiral of
       2 turns of 8 um at 2 um, inner 259.12 um, in an outline of 90000 um2
     - ``signoff run signoff/vco.toml`` (doc/vco_cover.rst)
     - Both edges are cleared by at least 1 % at the five corners (doc/vco_cover.rst): the low
       edge is closest at ff_cold, code 7 at vtune_lo, 2.3746 GHz (25.4 MHz, 1.06 %), the last
       code; the high edge at ss_cold, 2.5836 GHz (100.1 MHz). The tiling closed again with the
       factors measured on this tank keeps 32.6 MHz at the low edge (ff_cold) and 41.8 MHz at
       the high edge (ss_hot) over the 3 % band on L, and a width/step of 1.142 at worst
       (ff_hot) (doc/band_tiling.rst, section 6).

The whole band moves with 1 / sqrt(L), and the bank and varactor keep their share of the tank,
so the raise of L changes no band's width over its step. The high edge had about 4 % to spare at
ss_hot, so it takes the shift. The tiling was then closed again for attempt 7 with the cover
bench's factor at each point, interpolated over the codes. At the nominal inductance it kept the
1 % margin at every corner, but over the 3 % band on L and Q from 8 to 15 it did not: the high
edge kept 18.7 MHz at ss_cold and 4.7 MHz at ss_hot against 24.8 MHz, while the low edge kept
42.5 MHz at ff_cold, so the span was about 1.6 MHz short of both margins at once and no L alone
could close it with 126 devices a side.

Attempt 8 lets the tiling's search choose the tank with those factors, the 1 % margin and whole
varactor cells of 14 devices (doc/band_tiling.rst, section 6): fewer varactor devices leave the
bank a larger share of the tank, so the eight bands together reach further, while each band stays
over 1.1 of its step. The search's best is 112 devices a side (8 cells) at 2.34 nH, which keeps
34.0 MHz at the low edge (ff_cold) and 41.5 MHz at the high edge (ss_hot) over the band on L and
Q, and width/step of 1.171 at worst (ff_hot). 126 devices at their best L (2.16 nH) keep only
21.9 MHz at the high edge, and 140 devices 10.2 MHz at the low edge. The spiral for 2.296 nH
needs an outline of 90000 um2 (2 turns of 8 um at 2 um, inner 259.12 um, Q 8.91 at 125 C); at
80000 um2 only 6 um traces reach it, with Q 7.21.
The spiral of attempt 7 showed a fault of the spiral generator: at a space of 2 um and widths of
8 um and 12 um, the crossing's bar, rounded to the grid, came 2.4 nm inside TopMetal2's 2 um
(TM2.b) of the far via pad. The generator now keeps that pad clear by the kit's least space
(tests/test_spiral_layout.py, test_crossing_keeps_topmetal2_space); the other spiral cells are
unchanged to the last shape.
