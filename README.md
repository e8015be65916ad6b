<!-- ------------------------------------------------------------------------
  README.md : ferry-readout, SKY130 readout primitives
------------------------------------------------------------------------- -->

# ferry-readout

ferry-readout is a Rust crate of typed SKY130 layout primitives and the pixel readout column built from them.
The primitives so far are the finger device in three flavours (nfet_01v8, nfet_01v8_lvt and the native nfet_03v3_nvt), the matched pair, the common-centroid mirror, the p-tap guard ring, the cap_mim_m3_1 unit-cap array, the res_high_po resistor and the n+/p-well photodiode.
Each primitive is a struct of validated sizes. Its SPICE subcircuit, its GDS (written with gds21) and its LEF abstract (written with lef21) all come from one circuit description, so the views cannot drift apart.
The sign-off checks the GDS against the kit's rules (KLayout and Magic DRC) and against the SPICE (Magic extraction and netgen LVS). LVS compares the connectivity, the pins and each device's W, L and nf. It does not compare the junction areas and perimeters (ad, as, pd, ps), which a test holds against a hand calculation, nor resistor bodies, and it cannot judge a lone guard ring, which holds no device. checks/ring_continuity.py stands in for the rings' LVS, as signoff/pending records.
The readout column (pixel, M6/M7 diode-connected column load, bias mirror and CDS) follows the diode-connected-load image sensor of Elsayed and Mekky. Its cells are written from the committed sizing as schematics built from the primitives' circuit descriptions, and until they are laid out the sign-off holds the schematic of the column to every row of the specification at all 15 corners.

## 1. Commands

Two commands do all the work on a fresh machine, from the project's root.

| Command | What it does |
|---|---|
| `make` | builds the `ferry` command in the release profile (target/release/ferry), writes every layout and netlist of the size matrix and the readout schematics into build/, and runs `signoff run signoff/readout.toml` |
| `make test` | runs the crate's tests, the checks' tests, the ring, centroid and resistor-body checks, the datasheet check, the sizing's predictions against the committed deck figures, the analytic noise model against .noise, the mirror ratio and the passives' figures on extracted netlists, then the full sign-off with the column's benches, the conversion-gain check on that run and signoff/pending, and ends on the sign-off's verdict line |

CI runs `.ci/run`, which installs what it needs, calls `make test` and fails when the sign-off ends in SIGNOFF FAIL or SIGNOFF ERROR.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every part of the specification that is not built or not met yet.

`ferry build [--out DIR] [CELL ...]` writes the named cells, or the whole matrix and the readout cells, as DIR/spice, DIR/gds and DIR/lef. The readout cells (pixel, column_load, column_load_nom7, cds, column, column_nom7) are SPICE only for now, and naming one of them writes all six (`make schematics`). A cell name encodes every parameter (nfet_lvt_w1000_l500_nf2 is a low-Vt device of two 1 µm fingers of 0.5 µm length), and an unknown name or a size off the grid stops the build with a message that names it.

`ferry gmid` sweeps the three nfet flavours at the 15 corners in ngspice and writes the gm/ID tables in data/gmid (`make gmid`, not part of CI), and `ferry size` prints the column's sizing with the figures that it predicts from those tables at every corner (`make size`). `make sizing-deck` runs the schematic-level deck of the sized pixel and column load at every corner and compares the predictions with it. `make check-sizing`, part of `make test`, needs no ngspice. It holds every compared figure of the committed sizing within 10 % of the deck figures kept in tests/cases/sizing/record, and fails when the number of compared figures differs from the count recorded there or when a figure listed there as a miss comes within 10 %. `make sizing-record RUN=NAME` keeps that run, `ferry size --sweep` and the sizing search in runs/NAME for doc/sizing.rst.

After the sizing and its table of figures, `ferry size` prints each binding row's worst corner with its margin, and then every corner at which a row misses, with the figure and its limit. Its last line names the missed rows (`ferry: predicted to miss integrated_noise, nonlinearity`).
The exit status tells a missed row from a failed prediction, as listed below. Every other command exits with 1 when it fails.

| Exit status of `ferry size` | Meaning |
|---|---|
| 0 | every binding row is predicted met at every corner |
| 1 | at least one row is predicted to miss |
| 2 | the figures cannot be predicted (a table missing or refused, a model error, a NaN or infinite figure at some corner), or an option is wrong or an output file cannot be written |

`ferry model` evaluates the paper's output-noise model of the column (its equations 3 to 10, with the floating FD and the sign corrected) at an ngspice operating point of column and column_nom7, with the device noise currents from the gm/ID tables, and compares it with ngspice's .noise at the same point (`make noise-model`, part of `make test`). It prints the integrated noise from 1 kHz to 100 MHz and the densities at 1 kHz, 100 kHz and 1 MHz beside .noise, with each term's share, and fails when a figure at tt_27 differs by more than 25 %. The same figures at ss_85, sf_85 and ff_m40 are printed and gate nothing. doc/noise_model.rst gives the model and its figures.

