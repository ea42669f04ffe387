=============
Design review
=============

1 Purpose
=========

This document lists the failure cases found in the design reviews of the lcosc primitives and the
2.4 GHz VCO, with the severity of each, the fix adopted in the design and the test or run that
covers it.

Findings R1 to R8 and M1 to M10 come from the review of the architecture document, made before any
design work. Findings S1, S2, L1 and L2 come from a second review, P1 and P2 from the spiral library and V1 to V4
from the review of the varactor base bias. A serious finding would break a binding
row, the sign-off or the CI budget if it were left as found. A minor finding has a local fix, or it
is accepted and recorded.

The cover of a finding is either a test or run that exists now, or the step of the work order (the
architecture document, section 12) that will build it. Each item that is not built yet is also a row
of ``signoff/pending`` under the key prefix ``lcosc:``.

Steps 1 and 2 build the primitive cells and the band tiling table, step 3 the spiral library, and
steps 5 and 6 the VCO schematic and layout. Step 7 adds mismatch, the remaining faults and pushing
in both directions, and step 8 adds phase noise.

Findings R6, M1, M5 and M6 are covered, in full or in part, by the first step, R1 and R2 by the
second, and S2 in part by the spiral model. All others wait for the steps named in their rows.

2 Serious findings
==================

The findings that would break a binding row, the sign-off or the CI budget are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Coverage with the first VTUNE window
     - Over the first window of 0.20 V to 0.88 V one npn13G2 (Nx = 10) moves only from 18.17 fF to
       17.26 fF (5 %). Behind a coupling capacitor of five times the varactor a band tunes by about
       1 %, and eight bands reach 7 % to 8 % against the 14.4 % that the ISM band and the corner
       shift need. The bands then leave gaps of about 17 MHz, or the chain misses the band at ss_hot
       and ff_cold.
     - Serious
     - The VTUNE window is 0 V to 1.08 V (about 8 % per device) and was set before the limits were
       locked. The coupling capacitor is at least ten times the varactor. The sizing code prints the
       band tiling table (band width at least 1.1 times the step at the five corners and the
       crossings), and the VCO layout starts only when it closes. After three recorded attempts that
       fail, the coverage rows are recorded as out of reach with the analysis. A first estimate
       closes with about 50 MHz of margin at both edges (the architecture document, section 2.4).
     - Band tiling table (doc/band_tiling.rst, written by flow/tiling.py from the extracted cells
       at the five corners and six crossings) and its tests (tests/test_sizing.py,
       tests/test_tiling_doc.py); the crossings close there for the 2.05 nH tank of attempt 5
       only, and the VCO's tank was tiled at the five locked corners. Cover bench on the
       pre-layout view at the five locked corners (doc/vco_cover.rst). Open: the VCO's tank fails
       the crossing of ff transistors with wcs passives at -40 C, where codes 4 and 5 leave part
       of the ISM band reached by no code at 1.08 V and only touch at 1.2 V (signoff/pending).
   * - R2 Varactor change across corners
     - Temperature adds to the junction corner. The change per device over the window is 0.91 fF at
       tt, but 0.68 fF at ff_cold and 1.34 fF at ss_hot. A band sized to meet its step at tt covers
       only 0.84 of it at ff_cold.
     - Serious
     - The tiling table takes C(V) from the kit models at the temperature of each corner. The step
       is sized against the band width at ff_cold.
     - Bank unit and varactor array rows at the five corners (signoff/primitives.toml), whose
       extracted C(V) at each corner feeds the tiling table. The array's C is compared with one kit
       device times the count (tests/test_hand.py). Cover bench at ff_cold (step 5).
   * - R3 Spiral LVS and model pins
     - The kit LVS deck reads TopMetal2 and TopMetal1 inside IND as one core that must touch LB and
       LC. A Metal5 underpass cuts that core, and either no inductor is extracted or nr_r and d come
       out wrong (108 um instead of 132 um for three turns). A three-pin subcircuit without
       parameters cannot stand in for the kit inductor3 (pins LA LC LB B, sizes w, s, d and nr_r),
       and ngspice stops with 'Mismatch: 0 formal but 4 actual params'.
     - Serious
     - Crossings run in TopMetal1 with the shunt broken at each crossing, as in the kit inductor3.
       The model subcircuit carries the kit pins and parameters. A spiral that the deck cannot read
       is mended in the generator and is not listed as a tool fault.
     - signoff/spirals.toml signs off eight spiral cells (single and parallel scheme at two and
       three turns, four single turns, one with the Metal1 shield, one square outline and one
       inductor2) with DRC, LVS by the kit deck with w, s, d and nr_r compared, and the model as
       each cell's extracted netlist. tests/test_spiral_layout.py checks one TopMetal2 piece a turn
       (the deck counts turns so) and the recognition texts, and tests/test_spiral_model.py runs a
       kit-style ``XL1 a c b sub inductor3 w=... s=... d=... nr_r=...`` line in ngspice and two
       geometries in one deck. ngspice cannot run the deck's ``L1`` form, which is the LVS form only.
       The kit's inductor3 PCell at 3 turns is not read with its own sizes (w 6.145 um, s 0 and
       d 148.83 um for 8 um, 2.5 um and 120 um, in an earlier scratch run), which confirms the
       finding.
   * - R4 Plain Magic extraction of the VCO
     - A plain Magic run leaves one emitter of each npn13G2 unconnected and swaps le and we. signoff
       mends this only in the extraction that it makes itself. A project netlist of about 200 HBTs
       would then not match the schematic, and all VCO rows would end in error.
     - Serious
     - The VCO is signed off as three cells. vco_core is extracted by signoff, vco_spiral takes the
       spiral model as its extracted netlist, and vco is checked whole for DRC and LVS with a
       netlist joined from ``signoff extract`` of vco_core and the spiral netlist. Benches
       instantiate vco_core and vco_spiral.
     - ``signoff run signoff/vco.toml --only lvs,pex`` and a test that all emitters of the pair and
       the varactor are connected (step 6).
   * - R5 Layout faults reaching a spec row
     - signoff simulates a supplied extracted netlist only when it matches the schematic.
       bank_unit_short and varactor_strap_open change only the layout. Their rows then end in error
       instead of failing, which is not a catch. A short in a bit-2 unit removes only code 0, which
       can pass where the top band has margin.
     - Serious
     - Benches run on vco_core, whose netlist signoff writes even when LVS fails. Each [[fault]]
       entry has a build command that remakes the GDS. bank_unit_short shorts the bit-0 unit, which
       removes every other band.
     - Faults check of ``signoff run signoff/vco.toml`` (step 7).
   * - R6 CI time of the transients
     - The CI budget counted 3 s per transient. A 40 ns transient of the schematic with 90 varactor
       devices per side at a 2 ps step took 48 s on one core, and a 10 ps step moved the frequency
       by 0.6 %. The rows needed about 860 such runs, about 690 core minutes against a CI limit of
       60 minutes.
     - Serious
     - ngspice work is budgeted in core minutes per bench. Transients are 15 ns after a kick, cover
       stops once the chain passes both edges, idd comes from operating points, mismatch runs on the
       chain ends only, and each fault runs on its cheapest row. The time per transient is measured
       on the extracted cells, and the budget is refitted to it.
     - ``make test`` (the CI command) prints the wall time and core count of each ``signoff run``
       (now). The core-minute budget per bench and the time of one transient on the extracted cells
       follow in step 6.
   * - R7 trnoise estimate in CI
     - A jitter record at 1 MHz offset needs a transient of several microseconds, about 100 core
       minutes per corner. Five corners run far past the 30 minute run limit.
     - Serious
     - The pnoise row is the Leeson estimate at the five corners. The trnoise oscillator run is a
       study at tt outside CI, and its static test against .noise runs in CI.
     - Static trnoise test and a timed study run (step 8).
   * - R8 Direction of supply pushing
     - Because each alter run starts from a fresh operating point, runs with VDD falling repeat the
       runs with VDD rising bit for bit. The VDD step reaches the varactor base through the coupling
       capacitor with a time constant near 100 ns, and the direction can change the frequency.
     - Serious
     - The push row keeps separate runs for the static figure at codes 0 and 7. A project check runs
       one transient at tt with VDD as a staircase up and down, each step at least five bias time
       constants long, and compares the two directions with each other and with the static figure.
     - Push bench, and the staircase check with its tests of unequal up and down tables (step 7).

