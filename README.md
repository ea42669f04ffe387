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

The mirror's reference device is diode-connected on IREF, and the output gates sit on GATE, so that an enable switch can be placed between the two.
The bank unit is on when BIT is high and BITB low. The pull-ups then carry no current.

The following spiral cells are built and signed off in `signoff/spirals.toml`. Each is a symmetric spiral that the kit's LVS deck reads as its inductor3 (ports LA, LC, LB, B) or inductor2 (LA, LB, B), with a p+ ring for B that is opened so that it is no shorted turn.

| Cell | Contents |
|---|---|
| spiral_n2, spiral_n3, spiral_n4 | Octagon in TopMetal2, 2, 3 or 4 turns, crossings in TopMetal1 |
| spiral_p2, spiral_p3 | Octagon, parallel branch: TopMetal1 under TopMetal2 joined by TopVia2 arrays, the shunt broken at each crossing and lead |
| spiral_p3_shield | spiral_p3 over a patterned Metal1 ground shield tied to B |
| spiral_sq3 | Square outline, 3 turns, TopMetal2 |
| spiral_two_n3 | Two-port octagon (inductor2), 3 turns, TopMetal2 |

Each spiral's extracted netlist is written by the project's own closed-form model (`lcosc/spiral`), because Magic cannot extract an inductor. It holds the kit device with the values of its geometry and the capacitance of the winding as plain elements, and `netlist/inductors.spice` holds the one model of inductor3 and inductor2 that every cell uses. The datasheet of the spirals is doc/spirals.rst.

The VCO and the guard ring are not built yet. Each open part is a row of `signoff/pending`.

## 2 Use

The two commands below do all of the set-up, including the Python environment.

| Command | What it does |
|---|---|
| `make` | Makes the venv, writes every netlist and layout from source into build/, and runs `signoff run signoff/vco.toml` |
| `make test` | Unit tests, the whole build, the geometry check of the spirals, `signoff run` on signoff/primitives.toml, signoff/spirals.toml and signoff/vco.toml, and the list of open items. CI calls it through `.ci/run` |

`make netlist` rewrites the committed schematics in netlist/ after a change of a generator. The sign-off compares them with freshly generated ones.
`make tiling` runs the tuning cells at the five locked corners and six crossings (signoff/primitives_crossings.toml), writes doc/cell_capacitance.csv and writes the band tiling table doc/band_tiling.rst. It is run outside CI, and a unit test checks that the committed table follows from the committed capacitances.
`make table2` writes doc/spiral_table2.rst, the spiral model on the geometry of the VCO paper's Table 1 beside the paper's Table 2.
`make geometry` measures each spiral's GDS (turns, width, space, outer size, shunts, shield pitch and slot along fixed lines) and compares every measure with the generator's parameters within 1 nm. CI runs it.
`make spiral-datasheet` writes doc/spirals.rst from the last `signoff run signoff/spirals.toml` and keeps that run's values as the datasheet's test case.
`make benchmark` reports the time of the spiral model over 1000 geometries. On 2026-12-25 on this 8-core machine it gave 3.9 us a geometry for L, Rs, C and Q at 2.44 GHz, and 17.2 us for the extracted netlist text.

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

The collector current split of the pair is zero at every corner without mismatch. Its spread under mismatch (sigma of 13 % at Nx = 4 and 16 % at Nx = 8, tt) is recorded in a stretch row.

The spiral figures below come from `signoff run signoff/spirals.toml` (2026-12-25), differential across LA and LB at 2.44 GHz. The model's L is the current-sheet value, which runs up to 12 % high on TopMetal2, and its Rs leaves out the vias (doc/spirals.rst, section 3).

| Cell | L at tt | Q at tt | Least Q (125 C) | Self-resonance |
|---|---|---|---|---|
| spiral_n3, TopMetal2 | 2.451 nH | 8.06 | 6.45 | 60.7 GHz |
| spiral_p3, parallel branch | 2.669 nH | 13.38 | 10.78 | 55.3 GHz |
| spiral_p3_shield, parallel branch and shield | 2.741 nH | 14.95 | 11.72 | 13.8 GHz |

The band tiling of the VCO tank (doc/band_tiling.rst, from `make tiling`) does not close yet with the stated 3 % error band on the tank inductance: the best tank reaches 1.057 band steps against 1.1, and its span ends 3.3 MHz and 6.6 MHz short of the ISM edges. It closes with a 2 % band. doc/band_tiling_attempts.rst records the attempts and the changes not yet tried.

## 5 Layout of the repository

The repository is organised as follows.

| Path | Contents |
|---|---|
| lcosc/ | The library: kit names and layers, drawing helpers, primitives (parameters, netlists, layouts), VCO sizing, spiral model, SPICE reader, hand calculations |
| flow/ | Entry scripts for the netlists (venv Python) and the layouts (KLayout) |
| netlist/ | Generated SPICE schematics, each naming its generator |
| benches/ | ngspice decks run by signoff |
| signoff/ | Configurations, locked limits and the list of open items |
| tests/ | pytest, with tests/cases for inputs written here |
| doc/ | Design review table, band tiling table and its attempts, capacitance table, spiral model against the paper, spiral datasheet |

GDS, waveforms and extraction output stay in build/ and are not committed.
