# lcosc

lcosc is a Python library of netlist and layout generators for LC oscillators on IHP SG13G2, and one 2.4 GHz VCO assembled from them.
Each primitive is a parameter object that drives an Hdl21 netlist generator and a klayout.db layout generator, which places the kit's SG13_dev PCells.
The VCO is a cross-coupled npn13G2 pair on an LC tank with a binary capacitor bank and an HBT varactor, for the 2.400 GHz to 2.4835 GHz ISM band.

## 1 Cells

The following cells are built and signed off in `signoff/primitives.toml`.

| Cell | Contents | Ports |
|---|---|---|
| hbt_pair_nx4, hbt_pair_nx8 | Two npn13G2 (Nx = 4 or 8), bases tied to the opposite collectors, one dummy at each end, substrate ring | CP, CN, TAIL, VSS |
| tail_mirror_1x8, tail_mirror_1x40 | sg13_lv_nmos units of L = 1 um in a common-centroid row (reference units A between output units B), one dummy at each end, substrate ring | IREF, GATE, OUT, VSS |
| capbank_unit_c200, capbank_unit_c400 | Two cap_cmim of 198 fF or 399 fF with an sg13_lv_nmos switch between them, two pull-downs, two rppd pull-ups from BITB, substrate ring | P, N, BIT, BITB, VSS |
| varactor_array_n8, varactor_array_n16 | 8 or 16 npn13G2 (Nx = 10) a side as base-collector junctions, collectors on VTUNE, each side's bases behind a coupling cap_cmim of about 11 times their capacitance and biased to VSS through rppd | P, N, VTUNE, VSS |
| varactor_array_vb_n8, varactor_array_vb_n16 | The varactor arrays above, each side's bases fed from VB through their rppd instead of from VSS | P, N, VTUNE, VB, VSS |
| varactor_bias_r1k5, varactor_bias_r3k | VB for the varactor bases: a diode-connected npn13G2 (Nx = 4) fed from the tail reference through an sg13_lv_nmos and a row of sg13_lv_pmos of L = 2 um (8 or 4 copies of the diode unit), and an rppd divider across it of about 1.5 kohm or 3 kohm at VB | NB, VB, VDD, VSS |
| guard_ring_w05, guard_ring_w10 | One sg13_lv_nmos (W/L = 2/0.13 um, or 10/1 um in 4 fingers) inside a substrate ring 0.5 um wide at 0.5 um, or 1 um wide at 2 um | D, G, S, VSS |

Every primitive is enclosed by a closed substrate ring from one generator (`Canvas.guard_ring` in lcosc/draw.py), which draws Activ in pSD with contacts and Metal1 at a given spacing and width around a rectangle and declares the ring for the closure check. The spacing must be at least 0.28 um, because the ring's pSD extends 0.1 um past its Activ and must keep 0.18 um from N+ Activ (pSD.d). The pair and the varactor array keep the rings of their npn13G2 PCells as ties inside the guard ring, joined to it on Metal1. The guard_ring cells exist to sign off the generator alone, since a ring with no device is not accepted by LVS.
The specification's fault ring_spacing_cut (tests/faults/ring_spacing_cut.patch) draws every guard ring 0.1 um from the rectangle it encloses. `signoff run signoff/primitives.toml` plants it in a copy, remakes the layouts and finds the kit DRC failing (pSD.b, pSD.d, Act.b, Cnt.g1, M1.b and M1.e on the primitives).
The mirror's reference device is diode-connected on IREF, and the output gates sit on GATE, so that an enable switch can be placed between the two.
The bank unit is on when BIT is high and BITB low. The pull-ups then carry no current.
VB is 0.42 of a junction voltage, so that it falls at high temperature, where the junctions conduct earlier, and rises at the cold corners, where the varactor's change is smallest. The junction is fed with a current, so VB moves only by the thermal voltage times the log of the current's change with the supply. NB is the gate of the tail mirror's reference, and the cell's current adds to the supply row.

The following spiral cells are built and signed off in `signoff/spirals.toml`. Each is a symmetric spiral that the kit's LVS deck reads as its inductor3 (ports LA, LC, LB, B) or inductor2 (LA, LB, B), with a p+ ring for B that is opened so that it is no shorted turn.