The column's benches are in tb/column. `make characterise` runs the variant without M7 and the long forms of the benches at every corner on the schematic (not part of CI), and `make column-record RUN=NAME` keeps that and the last sign-off run in runs/NAME for doc/column.rst.

`ferry centroid [CELL ...]` checks that the matched devices of the pairs and mirrors share one centroid within one grid step, and `make test` runs it on the matrix.

`make bench` times cell generation against Magic's own PCells and is not part of `make test`.
Every finger device of the matrix is generated by the crate (examples/bench_cells.rs) and by the kit's device generator in Magic (bench/magic_pcells.tcl) with the same width, length and fingers, BENCH_REPETITIONS times each (100 by default).
Each tool writes the GDS of every cell, and the crate also writes the SPICE and LEF, as `ferry build` does.
The kit is read and Magic's technology is loaded once, before the timing starts.
Both tools run on the first core that the caller allows, so `taskset -c 3 make bench` runs them on core 3. The last run's cells are kept in build/bench.
The bench prints the devices with Magic's PCell for each, then the lines below. Times are CPU seconds (user and system), because the machine may be shared.

| Line | Meaning |
|---|---|
| devices | the number of finger devices generated |
| repetitions | how many times each tool generates each device |
| ferry seconds | the crate's time for all repetitions |
| Magic seconds | Magic's time for all repetitions |
| ratio | Magic seconds over ferry seconds |

The bench fails without printing a ratio when a tool is missing, a cell is not written, a result line is missing or unreadable, or a time is zero.

## 2. First run on a new machine

The project is built from its root with `make test`, which needs the tools of section 3 and the kit under $PDK_ROOT.
Rust is found through RUSTUP_HOME and CARGO_HOME, which .ci/run sets to /root/.rustup and /root/.cargo, as below.
On a machine without a cargo on PATH, .ci/run installs Debian's cargo package instead. That route has not been run in this project.

```
export RUSTUP_HOME=/root/.rustup CARGO_HOME=/root/.cargo
export PATH="$CARGO_HOME/bin:$PATH"
make test
```

The expected last line is SIGNOFF OPEN for as long as signoff/pending holds rows, and make test passes with it. SIGNOFF FAIL or SIGNOFF ERROR fails the run.
A run leaves its output in build/. The sign-off empties build/signoff/readout/ at the start of each run, so its report.json always belongs to the last run.

| Path | Contents |
|---|---|
| build/spice, build/gds, build/lef | the three views of every cell of the matrix |
| build/signoff/readout/report.json | the sign-off's verdict, figures and items |
| build/signoff.out | the sign-off's printed report |
| doc/primitives.rst | the datasheet of the primitives, whose figures name their run under runs/ |
| doc/mirror_ratio.rst | the mirrors' output current against input current on their extracted netlists |
| doc/passives.rst | the unit-cap arrays' capacitance, the resistors' resistance and the photodiodes' junction capacitance on their extracted netlists, against hand calculations |
| doc/sizing.rst | the gm/ID tables, the column's sizing, its headroom at 15 corners and its predictions against the schematic-level deck |
| doc/column.rst | the column's schematic against every row of the specification at 15 corners, with and without M7 |
| doc/noise_model.rst | the analytic output-noise model against .noise, with its terms and its sign fault |

Cell names give every size in nanometres, so nfet_w420_l150_nf1 has one finger 420 nm wide and 150 nm long.
`ferry list` prints the kinds of cell with their ranges, and the matrix.

## 3. Tools

The project needs the tools below. The process kit is sky130A under $PDK_ROOT (default /opt/pdk).

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and netgen), extraction, LEF and the specification's benches |
| ngspice | simulation of the benches and studies |
| Magic, netgen | extraction and LVS, run through signoff, and Magic's PCells in `make bench` |
| KLayout (Python module klayout.db) | the project's own layout checks under checks/ |
| Rust (cargo) | the crate and the `ferry` command |

## 4. Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| src/ | the crate: foundation (lengths, kit layers and bins, drawing rules), views (device models, circuit and SPICE, layout and GDS, LEF) and the size matrix |
| src/primitives/ | the primitive cells and the writing of their three views |
| src/readout/ | the readout cells, written from the column sizing |
| src/bin/ | the `ferry` command |
| signoff/ | readout.toml, the copied specification readout.limits.toml, and pending |
| checks/ | KLayout Python checks |
| tb/ | ngspice benches and probes |
| doc/ | datasheets, design review and studies |
| tests/ | the crate's and the checks' tests, with their cases in tests/cases/ and the fault patches in tests/faults/ |
| data/gmid/ | the generated gm/ID tables, one per flavour and corner |
| examples/ | the sizing's grid search, run by hand, and the crate's side of `make bench` |
| bench/ | the benchmark against Magic's PCells |