3 Minor findings
================

The findings with a local fix, or accepted with a record, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1 IBIAS with EN low
     - With the enable switch open, the ideal current source of the bench found no path and drove
       IBIAS to 6.7 V to 11 V.
     - Minor
     - The reference diode stays on IBIAS at all times, and EN switches the gate line.
     - The tail_mirror primitive has its reference diode on port IREF and the output gate on a
       separate port GATE, so the enable switch can sit between them (step 1). The switch is built
       in step 5.
   * - M2 Bank pull-up current
     - At code 7 the 14 pull-up resistors draw 14 VDD/R, which the 5 mA supply budget did not count.
     - Minor
     - The pull-ups are fed from the inverse of the bit, and no static current flows while the bit
       is on.
     - Bank unit (step 2) and the idd bench at all eight codes (step 5).
   * - M3 Push at one code only
     - Code 0 is the worst case for pushing, because all units are off and their junctions are
       biased from VDD. The first push row measured one code only.
     - Minor
     - Pushing is measured at codes 0 and 7.
     - Push bench (step 5).
   * - M4 Mismatch row naming
     - The mismatch rows read cover figures, while the mismatch runs were made by a separate mc
       bench.
     - Minor
     - The mismatch rows read mc figures (mc.span_low_ghz, mc.span_high_ghz and mc.f_centre_ghz).
     - The mc bench (step 7).
   * - M5 Magic resistance on bipolar cells
     - Resistance extraction by Magic (parasitics = "rc") can fail on a cell that holds no MOS
       device.
     - Minor
     - The pair and the varactor array are extracted with parasitics = "c".
     - The hbt_pair cells in signoff/primitives.toml use parasitics = "c" (now). The varactor array
       follows in step 2.
   * - M6 Tail headroom
     - At ss and -40 C the tail gives 2.54 mA at 0.15 V against 3.12 mA at 0.6 V, and a wider device
       does not recover the loss.
     - Minor
     - The sizing code takes the tail current at ss_cold.
     - The tail_mirror bench (benches/tail_mirror.sp) measures the ratio error at an output Vds of
       0.15 V and 0.6 V at the five corners, ss_cold included (step 1). The sizing follows in
       step 5.
   * - M7 Squegging and start-up
     - A squegging envelope can pass 90 % early and fall back, which would read as a fast start.
     - Minor
     - startup_ns is the time after which the envelope stays above 90 %. The core bench prints the
       envelope ripple after settling.
     - Core bench (step 5).
   * - M8 Probe of inner nets
     - signoff reaches only labelled nets in a layout, and the Vce probe cannot find the tail node
       unless it is labelled in the top cell.
     - Minor
     - The nets that a bench probes (the tail node, the bases) are labelled in the top cell of
       vco_core.
     - VCO layout (step 6).
   * - M9 Phase noise margin
     - With a loaded Q of 6.5 the Leeson estimate gives -113.2 dBc/Hz at 27 C and -112.0 dBc/Hz at
       125 C, which leaves no margin on the -112 dBc/Hz limit.
     - Minor
     - None in the circuit, because the row is a stretch row. It is recorded as tight.
     - Pnoise bench (step 8).
   * - M10 tail_half reach
     - Start-up has a wide margin, and only the swing row can catch a tail current cut in half.
     - Minor
     - None. The design is not made weaker to catch the fault. A fault that is not caught stays in
       the pending list with its figures.
     - The tail_half fault entry (step 7).