| Cell | Contents |
|---|---|
| spiral_n2, spiral_n3, spiral_n4 | Octagon in TopMetal2, 2, 3 or 4 turns, crossings in TopMetal1 |
| spiral_p2, spiral_p3 | Octagon, parallel branch: TopMetal1 under TopMetal2 joined by TopVia2 arrays, the shunt broken at each crossing and lead |
| spiral_p3_shield | spiral_p3 over a patterned Metal1 ground shield tied to B |
| spiral_sq3 | Square outline, 3 turns, TopMetal2 |
| spiral_two_n3 | Two-port octagon (inductor2), 3 turns, TopMetal2 |
| spiral_vco | The VCO's tank spiral as its sizing code chooses it: octagon, parallel branch, 2 turns of 8 um at 2 um, inner diameter 259.12 um |

Each spiral's extracted netlist is written by the project's own closed-form model (`lcosc/spiral`), because Magic cannot extract an inductor. It holds the kit device with the values of its geometry and the capacitance of the winding as plain elements, and `netlist/inductors.spice` holds the one model of inductor3 and inductor2 that every cell uses. The datasheet of the spirals is doc/spirals.rst.

The VCO's schematic is generated (netlist/vco.spice: vco_core and vco_spiral, by lcosc/vco/netlist.py) from the sizes that its sizing code chooses (doc/vco_sizing.rst, lcosc/vco/chosen.py, both written by `flow/vco_sizing.py`). Its layout is not drawn yet. Each open part is a row of `signoff/pending`. Until it is drawn, its benches run on the pre-layout view (`make prelayout`, build/prelayout/vco.spice, by lcosc/vco/prelayout.py): the schematic's hierarchy with the extracted netlist of each of its five primitives from the same run of signoff/primitives.toml in place of its schematic, the spiral's model netlist, and the floor plan's wiring estimate, 100 fF from each tank node to VSS, as capacitors named cwire_estimate_* in the view's top cell. The estimate is in no bench deck, because the same decks will run on the extracted layout, which holds the real wiring; a unit test fails if a deck holds one.

## 2 Use

The two commands below do all of the set-up, including the Python environment.

| Command | What it does |
|---|---|
| `make` | Makes the venv, writes every netlist and layout from source into build/, and runs `signoff run signoff/vco.toml` |
| `make test` | Unit tests (pytest-xdist, one worker a core), the whole build, the geometry check of the spirals, the project's layout rules on every cell, `signoff run` on signoff/primitives.toml, signoff/spirals.toml and signoff/sizes.toml, the VCO's pre-layout view and `signoff run signoff/vco.toml` on it, the frequency-against-LC check, and the list of open items. CI calls it through `.ci/run` |

