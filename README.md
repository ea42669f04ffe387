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

The mirror's reference device is diode-connected on IREF, and the output gates sit on GATE, so that an enable switch can be placed between the two.
The VCO, the bank unit, the varactor array, the guard ring and the spirals are not built yet. Each is a row of `signoff/pending`.

## 2 Use

The two commands below do all of the set-up, including the Python environment.

| Command | What it does |
|---|---|
| `make` | Makes the venv, writes every netlist and layout from source into build/, and runs `signoff run signoff/vco.toml` |
| `make test` | Unit tests, the whole build, `signoff run` on signoff/primitives.toml and signoff/vco.toml, and the list of open items. CI calls it through `.ci/run` |

`make netlist` rewrites the committed schematics in netlist/ after a change of a generator. The sign-off compares them with freshly generated ones.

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

The collector current split of the pair is zero at every corner without mismatch. Its spread under mismatch (sigma of 13 % at Nx = 4 and 16 % at Nx = 8, tt) is recorded in a stretch row.

## 5 Layout of the repository

The repository is organised as follows.

| Path | Contents |
|---|---|
| lcosc/ | The library: kit names and layers, drawing helpers, primitives (parameters, netlists, layouts), SPICE reader, hand calculations |
| flow/ | Entry scripts for the netlists (venv Python) and the layouts (KLayout) |
| netlist/ | Generated SPICE schematics, each naming its generator |
| benches/ | ngspice decks run by signoff |
| signoff/ | Configurations, locked limits and the list of open items |
| tests/ | pytest, with tests/cases for inputs written here |
| doc/ | Design review table |

GDS, waveforms and extraction output stay in build/ and are not committed.
