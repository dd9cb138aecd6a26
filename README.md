# rhomemtile

rhomemtile is a Python library of layout primitives and a gain-cell eDRAM array compiler built on it, for the open SKY130 and IHP SG13G2 PDKs. The storage element is the 4T all-PMOS gain cell with internal feedback. A 2T gain cell is drawn beside it as the reference for retention, and a 6T SRAM cell as the reference for area. Every cell is drawn by Python code on `klayout.db`, and the same description that draws the GDS writes the SPICE netlist.

## 1 Commands

The two commands below are the whole interface for a new checkout.

| command     | what it does |
|-------------|--------------|
| `make`      | creates the virtual environment `.venv`, installs the package and its dependencies, and builds the GDS and netlists of every cell and the rendered testbenches into `build/<kit>/` |
| `make test` | runs the pytest suites, then `signoff run` on every kit's configuration, both at once, sharing the cores, and fails on a FAIL or ERROR verdict, then the own tap-ring check on every built periphery cell (`make check-taps`) |

CI runs `.ci/run`, which installs what it needs, runs both commands and prints `signoff/pending`.

Several studies are run by hand and not in CI, each on every kit. `make retention-study` runs the retention bench at every corner and over 40 mismatch samples and writes `doc/retention_<kit>.md` with its plot. `make pf-sweep` sweeps the length of PF and writes `doc/pf_sweep_<kit>.md`. `make write-read-study` runs the write and read path of one column at the ten points on the extracted cells of the last signoff run, `make write-read-levers` moves one lever at a time and writes `doc/write_read_levers_<kit>.md`, and `make write-read-crossings` runs the crossings. The notes `doc/write_read_path_<kit>.md` record their figures. `make wwl-driver-study` runs the four-slice write word-line driver column, as built, into four rows of extracted cells, `benches/wwl_driver_study.py --extracted` runs the column of the last signoff run, and `doc/wwl_driver.md` records its figures. `make rwl-driver-study` runs the four-slice read word-line driver column, as built, into a row of 18 extracted cells at the ten points and then its hand checks, `--extracted` takes the column of the last signoff run and `--schematic` the column written from `rhomemtile/sizing/rwl_driver.py`, and `doc/rwl_driver.md` records its figures. `make wbl-driver-study` runs one column of the four-slice write bit-line driver, as built, into a column of 18 extracted cells at the ten points and then its hand check, with `--extracted` and `--schematic` as for the read word-line driver. `make write-read-wbl` writes and reads the slowest point of each kit with WBL from the extracted driver, alone and with the drawn read path. `benches/wbl_driver_study.py --rest CORNER:TEMP` runs the retention bench with WBL at either rest level. `make column-mux2-study` runs the four-slice column mux and read latch, as built, behind the read path's sense inverters at the ten points, with `--extracted` and `--schematic` as above and `--buffered` for a buffer after each sense inverter. `doc/wbl_driver_mux.md` records the figures of both cells. The retention study installs matplotlib, the `study` extra of the package, for its plot.

## 2 Required tools

The tools below must be on `PATH`. They come with the chip design machine and are not installed by the Makefile.

| tool      | use |
|-----------|-----|
| `signoff` | sign-off: DRC, LVS, extraction, the specification and the lock of the limits |
| `magic`, `netgen` | called by `signoff` for DRC, extraction and LVS |
| `klayout` | called by `signoff` for the kit's DRC deck |
| `ngspice` | benches and characterisation runs |

The process kits are read from `$PDK_ROOT` (sky130A and ihp-sg13g2).

## 3 Sign-off

Sign-off is the installed `signoff` command, configured in `signoff/gc_<kit>.toml`. Each configuration includes the locked limits file of its name. Only a run whose last line is `SIGNOFF PASS` is signed off. A verdict of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of what is not met or not built yet.

## 4 Layout of the repository

The repository is arranged as shown in the table below.

| path | contents |
|------|----------|
| `rhomemtile/kits/` | layers, design rules, devices and models of each kit |
| `rhomemtile/description.py` | the cell description and its layout and netlist back ends |
| `rhomemtile/primitives/` | MOS stack, taps and tap ring, guard ring and isolated p-well, via stack, array and slice stack |
| `rhomemtile/sizing/` | hand sizing of the bitcells |
| `rhomemtile/cells/` | bitcells with their array variants, the core tile and the periphery cells |
| `rhomemtile/floorplan.py` | row and column pitch from the array bitcell, and the pitch of each slice kind |
| `rhomemtile/benches.py` | rendering of the testbench templates per kit |
| `rhomemtile/retention.py` | retention analysis of the decay waveforms |
| `benches/` | testbench templates, study scripts, characterisation runs and review runs |
| `signoff/` | configurations, the copied limits and the pending list |
| `tests/` | pytest suites, and the deliberate test bugs of the fault entries in `tests/faults/` |
| `doc/` | design notes, sizing notes, studies, the bench definitions, their design review and the review table |