`make netlist` rewrites the committed schematics in netlist/ after a change of a generator. The sign-off compares them with freshly generated ones.
`make tiling` runs the tuning cells at the five locked corners and six crossings (signoff/primitives_crossings.toml), writes doc/cell_capacitance.csv and writes the band tiling table doc/band_tiling.rst. It is run outside CI, and a unit test checks that the committed table follows from the committed capacitances.
`make large-signal` drives the extracted varactor_array_vb_n8, with its varactor_bias_r1k5 in place, differentially at 2.44 GHz with 0.4, 0.8 and 1.2 Vpp for 2 us at ss_hot and ff_hot and both VTUNE ends, and writes doc/varactor_large_signal.csv: the effective C and parallel loss from the fundamental of the current over the last 100 periods, the settled base voltage and its time constant, beside the small-signal figures of an AC run of the same deck. It takes about 30 minutes on six cores and is run outside CI. `make tiling` reads the table.
`make table2` writes doc/spiral_table2.rst, the spiral model and the filament solve (from doc/spiral_solve.csv) on the geometry of the VCO paper's Table 1 beside the paper's Table 2.
`make geometry` measures each spiral's GDS (turns, width, space, outer size, shunts, shield pitch and slot along fixed lines) and compares every measure with the generator's parameters within 1 nm. CI runs it.
`make rules` runs the project's three layout rules (`flow/layout_rules.py`, section 5) on every built cell and prints each result. CI runs it, and a cell that cannot be read fails.
`make spiral-datasheet` writes doc/spirals.rst from the last `signoff run signoff/spirals.toml` and keeps that run's values as the datasheet's test case.
`make spiral-inductance` writes doc/spiral_inductance.rst (the model's L beside the partial-inductance sum over the drawn bars of the TopMetal2 path, at 3 um, 0.1 um and 0.001 um of metal, with and without leads, and for the kit's inductor3 geometry) and doc/spiral_inductance_grid.rst (the same over 2 to 4 turns, widths of 4 um to 12 um and inner diameters of 80 um to 180 um, both outlines). A unit test checks that both are current.
`make spiral-check-solve` solves every spiral cell and a grid that spans the sizing code's search (2 to 4 turns, widths of 6 um to 12 um, spaces of 2 um and 3 um, inner diameters of 60 um to 260 um, both outlines and both schemes) with the project's filament solve at 0 Hz and 2.44 GHz (6 by 3 filaments a bar, both metals of a parallel spiral coupled), writes doc/spiral_inductance_solve.csv, and compares the model's L with it in doc/spiral_inductance_check.rst. It is run outside CI. `make spiral-check`, which CI runs, compares the model with the committed solve and fails on any point past 3 % that signoff/pending does not list, and on a listed pattern that no longer misses.
`make spiral-resistance` writes doc/spiral_resistance.rst: the series resistance and L of every spiral cell at DC and 2.44 GHz by the project's filament solve (lcosc/spiral/solve.py: 12 by 6 filaments a bar, graded toward the faces, TopVia2 at 1.1 ohm a cut from the kit's ITF, the parallel cells also with their TopMetal1 shunt coupled), beside the model's Rs, a sweep of two cells at 1.22 and 4.88 GHz, and the paper's Table 1 geometry at 5, 6 and 7 turns (8 by 4 filaments, one check at 12 by 6). It also writes doc/spiral_solve.csv, which the model's tests, the spiral datasheet and doc/spiral_table2.rst read. It took 6.5 minutes on this machine (2026-12-25, two BLAS threads), and is run outside CI. The model's Rs lies within 1 % of it on the single cells and about 7 % over it on the parallel cells at 2.44 GHz; on a 10 um parallel winding (the VCO's spiral of the first re-sizing) it lay 19 % over, where the crowding term runs far past its range (a listed miss; doc/spirals.rst, section 4). The run of 2026-12-25 with the 8 um spiral_vco took about 10 minutes beside other runs.
`make vco-cover-doc` writes doc/vco_cover.rst and doc/vco_cover_points.csv from the cover bench of the last `signoff run signoff/vco.toml`, and keeps that run's band and point tables as their test case; `flow/tiling.py` reads the point table for the large-signal factors.
`make lc-check`, which CI runs after the VCO's sign-off, sets the oscillator's frequency at tt, code 7, vtune_hi beside 1 / (2 pi sqrt(L C)): L the spiral's and the leads' from the model, and C one tank node's capacitance summed part by part (lcosc/vco/lc.py) from the operating point of the pre-layout view (the varactor and pair junctions as VBIC reports them, with the device's fixed overlap capacitances from the kit's model, the MIM values) and the extracted wiring. They must agree within 5 %. In the committed run (doc/vco_lc_check.csv, 2026-12-25, on the VCO's tank of 2.34 nH) C is 2077 fF across the tank and L 2.340 nH, so the LC figure is 2.2831 GHz; the transient runs 1.96 % above it and the AC resonance 0.77 % below it.
`make prelayout` writes the VCO's pre-layout view (build/prelayout/vco.spice) from the extracted netlists of the last `signoff run signoff/primitives.toml`; `make prelayout-extract` draws and extracts the VCO's five primitives afresh (`signoff extract`) and writes the view from those, as the tail_half fault's build does. `make` and `make test` run it before the VCO's sign-off.
`.venv/bin/python flow/settled_check.py --run build/signoff/vco/spec/cover/ff_hot --out doc/vco_settled_bases.csv` compares, at ff_hot, code 0 and vtune_lo, the cover bench's frequency from settled bases (.ic) with that of a 2 us transient whose bases sink on their own; the two must agree within 5 MHz. It takes about an hour on one core and is run outside CI. `.venv/bin/python flow/step_check.py --run build/signoff/vco/spec/cover/tt --out doc/vco_cover_step.csv` runs one point of the cover bench at its 5 ps step and at 2 ps, which must agree within 0.1 %.
`make benchmark` reports the time of the spiral model over 1000 geometries. On 2026-12-25 on this 8-core machine, with the Rs that follows the drawn joints and the parallel cells' coupled branches, it gave 496 us a geometry for L, Rs, C and Q at 2.44 GHz (most of it the generator's plan and the shunt's via joints, worked out once a geometry and kept), 516 us for the same at three temperatures, and 1.12 ms for the extracted netlist text. Before that Rs it gave 3.9 us and 17.2 us.

