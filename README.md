# demandbias

demandbias draws matched layout primitives with klayout.db on each kit's layer map: unit-finger mirrors, interdigitated and common-centroid pairs, switch arrays, dummy rows and guard rings. From these primitives it builds the bias and sensing tile of a synchronous inversion and charge extraction (SICE) interface for piezoelectric harvesters. One Python description gives each kit's netlist and layout, on SKY130 and on SG13G2.

## Getting started

On a fresh machine, two commands build and check the project:

```
make
make test
```

`make` builds the tile's layouts and netlists from source on both kits, and extracts each SG13G2 cell with klayout-pex. `make test` runs every test with pytest, then the SG13G2 kit's own KLayout LVS deck on each SG13G2 cell, and then `signoff run` on both configurations side by side. On two cores, in the CI run of commit d7d8b9d on a clean clone (2026-12-21), `make` took 3 min 37 s, including both Python environments, and `make test` took 18 min 55 s. With the peak detector's comparator added, a six-core CI run of commit 38b0318 took 5 min 28 s for `make` and 42 min 38 s for `make test`, which is over the plan's budget (doc/peak.md, CI time).

Before any work, make checks the machine for the tools listed below, PDK_ROOT and PYTHON_EXE. Whatever is missing is named in one line, such as `missing: ngspice, Python 3.12 for klayout-pex`, and make stops there. PDK_ROOT must name the folder that holds both kits, sky130A and ihp-sg13g2. PYTHON_EXE must name a Python that has the klayout module, which runs the SG13G2 KLayout LVS deck.

The first `make` then makes two Python environments in the clone. The project's own is `.venv`, made from python3 with `pip install -e '.[test]'` on the packages that pyproject.toml declares. klayout-pex installs only on Python 3.12, so it gets an environment of its own, `.venv-kpex`, made from the machine's Python 3.12. A later `make` installs nothing, unless pyproject.toml or the pinned klayout-pex version has changed. make puts `.venv/bin` first on PATH and passes PYTHON and KPEX_EXE on to everything it runs. signoff's post scripts, which call `python3`, and its fault builds, which call `make`, thus run in the same environments.

To use other environments, give PYTHON, an interpreter that has the project installed, or KPEX_EXE, a klayout-pex executable, on the command line or in the environment. make then leaves the environment that it replaces alone:

```
make PYTHON=/path/to/python KPEX_EXE=/path/to/kpex
```

The layout code draws with klayout.db (the PyPI package klayout). The test extra adds pytest, gdstk and scipy. The tests read the GDS back with gdstk and take physical constants from scipy.

## Tools

The machine must have ngspice 45, Magic 8.3, netgen, KLayout 0.30, Python 3.12 for klayout-pex, the sign-off command `signoff`, and patch and rsync. The project needs them and does not ship them.

`signoff run signoff/sice_tile_sky130.toml` and `signoff run signoff/sice_tile_sg13g2.toml` are the project's sign-off of the tile on each kit. On SKY130 signoff extracts the layout with Magic. On SG13G2 it signs off on the netlist that klayout-pex wrote. Each configuration also holds the project's own crossing corners (slow and cold, fast and hot at low supply, and the passives against the transistors), which only the project's own rows use. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending, the list of open items, so the run passes CI but is not a sign-off.

CI runs `.ci/run`. It installs make, patch and rsync from Debian where they are missing, checks the machine with `make tools`, and then runs `make` and `make test` on the clean clone, as above. The status of `make test` is the result of the run. At the end it prints signoff/pending and the wall time of each step.

## Repository

| Folder | Contents | State |
|---|---|---|
| demandbias/kits | Layer maps, recognition layers and rule values of each kit, and the roles that the primitives draw with | SKY130 and SG13G2 |
| demandbias/layout | Layout primitives (unit-finger mirror, interdigitated pair, common-centroid quad, clusters, guard ring, resistor string, MIM capacitor array, junction diode), the channel router with its quiet nets and bridge columns between rows, and composite cells | In use |
| demandbias/circuits | One module per block, and the tile floorplan | sice_bias, sice_rcdcomp, sice_rcd and sice_tile on both kits, and the peak detector's comparator sice_dyncomp as a cell of its own; the other blocks planned |
| demandbias/bench | Post scripts of the benches and the plain ngspice runner of the hand checks | In use |
| demandbias/pex.py, demandbias/klayout_lvs.py | klayout-pex extraction of the SG13G2 cells, and the SG13G2 kit's KLayout LVS deck | In use |
| demandbias/captotal.py, signoff/magic_sg13g2.toml | klayout-pex's total capacitance of each SG13G2 cell beside Magic's, from `signoff extract signoff/magic_sg13g2.toml CELL --to DIR`, and beside Magic's without its floating nodes and with its coupling halved | In use |
| demandbias/budget.py, doc/rcd_trip_points.csv | The detector's trip-point budget: current left in L_S at the earliest and latest trip, and the R_sense range, from each corner's measured trip points (`python -m demandbias.budget doc/rcd_trip_points.csv --kit KIT --v-out V --vmax V`) | In use |
| demandbias/check | Symmetry and guard-ring check | Planned |
| demandbias/model | Analytic SICE model and the piezo current per kit | Planned |
| benches | ngspice decks, one set for both kits | iq, restart, rcd_ramp and rcd_delay_tile on the tile, bias, drift and startup on the bias block, rcd_offset, rcd_delay and rcd_stress on the detector, and dyn_offset, dyn_stress and dyn_charge on the peak detector's comparator, with benches/settings.sp, which the DC sweeps source to leave signoff's hsa setting; the others planned |
| signoff | Sign-off configurations, the locked limits and the open items | In use |
| doc | Design notes and the design review | In use |
| tests | pytest tests, with tests/cases (inputs that we write ourselves), tests/fixtures (inputs taken from elsewhere) and tests/faults (planted faults as patches, each added with the part that it tests) | In use |