4 Second review
===============

The findings of the second review concern the tank inductance and loss that the spiral model did
not carry at first. Findings L1 and L2 come from the second calculations of the spiral inductance
and resistance that followed. All four are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 Tank lead inductance
     - The leads from the spiral to the tank capacitors lie in vco_core, where Magic extracts only R
       and C. The spiral model holds the inductance of the spiral alone. A lead pair of about 130 um
       at about 0.8 nH/mm adds about 0.1 nH to a tank of 2.5 nH (4 % in L), which lowers the
       frequency by about 49 MHz. A span_high of 2.50 GHz simulated at ss_hot can then be about
       2.45 GHz in silicon. The check of frequency against LC uses the same L and cannot show the error.
     - Serious
     - The spiral generator computes the inductance of the drawn leads up to the capacitors and adds
       it to the spiral subcircuit. The tiling table closes with the total L at both ends of a
       stated error band.
     - The kit device's subcircuit (netlist/inductors.spice) takes the two leads as a series term
       with their length and pitch as instance parameters, and tests/test_spiral_model.py compares it
       in ngspice with the sizing code's Grover sum. doc/band_tiling.rst includes 44 pH of leads
       (60 um at a 20 um pitch, a floor-plan estimate). The drawn leads of vco_core are an open item
       of the VCO cells.
   * - L1 Spiral inductance and metal thickness
     - The current-sheet expression treats each side as a thin sheet. A partial-inductance sum over
       the drawn bars of 3 um TopMetal2 gives spiral_n2, n3 and n4 8 % to 10 % below it, about 5 %
       in frequency, which no 3 % inductance band of the tiling covers.
     - Serious
     - The model adds a thickness term (each side's change from a thin strip to a 3 um bar,
       Grover's bar formula) and is checked against the project's own partial-inductance sum
       (lcosc/spiral/partial.py) on every spiral cell.
     - tests/test_spiral_partial.py (one bar and two bars against Grover, a 64-sided loop against
       mu0 R (ln(8R/a) - 2) within 0.5 %, reversed currents, broken paths) and the comparison of
       every cell within 3 % (doc/spirals.rst, section 3). The 2- and 4-turn cells agree; the
       3-turn cells stand 4 % to 7 % high and are an open item in signoff/pending.
   * - L2 Spiral resistance: skin, crowding and joints
     - The first model took the skin depth as if the current entered from one surface, which
       doubled the DC resistance of 3 um TopMetal2 at 2.44 GHz, and left out the TopVia2 pads,
       the crossing bars and the port leads. The project's filament solve of the drawn cells
       gives spiral_n4 7.33 ohm where the model gave 8.42 ohm (+15 %), spiral_n3 3.90 ohm
       against 4.39 ohm, and at DC 6.65 ohm against 4.17 ohm (vias 2.20 ohm of it). The
       parallel cells came out half the solve's Rs (0.77 of it on spiral_p2 at 2.44 GHz).
       A Q wrong by 15 % moves the start-up margin and the swing that the core is sized on.
     - Serious
     - The model's Rs is the winding at the plane-conductor sheet resistance times a crowding
       factor after Kuhn and Ibrahim, with its share a turn set from the solve of spiral_n3 and
       spiral_n4, plus the crossings, port leads and pads counted from the drawn cuts. The
       shunted cells are two coupled branches, tied at the drawn via joins and solved as a
       ladder; the leads meet the inner turn's shunt in TopMetal1.
     - tests/test_spiral_solve.py (one bar at DC, a round wire against the Bessel solution, a
       wide bar against the plane conductor, the filament count doubled) and
       tests/test_spiral_model.py (plane factor, crowding, cut counts, spiral_n2 at DC and
       TopMetal2 at 27 C and 125 C by hand, the ladder by hand and in both orders, and the
       model within 3 % at DC and 10 % at 2.44 GHz of doc/spiral_solve.csv on every cell).
       doc/spirals.rst, section 4, and doc/spiral_table2.rst.
   * - S2 Spiral resistance and temperature
     - Plain ngspice resistors keep one value at all corners, while the resistance of aluminium
       rises by about 0.39 %/K (38 % at 125 C, about 25 % at 2.44 GHz with the skin depth counted).
       With an inductor Q of 12 and the other losses at a Q of 15, the bench sees a loaded Q of 6.7
       where silicon has about 5.9. A swing of 0.44 Vpp simulated at ss_hot is then about 0.39 Vpp
       in silicon and fails the 0.4 Vpp row.
     - Serious
     - The spiral resistors carry the temperature coefficient of the metal, including the change of
       skin depth. Q at 125 C is compared with a hand calculation.
     - The spiral model (lcosc/spiral/model.py) and its subcircuit writer, whose resistors carry
       tc1 and tc2 fitted at -40 C, 27 C and 125 C. tests/test_spiral_model.py compares Rs and Q at
       125 C with a hand calculation and runs the subcircuit in ngspice at 27 C and 125 C. The
       spiral cells that use it are step 3.

5 Spiral library
================

Two faults were found while the spiral library was built. Each would have passed the sign-off
unseen. Both are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1 Closed substrate ring
     - The first spiral generator drew the B tie as a closed p+ ring with Metal1 around the spiral,
       about 20 um outside it. That ring is a shorted turn. A hand estimate, with about 50 ohm of
       ring and a mutual inductance near 0.8 nH, gives about 3 ohm reflected into a spiral of
       4.4 ohm at 2.44 GHz. No netlist holds the ring's coupling, so neither LVS nor the benches
       can see it.
     - Serious
     - The ring is opened on its left side, and the shield's frame is opened at the bottom. The
       shield meets the ring through one strap, so Metal1 holds no loop.
     - tests/test_spiral_layout.py requires the Metal1 of every spiral cell to be one piece with no
       hole.
   * - P2 One model for every spiral cell
     - signoff moves a subcircuit defined inside a cell's extracted netlist to the top of the
       netlist that it simulates. With one ``inductor3`` model per cell, ngspice keeps the first
       definition ("redefinition of .subckt inductor3, ignored"), and every inductor3 cell of
       signoff/spirals.toml read 1.06 nH, the inductance of spiral_n2.
     - Serious
     - One model, netlist/inductors.spice, serves every cell through spice.include. Each instance
       in an extracted netlist carries l, r, tc1 and tc2 of its geometry, as parameters of the kit
       device. An instance with the kit's sizes alone gets the kit's own form (an octagon in
       TopMetal2) from the same expressions as the model.
     - The spec rows of signoff/spirals.toml, whose L spans 1.06 nH to 4.71 nH across the cells,
       and tests/test_spiral_model.py (two geometries in one deck, the kit-style line at 27 C and
       125 C).


6 Varactor base bias
====================

The varactor's bases are biased at VB of about 0.3 V, because the extracted cells did not close the
band tiling with the bases at VSS. A review of that change found the four failing cases of a plain
VB generator that are listed in the following table, each with the test or run that now covers it.
Figures are from ``signoff run signoff/primitives.toml`` and ``make tiling`` (2026-12-25) and from
the large-signal runs of flow/large_signal.py (doc/varactor_large_signal.csv).

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1 VB on the rppd corners
     - A fixed current through rppd makes VB follow the rppd corners (0.267 V at ff_cold, 0.336 V
       at ss_hot), which moves both ISM edges the wrong way by 2 MHz to 3 MHz.
     - Serious
     - varactor_bias makes VB as 0.42 of a junction voltage: 0.349 V at ff_cold and 0.282 V at
       ss_hot in the extracted cell. The ratio of two matched rppd has no rppd corner. The tiling
       takes the VB that the cell makes at each corner and supply.
     - The rows bias_vb_r1k5 and bias_vb_r3k at the five corners, var_vb_vb with the array's
       load, and the VB column of doc/band_tiling.rst at the locked corners and crossings.
   * - V2 VB moving with the supply
     - A PMOS mirror feeding rppd moves VB by 0.077 V/V to 0.152 V/V at ss_hot, 18 MHz/V to
       28 MHz/V of pushing against the 30 MHz/V row.
     - Serious
     - The junction is fed with a current from PMOS of L = 2 um and an NMOS of L = 2 um, so VB
       moves by the thermal voltage times the log of the current's change: at most 6.2 mV/V in
       the extracted cell at any corner.
     - The rows bias_supply_r1k5 and bias_supply_r3k (at most 20 mV/V). The push bench of the VCO,
       which runs at VTUNE = 0.3 V as well, is an open item (vco:spec:pushing).
   * - V3 Bases pulled down on signal
     - With a plain generator the hot-corner forward current pulls the bases from 0.327 V to
       0.163 V over 1.6 us, and the side capacitance at ss_hot falls from 4.22 pF to 4.00 pF.
     - Serious
     - VB from about 1.5 kohm. The large-signal runs of the extracted array with its generator in
       place give the settled base voltage, its time constant and the effective C at 0.4, 0.8 and
       1.2 Vpp. At VTUNE = 0 V the bases settle within nanoseconds, to lower voltages at larger
       drive, and the effective C falls. The tiling takes the large-signal C where it differs by
       more than 2 %.
     - flow/large_signal.py with its tests (a linear capacitor within 1 %, the schematic array
       against AC within 3 %), doc/varactor_large_signal.csv and doc/band_tiling.rst. The cover
       bench's start from the settled nodes is an open item of the VCO benches.
   * - V4 VB mismatch
     - A plain generator gives a VB sigma of 9.6 mV over 30 samples at tt, which moves the low
       edge by 1.6 MHz a sigma.
     - Minor
     - The divider rppd are 2 um wide and matched, and the junction's feed mismatch enters only
       through its log: a sigma of 1.06 mV (r1k5) and 1.27 mV (r3k) over 30 samples at tt.
     - The rows bias_vb_r1k5_sigma and bias_vb_r3k_sigma (at most 3 mV). The VCO's mc bench is an
       open item (vco:spec:span_low_mc).

7 The oscillator against the tiling, and the spiral's shunt
===========================================================

The VCO's schematic was run at the five corners outside the project, and its spiral was solved a
second time with both metals. Of the findings of that review, the one on the spiral's inductance
is covered now and is listed in the following table. Figures are from the project's filament solve
(``make spiral-check-solve``, doc/spiral_inductance_solve.csv) and from the model as it now is
(doc/spiral_inductance_check.rst).

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F4 Parallel-branch L without the shunt
     - The VCO's first spiral (2 turns, 7 um, inner 210.89 um) gives 1.780 nH at 2.44 GHz by the
       project's filament solve with both metals, where the model gave 2.006 nH (12 % high, about
       6 % in frequency). spiral_p2 and spiral_p3 were 13 % and 14 % high. The TopMetal1 shunt
       carries about 38 % of the current at DC and lowers L by about 7 %, which a partial sum over
       the TopMetal2 path cannot see; the rest was the current sheet's own bias and the crowding of
       the current at 2.44 GHz.
     - Serious
     - The model takes the shunt's share of the current: the composite section of the two metals
       as two coupled branches tied at the drawn via joins (the ladder of the Rs), and the lower
       mutual inductance between shunted turns. It also takes the current sheet's bias against a
       sum over closed concentric turns and the fall of L with crowding at 2.44 GHz. It is checked
       against the filament solve at 2.44 GHz on every cell and over a grid that spans the sizing
       code's search, and the sizing code refuses a spiral outside that grid and leaves out
       3 turns. The VCO's spiral was chosen again on the corrected model (2 turns, 10 um, inner
       237.55 um; after the cover bench's re-size 2 turns of 8 um, inner 259.12 um) and is a cell
       of signoff/spirals.toml with L, Q and self-resonance rows from the tank's needs.
     - tests/test_spiral_check.py (the check just inside and past 3 %, worst first in both orders,
       garbled and missing tables, the shunt term against a hand sum of the composite section's
       partial self inductance and against the solve at DC, two points of the table solved again,
       the sizing code's refusals), ``flow/spiral_check.py --pending signoff/pending`` in CI, and
       the rows l_vco, q_vco and srf_vco in ``signoff run signoff/spirals.toml``. The 3-turn points
       that miss stand in signoff/pending.

The findings on the oscillator against the tiling, and those of the reviewer on the changed plan,
are covered as follows. The figures are from the cover bench on the pre-layout view
(doc/vco_cover.rst, from ``signoff run signoff/vco.toml``) and from the runs that
doc/band_tiling_attempts.rst (section 5) names.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1 Schematic against extracted cells
     - The schematic ran 12 % to 22 % above the tiling at tt and reached the ISM band at ss_hot
       only; the extracted cells hold about 0.57 pF more tank capacitance.
     - Serious
     - The VCO's benches run on the pre-layout view (lcosc/vco/prelayout.py, ``make
       prelayout``): the schematic's hierarchy with the extracted netlists of its five
       primitives from the same run of signoff/primitives.toml, and the floor plan's wiring
       estimate. The VCO's varactor cell of 14 devices a side is a primitive cell of
       signoff/primitives.toml, signed off there first. The core, idd and cover benches no
       longer run on the bare schematic in CI.
     - signoff/vco.toml (the cell vco on build/prelayout/vco.spice), tests/test_vco_prelayout.py
       (the view built from extracted netlists, ports in the schematic's order, garbled and
       missing netlists fail), the rows var_vb_*_n14 of signoff/primitives.toml.
   * - F2 Large-signal factor
     - The transient frequency lay 0.4 % to 3.8 % above the AC resonance of the same netlist,
       against the tiling's margins of 1.1 %.
     - Serious
     - The cover bench prints at every point its AC resonance (Im Z = 0 of the differential
       tank impedance at the operating point) and the factor, transient over AC, less 1.
     - benches/vco_cover.py, lcosc/vco/cover.py (resonance against a hand LC, a crossing in the
       wrong sense or outside the sweep fails), doc/vco_cover.rst.
   * - F3 Unsettled bases
     - 40 ns after EN at VTUNE = 0 V the bases still sank by up to 2.7 mV/ns and the frequency
       rose by up to 13 MHz per 10 ns.
     - Serious
     - At vtune_lo the bases and VB start from their settled values by .ic, computed from the
       swing of a first short run and the kit's junction current averaged over it
       (lcosc/vco/bases.py), and the frequency is read only where the last 20 periods agree
       with the 20 before within 0.1 %.
     - tests/test_vco_bases.py (the mean current against a numerical average, the balance of
       feed and junction current, a swing beyond any balance fails), tests/test_vco_cover.py (a
       run that never settles gives no figure), and the comparison with a 2 us run in
       doc/vco_settled_bases.csv (flow/settled_check.py, outside CI).
   * - F5 One factor per corner
     - A corner's mean factor misplaces the high edge by about 41 MHz against a 24 MHz margin.
     - Serious
     - The cover bench measures the factor at each point (corner, code and VTUNE end), and the
       tiling's search takes it, linear over the codes between measured points and held beyond
       them, with a 1 % margin at each ISM edge over the 3 % band on L (doc/band_tiling.rst,
       section 6); the VCO's sizing code takes that search's tank (doc/band_tiling_attempts.rst,
       attempt 8). The factors come from the cover run of the tank before (attempt 7).
     - doc/vco_cover.rst (the factor at each point), tests/test_sizing.py (factors interpolated
       and held, in both orders, by hand on the bands; garbled and missing tables fail),
       tests/test_tiling_doc.py (the committed table is current).
   * - F6 No margin before layout
     - Re-sizing could stop 1 MHz inside an edge, with the drawn wiring, the crossings, the
       settled bases' tolerance and the mismatch samples still to come.
     - Serious
     - The tank was re-sized until the cover bench on the pre-layout view clears each ISM edge by
       at least 1 % at the five corners, the chain running one code past each edge so that the
       span shows the margin, and until the tiling with the bench's factors closes with the same
       margin over the 3 % band on L.
     - doc/vco_cover.rst (margins per corner), doc/band_tiling.rst (section 6),
       doc/band_tiling_attempts.rst (attempts 6 to 8).
   * - F7 The estimate counted twice
     - An estimate written into a deck would stay there when the decks run on the extracted
       cells.
     - Serious
     - The estimate is a capacitor per tank node in the pre-layout view's top cell, named
       cwire_estimate_*, and in no deck; the spiral's own capacitance is in its netlist and is
       not estimated again.
     - tests/test_vco_prelayout.py (no deck holds an estimate; a VCO deck loads the tank with the
       locked cload_f only; an estimate in a deck is found).
   * - F8 CI budget on 2 cores
     - The planned work passed the 120-minute limit on 2 cores.
     - Serious
     - One transient of the pre-layout view was timed before the cover bench was written (30 ns
       at 5 ps with KLU, 46 s on one core at tt), the cover bench uses KLU at 5 ps (within 0.1 %
       of 2 ps at one point, doc/vco_cover_step.csv), and each bench runs on one view only. The
       README's CI table gives the measured core minutes.
     - README, section 4.1; doc/vco_cover_step.csv (flow/step_check.py).
   * - F9 A patched primitive in the view
     - tail_half patched the mirror's generator, but the view would take the unpatched mirror's
       extraction.
     - Minor
     - The patch turns every second output unit of the mirror into a dummy in the unit order
       that both generators follow, and the fault's build (``make netlist prelayout-extract``)
       draws and extracts the VCO's primitives again (``signoff extract``) and rebuilds the view.
     - The tail_half entry of signoff/vco.toml, caught by the swing row on the view.