### 2.1 A primitive at a size of your choosing

Each kind of primitive (hbt_pair, tail_mirror, capbank_unit, varactor_array, varactor_array_vb, varactor_bias and guard_ring) can be built at any size that its parameter class in lcosc/primitives/params.py accepts, without editing the library. A size that the class refuses is refused with every violated constraint named. From the command line, the schematic and the GDS of a bank unit of 300 fF with a four-finger switch are written as follows.

```
.venv/bin/python flow/netlist.py --out build/mine --kind capbank_unit --name bank_300f \
    cap_w_um=14.14 switch_w_um=20 switch_ng=4 pull_w_um=1 res_l_um=20 res_bends=4
klayout -zz -r flow/layout.py -rd out=build/mine -rd kind=capbank_unit -rd name=bank_300f \
    -rd params="cap_w_um=14.14 switch_w_um=20 switch_ng=4 pull_w_um=1 res_l_um=20 res_bends=4"
```

From Python, `lcosc.primitives.params.make(kind, name, values)` returns the parameter object, `lcosc.primitives.netlist.spice(p)` its schematic, and, in KLayout's Python, `lcosc.primitives.layout.draw(layout, p)` its cell.

```
from lcosc.primitives.params import make
from lcosc.primitives.netlist import spice
mirror = make("tail_mirror", "mirror_1x4", dict(n_ref=2, n_out=8, unit_w_um=8.0, unit_ng=2, l_um=1.0))
open("build/mirror_1x4.spice", "w").write(spice(mirror))
```

`signoff run signoff/sizes.toml` (CI runs it whole, after `make sizes`) signs off the fixed sizes of lcosc/primitives/sizes.py: each parameter of each kind at the least and the greatest value that its class accepts, the others at a committed cell's (twice the largest committed value where the class sets no greatest), and the sizes that a random draw found failing. signoff/sizes.toml is written from that list by flow/sizes_config.py.

## 3 Tools

The flow needs the tools below on PATH, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).

| Tool | Use |
|---|---|
| signoff | The project's sign-off: DRC, LVS, extraction and the benches over corners and mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| KLayout | Layout generation (`klayout -zz -r flow/layout.py`) |
| ngspice 45 | Benches and the unit tests' own simulations |
| Magic, Netgen | Called by signoff |
| Python 3.11 or 3.12 | The venv, with hdl21 7.0.0, ihp-hdl21 7.0.0, pytest and numpy (requirements.txt). hdl21 7.0.0 does not install on Python 3.13 |

## 4 Figures

The bench figures below come from `signoff run signoff/primitives.toml` on the extracted cells, at the five locked corners.
The pair is biased with a 2 mA tail, and each mirror with a reference for a 2 mA output.

| Figure | Worst over the corners | Row |
|---|---|---|
| gm of one device at 1 mA, Nx = 4 | 20.2 mS (ss_hot) | at least 15 mS |
| gm of one device at 1 mA, Nx = 8 | 23.3 mS (ss_hot) | at least 15 mS |
| Ratio error at 0.15 V, ratio 8 / 40 | -21.5 % / -23.3 % (ss_hot) | -30 % to 5 % |
| Ratio error at 0.6 V, ratio 8 / 40 | 16.0 % / 12.8 % (ff_cold) | -5 % to 20 % |
| Ratio error at 0.6 V, ratio 40, sigma of 30 samples | 1.15 % (tt) | at most 2 % |
| Bank unit Con, 200 fF / 400 fF unit | 92.1 to 111.9 fF / 183.9 to 223.5 fF | 85 to 115 fF / 170 to 230 fF |
| Bank unit Con/Coff, 200 fF / 400 fF unit | 4.53 / 5.15 (ff_hot) | at least 4 |
| Bank unit on-state Q, 200 fF / 400 fF unit | 22.9 / 22.1 (ss_hot) | at least 15 |
| Bank unit off-state Q, 200 fF / 400 fF unit | 44.0 / 72.2 (ff_cold) | at least 10 |
| Varactor C at VTUNE = 0 V, 8 / 16 devices a side | 87.1 to 103.2 fF / 170.4 to 202.6 fF | 75 to 120 fF / 150 to 235 fF |
| Varactor change over 0 V to 1.08 V, 8 / 16 devices a side | 4.18 % / 4.28 % (ff_cold) | at least 3.5 % |
| Varactor Q at either VTUNE end, 8 / 16 devices a side | 56.4 / 105.3 (ff_cold) | at least 30 |

