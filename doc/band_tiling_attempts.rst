=======================
Band tiling attempts
=======================

1 Result
========

The band tiling does not close yet at the five locked corners with the stated error band of 3 % on
the total tank inductance and an inductor Q from 8 to 15. The best tank found (L = 1.77 nH, 158
varactor devices a side at a coupling ratio of 10, an LSB of one 200 fF unit) has a worst band of
1.057 steps at ff_cold, against the 1.1 required, and its span misses 2.400 GHz by 3.3 MHz at ff_cold
and 2.4835 GHz by 6.6 MHz at ss_hot. The same cells close for an inductance band of 2 %
(doc/band_tiling.rst, section 5).
These figures come from ``make tiling`` (``signoff run signoff/primitives.toml`` and
``signoff run signoff/primitives_crossings.toml`` on the extracted cells, then flow/capacitance.py
and flow/tiling.py).
The coverage rows of the VCO therefore stay open in signoff/pending with these figures. Nothing in
the specification was changed.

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
     - ``make tiling`` as committed
     - L = 1.77 nH, 158 devices a side
     - 1.057 (ff_cold)
     - -3.3 MHz and -6.6 MHz

Attempt 1 closed on schematic capacitances and was not taken, because the coverage rows are judged
after extraction. Raising the coupling ratio up to 30 on the attempt 4 capacitances does not close
either (doc/band_tiling.rst, section 4, variant B).

3 Analysis
==========

Extraction removes about a third of the tuning range of the varactor. The change from VTUNE = 0 V to
1.08 V of varactor_array_n16 falls from 7.6 % (schematic) to 5.2 % at tt and from 6.3 % to 4.1 % at
ff_cold (attempt 3), because each device carried about 6.7 fF of base-node wiring beside its
18.6 fF junction (extraction of varactor_array_n8). Attempt 4 recovered less than a tenth of
that loss. An extraction of one bare npn13G2 PCell (Nx = 4), scaled to Nx = 10, puts about half
of the wiring inside the PCell. The off state of the bank unit rises from
11.9 fF to 20.9 fF, mostly through the coupling of the switch's own source and drain strips, which
lowers the unit's on/off ratio from 8.4 to 4.9. Both losses narrow the band that each code covers,
while the corner spread of the whole tank stays the same, so the 3 % inductance band no longer fits.

The attempts do not show the rows out of reach. The following changes are not tried yet.

.. list-table::
   :header-rows: 1

   * - Change
     - Expected effect
   * - Varactor layout with less base-node metal still (emitter tie at the bar ends only)
     - Recovers part of the base-node wiring outside the PCell
   * - Base bias of the varactor at about 0.3 V (architecture document, section 2.4)
     - More change a device, with a loss of Q at signal peaks that the sizing code must weigh
   * - Bank switch drawn with a wider source and drain pitch than the PCell gives
     - Lower off-state coupling, higher on/off ratio
   * - A narrower stated inductance band, once the spiral model and the lead inductance are checked
       against a second calculation
     - The tiling closes at 2 %

4 Crossings
===========

With the tank of attempt 4, the crossing ff_wcs_cold (ff transistors, wcs passives, -40 C) leaves
a gap between bands (worst width/step 0.858) and its span does not reach either ISM edge. It is an
open item in signoff/pending. The other five crossings close.