The following figures of the base-bias cells and the biased arrays come from the same run. The arrays' VB comes from varactor_bias_r1k5.

| Figure | Over the corners | Row |
|---|---|---|
| VB, about 1.5 kohm / 3 kohm | 0.274 V (ff_hot) to 0.354 V (ss_cold) / 0.263 V to 0.347 V | 0.25 V to 0.38 V |
| Change of VB from a supply of 1.08 V to 1.32 V | 6.2 mV/V / 5.4 mV/V at most | at most 20 mV/V |
| Output resistance | 1744 ohm / 3464 ohm (ss_hot) | at most 2000 ohm / 4000 ohm |
| Branch current | 420 uA / 234 uA (ff_cold) | at most 450 uA / 260 uA |
| Sigma of VB, 30 mismatch samples at tt | 1.06 mV / 1.27 mV | at most 3 mV |
| Biased varactor change over 0 V to 1.08 V, 8 / 16 devices a side | 6.40 % / 6.55 % (ff_cold) | at least 5.5 % |
| Biased varactor Q at either VTUNE end, 8 / 16 devices a side | 57.1 / 106.5 (ff_cold) | at least 30 |

The collector current split of the pair is zero at every corner without mismatch. Its spread under mismatch (sigma of 13 % at Nx = 4 and 16 % at Nx = 8, tt) is recorded in a stretch row.

The spiral figures below come from `signoff run signoff/spirals.toml` (2026-12-25, on the model with the TopMetal1 shunt in its L), differential across LA and LB at 2.44 GHz. The model's L is the current-sheet value less its bias against a sum over closed concentric turns, with a thickness term, the TopMetal1 shunt's share of the current in a parallel spiral and the fall of L with current crowding. Against the project's filament solve at 2.44 GHz it lies within 3 % (from -0.2 % to +2.0 %) on every 2- and 4-turn point of the cells and of a grid over the sizing code's search, and 3.9 % to 5.3 % high on the 3-turn cells, with 29 of the 109 grid points of 3 turns past 3 %, open items (doc/spiral_inductance_check.rst). Its Rs holds the plane-conductor skin factor, current crowding, the crossings, port leads and TopVia2 pads, and meets the filament solve within 1 % on the single cells and 7 % on the parallel ones at 2.44 GHz (doc/spirals.rst, section 4); on a 10 um parallel winding it lay 19 % over, a listed miss. spiral_p2 misses its L row (0.899 nH against at least 0.9 nH), and spiral_p3 and spiral_p3_shield miss their Q rows at 125 C, open items.

| Cell | L at tt | Q at tt | Least Q (125 C) | Self-resonance |
|---|---|---|---|---|
| spiral_n3, TopMetal2 | 2.295 nH | 8.52 | 6.65 | 62.8 GHz |
| spiral_p3, parallel branch | 2.353 nH | 8.56 | 7.16 | 58.8 GHz |
| spiral_p3_shield, parallel branch and shield | 2.409 nH | 9.02 | 7.45 | 14.7 GHz |
| spiral_vco, the VCO's spiral | 2.306 nH | 11.51 | 9.81 | 56.6 GHz |

spiral_vco's rows come from the tank: L within the tiling's 3 % band on the tank's 2.34 nH (the tiling with the cover bench's factors, section 4) less the 43.9 pH of the tank leads (2.226 nH to 2.366 nH), and Q at least 8.91, the model's Q at 125 C on which the tank's Rp and the tail current were sized. The bench's Q (Im Z over Re Z of the extracted cell, driven across LA and LB) lies about 10 % above that figure, which takes the VCO paper's equation (1) with one end of the spiral grounded.

The band tiling of the VCO tank (doc/band_tiling.rst, from `make large-signal` and `make tiling`, 2026-12-25) closes on the extracted cells with the varactor's bases at VB, the stated 3 % error band on the tank inductance and an inductor Q from 8 to 15. The tank it chose (attempt 5: L = 2.05 nH including 44 pH of leads, 126 varactor devices a side, an LSB of one 200 fF unit), which the VCO no longer uses, has a worst band of 1.360 steps (ff_cold) at the locked corners and 1.103 steps (ff_wcs_cold) at the crossings, against 1.1, and its span passes 2.400 GHz by 26.8 MHz (ff_cold) and 2.4835 GHz by 27.1 MHz (ss_hot). At the hot corners it takes the large-signal capacitance of the array at 1.2 Vpp, which is 5.1 % to 6.2 % below the small-signal value at VTUNE = 0 V. doc/band_tiling_attempts.rst records the five attempts, and three more on the cover bench (section 4 below): with this tank the pre-layout view missed 2.400 GHz at ff_cold by 45.5 MHz (attempt 6); 2.19 nH cleared the cover bench's margins but not the tiling's with the bench's factors (attempt 7); and the tiling's search with the factor at each point, a 1 % margin at each ISM edge over the 3 % band on L, and whole varactor cells chose the VCO's tank: 2.34 nH and 112 devices a side in 8 cells, 34.0 MHz and 41.5 MHz past the edges at worst (doc/band_tiling.rst, section 6; attempt 8). The closure at the crossings above is that of the 2.05 nH tank: the VCO's tank was tiled at the five locked corners only, and it fails the crossing of ff transistors with wcs passives at -40 C. There, on the pre-layout view with VTUNE held at the pin by a source, the top of code 5 lies under the bottom of code 4 at 1.08 V, so part of the ISM band between them is reached by no code, and at 1.2 V the two bands only touch: one 200 fF bank step with the MIM at wcs equals the varactor's tuning range with the HBT junctions at bcs and cold, where that range is smallest. The cover bench runs the five locked corners only and signoff/vco_crossings.toml is not written, so no bench of CI holds this case; it is an open row of signoff/pending.

The VCO's figures below come from `signoff run signoff/vco.toml` (2026-12-25: the tank of the tiling with the cover bench's factors, 2.34 nH and 112 varactor devices a side, spiral_vco of 2 turns of 8 um, IBIAS 250 uA) on the pre-layout view (section 1), because the VCO has no layout yet. The cover bench (benches/vco_cover.py) runs, at each corner, the codes outward from the one whose AC band centre lies nearest 2.44 GHz, each at vtune_lo and vtune_hi, until the chain passes each ISM edge by one code; each point is a 22 ns transient at a 5 ps step with KLU after a kick sized to the tank, read over its last 20 periods, and at vtune_lo the bases and VB start from their settled values by .ic (lcosc/vco/bases.py, from the swing of a first 8 ns run). doc/vco_cover.rst gives every point beside its AC resonance. The core bench steps EN at 5 ns at codes 0 and 7 with VTUNE at mid window and runs 60 ns each at 2 ps; the idd bench takes an operating point at each code at 1.2 V. Swing and start-up are the worst of the two codes. The figures hold with VTUNE driven from a low impedance at the pin, as the benches' ideal source. The varactor's collectors join at VTUNE and carry the tank's second harmonic, so a resistive feed without a large capacitor at the pin lowers the bands and narrows their overlap.

| Corner | Span (GHz) | Margin at 2.400 / 2.4835 GHz (MHz) | Least Kvco (MHz/V) | Start-up (ns) | Least swing (Vpp) | Peak Vce (V) | Supply current (mA) |
|---|---|---|---|---|---|---|---|
| tt | 2.3049 to 2.5941 | 95.1 / 110.6 | 65.4 | 12.8 | 1.037 | 0.871 | 2.803 |
| ss_cold | 2.3363 to 2.5836 | 63.7 / 100.1 | 61.6 | 30.7 | 0.889 | 0.931 | 2.741 |
| ss_hot | 2.3118 to 2.6336 | 88.2 / 150.1 | 117.7 | 18.4 | 0.729 | 0.791 | 2.786 |
| ff_cold | 2.3746 to 2.5755 | 25.4 / 92.0 | 48.9 | 10.7 | 1.317 | 0.938 | 2.843 |
| ff_hot | 2.3181 to 2.6147 | 81.9 / 131.2 | 84.8 | 11.8 | 1.006 | 0.777 | 2.882 |

With EN low the supply current is 0.629 mA at tt and 0.601 mA (ss_hot) to 0.673 mA (ss_cold) at the five corners, at 1.2 V and code 0 (`signoff sim signoff/vco.toml idd`, 2026-12-25, the stretch row idd_off): the tail is off, but IBIAS (250 uA) keeps its path through the mirror's reference diode and the VB branch stays on. At tt the sum of IBIAS and the bias cell's own current in the primitives' sign-off (376.3 uA) gives 0.626 mA, 0.4 % under the bench. The VB branch is not gated by EN: gating it would put VB's settling after EN into the start-up, which no bench has measured yet; it stays on. The rows ask a span past 2.400 GHz and 2.4835 GHz, at least 20 MHz/V, at most 200 ns, at least 0.4 Vpp, at most 1.5 V and at most 5 mA; they stay open in signoff/pending until the VCO is drawn. The rule of architecture section 2.4.2, 1 % (about 24 MHz) at each ISM edge on this view before layout, holds at the five corners; the low edge at ff_cold is the closest, 1.06 % past the edge on the last code, so the drawn wiring must not fall much below the estimate of 100 fF on each tank node, because less capacitance raises this edge; more capacitance lowers it and takes from the margin at the high edge instead. With the tiling's tank of 2.05 nH the same bench missed 2.400 GHz at ff_cold by 45.5 MHz, and 2.19 nH with 126 devices cleared the bench by 35.2 MHz but not the tiling's margin over the band on L (doc/band_tiling_attempts.rst, attempts 6 to 8). The transients run 2.4 % to 3.1 % above the AC resonance of the same point at the chain ends.

On the view the swing runs 10 % (ss_cold) to 52 % (ff_cold) above the sizing code's estimate for a fully switched pair, (4 / pi) I Rp at the least Rp (26 % to 79 % on the bare schematic), and at tt, ff_cold and ff_hot it passes the 1.0 Vpp at which the pair's collector-base junctions open, with a peak Vce of at most 0.938 V against the 1.5 V row. The least swing, 0.729 Vpp at ss_hot, keeps 82 % over the 0.4 Vpp row, so the tail current of 2.000 mA stands. The settled bases that the cover bench sets by .ic were checked once against a 2 us transient whose bases sink on their own, at ff_hot, code 0, vtune_lo, where they sink fastest (doc/vco_settled_bases.csv, `flow/settled_check.py` on the header and netlist of that corner's cover folder, 2026-12-25, on the view of attempt 6, the tiling's tank of 2.05 nH): 2.723267 GHz from the .ic against 2.723870 GHz over the last 20 periods of the 2 us run, 0.60 MHz apart against the 5 MHz allowed. The computed base (0.174 V) lies 11 mV under the long run's settled mean (0.185 V), and the long run's frequency stops moving within about 200 ns. The long run took 79 minutes on one core beside other runs. The cover bench's 5 ps step was held against 2 ps at tt, code 4, vtune_hi (doc/vco_cover_step.csv, `flow/step_check.py`, the tank of attempt 7): 2.459999 GHz against 2.461041 GHz, 0.042 % apart against the 0.1 % allowed, 48 s against 108 s. The fault tail_half (tests/faults/tail_half.patch: every second output unit of the tail mirror a dummy, in both generators; its build draws and extracts the VCO's primitives again and rebuilds the view) drops the swing to 0.308 Vpp at ss_hot on the view (0.431 Vpp at ss_cold, the next lowest), and the sign-off catches it.

### 4.1 CI budget

The following times were measured on this 8-core machine on 2026-12-25, in the run of `.ci/run` on a clean clone of the commit that put the unit tests across the cores (`make test`: 1860 s wall, nothing else running beside it).

| Work | Time |
|---|---|
| `make test` whole | 1860 s wall (31 min); 2394 s before the unit tests ran across the cores |
| Unit tests | 148 s with pytest-xdist on 8 workers in that run (475 s in one process before); 263 s on 2 cores (`taskset -c 0,1`, 2 workers, run by hand; 549 s before, in one process) |
| `signoff run signoff/primitives.toml` (15 cells) and `signoff/spirals.toml` (9 cells) | 48 s and 20 s wall |
| `signoff run signoff/sizes.toml` (77 sizes) | 189 s wall |
| `signoff run signoff/vco.toml` on the pre-layout view, whole | 1360 s wall: spec 900 s, faults 459 s |
| cover bench, 5 corners, 12 to 15 transients of 22 ns at 5 ps each with its first runs, operating points and AC runs | 38.7 core minutes |
| core bench, 5 corners, 2 transients of 60 ns at 2 ps each | 40.7 core minutes, beside the cover bench |
| idd bench, 5 corners, 8 operating points and one with EN low each | under a core minute |
| tail_half fault (new extraction of the five primitives, the view, the swing row at 5 corners) | 459 s wall, 35.4 core minutes of transients |
| `make lc-check` (one operating point, 16 AC runs, one transient) | about 1.5 core minutes |

All of the VCO's work in CI is about 117 core minutes, inside the 184 of architecture section 11.1; on 2 cores it would take about 59 minutes beside the fixed steps' 18 and the unit tests' 4.4, about 82 minutes against the 110 allowed (estimated from the core minutes above; the whole CI was not run on 2 cores). The benches no longer run on the bare schematic in CI. Before the cover bench was written, one 30 ns transient of the view at tt, code 7, vtune_lo took 46 s on one core at 5 ps with KLU.

## 5 Layout rules of the project

Three rules are checked by the project's own code in lcosc/checks, on the flattened GDS of every cell. Ring closure is a rule of the project, because extraction cannot see a missing guard ring. LU.b and the wide-metal spacing are kit rules, measured again as a second reading of the kit's DRC, which signoff runs.

| Rule | What is measured | Limit |
|---|---|---|
| Ring closure | Each ring that a generator declares (build/gds/CELL.rings.json) is one loop of tap (Activ in pSD, outside NWell, not under GatPoly) and one loop of Metal1 in its band, each a region with one hole, with contacts on all four sides, and every device shape inside its inner edge. The figure is the largest gap | gap 0 |
| LU.b | Largest distance from any point of N+ Activ in PWell to the nearest substrate tie, exact to 1 pm | 20 um |
| Wide-metal spacing | Smallest margin of space beside wide metal over a parallel run: Metal1 wider than 0.3 um over 1 um needs 0.22 um, Metal2 to Metal5 wider than 0.39 um need 0.24 um, wider than 10 um over 10 um needs 0.6 um on Metal1 to Metal5, TopMetal2 wider than 5 um over 50 um needs 5 um | margin 0 |

As in the kit's TM2.bR, TopMetal2 under the IND marker is left out of the wide part, so the spiral windings are not judged by the TopMetal2 rule. A pair of edges that face each other at an angle other than 0 is counted and not judged.

The figures below come from `make rules` (2026-12-25). Every primitive has one closed ring. The spirals declare none, since their substrate ring is opened so that it is no shorted turn, and they hold no N+ Activ.

| Cell | Ring gap | LU.b distance | Wide-metal margin |
|---|---|---|---|
| hbt_pair_nx4, hbt_pair_nx8 | 0 | 2.100 um | 0.780 um (Metal1) |
| tail_mirror_1x8 / 1x40 | 0 | 8.570 um / 8.070 um | 0.360 um (Metal2) |
| capbank_unit_c200 / c400 | 0 | 8.240 um / 12.320 um | 0.010 um (Metal2) |
| varactor_array_n8, n16, vb_n8, vb_n16 | 0 | 2.100 um | 0.010 um (Metal2) |
| varactor_bias_r1k5, r3k | 0 | 6.560 um | 0.050 um (Metal2) |
| guard_ring_w05 / w10 | 0 | 0.910 um / 4.915 um | 0.260 um (Metal2) |
| spiral_p3_shield | none declared | no N+ | 0.780 um (Metal1 shield) |
| other spirals | none declared | no N+ | nothing to judge |

## 6 Layout of the repository

The repository is organised as follows.

| Path | Contents |
|---|---|
| lcosc/ | The library: kit names and layers, drawing helpers, primitives (parameters, netlists, layouts), VCO sizing, the VCO's pre-layout view, cover-bench measurements (frequency, AC resonance, band tables and span, settled bases), spiral model, layout rules, SPICE reader, one ngspice run, hand calculations |
| flow/ | Entry scripts for the netlists (venv Python) and the layouts (KLayout) |
| netlist/ | Generated SPICE schematics, each naming its generator |
| benches/ | ngspice decks run by signoff, and the cover bench's command (vco_cover.py) |
| signoff/ | Configurations, locked limits and the list of open items |
| tests/ | pytest, with tests/cases for inputs written here and tests/faults for the planted faults |
| doc/ | Design review table, band tiling table and its attempts, capacitance table, large-signal table of the varactor, spiral model against the paper, spiral datasheet, the cover bench's figures and the two checks of its method run outside CI |

GDS, waveforms and extraction output stay in build/ and are not committed.
