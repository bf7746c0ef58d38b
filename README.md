# icy-crossings

icy-crossings characterises standard cells of sky130 and IHP SG13G2 from their transistor netlists with ngspice. It keeps each output waveform as a set of crossing times, so that a delay can be measured again at any pair of trip points instead of being extrapolated. The Liberty tables it writes are re-measured from those stored waveforms at each kit's own thresholds. A table solver of its own simulates the same cells from swept device tables, fills the same store, and is held to ngspice on points that no table saw. For the mixed-threshold study, a current source built from the stored waveforms drives a lumped or pi net into the load pin's receiver charge curve, and its load-pin crossings are held to full two-stage ngspice runs.

## Set-up

You need these tools on the machine:

| tool | used for |
|---|---|
| ngspice (45 or later) | every simulation |
| `setpriv` (util-linux) | starting each ngspice so that it ends with its command |
| OpenSTA (`sta`) and Yosys | reading the written Liberty files, through sign-off |
| the PDKs under `$PDK_ROOT` (`sky130A`, `ihp-sg13g2`) | device models, cell netlists, Liberty headers and LEF |
| `signoff` | the project's sign-off (see below) |
| Python 3.11 with a venv | the package `crossings` and its tests |

The Python packages are numpy, scipy, liberty-parser, spicelib and pytest, all installed from PyPI as they are named.

Two commands set everything up and check it:

```
make
make check
```

`make` creates the venv `.venv` with the package and its test extra when it is missing, characterises every built cell at every corner where it is built, one cell a task, and assembles one Liberty file per kit and corner under `build/liberty/`. It then checks the table solver against ngspice at every corner and writes `reports/solver/<kit>.md`, which needs the device tables of every set (`make tables`), and measures the receiver curves of every built cell at every corner. Use `make -j2` (or more) to run cells in parallel, each with one ngspice process. `make check` runs the tests that need no device tables. `make check-tables` runs those under `tests/tables/`, which need the four sample sets swept and checked (`make tables-sample`), and CI runs them after its sweeps.

## What is built

| kit | corner | cells written | kit median error against the shipped tables (limit 25%) |
|---|---|---|---|
| sky130 | tt_025C_1v80 | inv_1, nand3_2, a21oi_1, clkbuf_8 | 6.92% over 17392 entries |
| sky130 | tt_100C_1v80 | inv_1, nand3_2, a21oi_1, clkbuf_8 | 7.31% over 17300 entries |
| sky130 | ss_100C_1v60 | inv_1, nand3_2, a21oi_1, clkbuf_8 | 20.00% over 18612 entries |
| sky130 | ss_n40C_1v60 | inv_1, nand3_2, a21oi_1, clkbuf_8 | 18.38% over 9392 entries |
| sky130 | ff_100C_1v95 | inv_1, nand3_2, a21oi_1, clkbuf_8 | 11.60% over 17172 entries |
| sky130 | ff_n40C_1v95 | inv_1, nand3_2, a21oi_1, clkbuf_8 | 11.27% over 17096 entries |
| sky130 | ss_n55C_1v60 | inv_1, nand3_2, a21oi_1, clkbuf_8 | no shipped table |
| sky130 | ff_n55C_1v95 | inv_1, nand3_2, a21oi_1, clkbuf_8 | no shipped table |
| sg13g2 | typ_1p20V_25C | sg13g2_nor2_1, sg13g2_inv_4 | 6.36% over 4748 entries |
| sg13g2 | slow_1p08V_125C | sg13g2_nor2_1, sg13g2_inv_4 | 6.21% over 5200 entries |
| sg13g2 | fast_1p32V_m40C | sg13g2_nor2_1, sg13g2_inv_4 | 6.12% over 4696 entries |
| sg13g2 | fast_1p32V_m55C | sg13g2_nor2_1, sg13g2_inv_4 | no shipped table |

The sky130 cell names carry the prefix `sky130_fd_sc_hd__`. The medians come from `signoff run -j 2` on both configurations in the fresh-clone CI run of commit 6e958db, on the libraries that the run assembled from its six fresh cell groups and the committed groups of the rest. Sign-off takes each median over the entries of the written delay and transition tables that lie inside the kit's grid, with the kit's matching table read bilinearly at each entry's slew and load, so each region of a table weighs in by the number of entries that its refined grid placed there. The B1 arcs of `sky130_fd_sc_hd__a21oi_1` are written as one `when` arc per side state, so its tables hold three times as many B1 entries as before, and the entry counts of the sky130 corners rose with them. At ss_100C_1v60 the median is 20.00%, the closest of any corner to the limit, and `sky130_fd_sc_hd__clkbuf_8` lies furthest from the kit there, at 23.5%. The kits ship no Liberty file at -55 °C, so sign-off's reference check has nothing to compare at ss_n55C_1v60, ff_n55C_1v95 and fast_1p32V_m55C, and those corners are held only by the direct ngspice runs of sign-off's `arcs` check and by the project's own re-measurement check.

Every cell of the specification is built at every corner, 40 cell groups in all. Two rules make the last two possible. A crossing is the last crossing of its level, and an output may return against its edge only below share 0.1, where each point records its dip band (`sky130_fd_sc_hd__clkbuf_8` at ss_100C_1v60, 5 ps and 0.5 fF, dips to share 0.021 before it falls). An arc that several side states sensitise is written as one `when` arc per state with that state's own tables, so no table mixes two states (`sky130_fd_sc_hd__a21oi_1` at ff_100C_1v95 has B1 states whose delays cross near 1.49 ns and 6.12 fF while their transitions differ by 8%). The sections "Waveform store" and "Liberty" of `doc/method.rst` give the rules. Every part that is not built yet is listed in `signoff/pending`. Whole timed paths are not compared with ngspice yet, and the written libraries already miss the 10% path bound on short paths where a cell with a fast input edge drives several real input pins: each pin capacitance counts Miller charge that flows after the driving cell's 50% point, so OpenSTA's delay of that cell comes out too long, which is optimistic for hold checks.

Device tables are built for every process and temperature of both kits' corners, 8 sets for sky130 and 4 for sg13g2, each swept in one ngspice process on one core. Each set is checked against direct ngspice runs off the grid, and its drain, source, body and gate charge differences against ngspice ramps on paths where no DC channel current flows.

| kit | sets | geometries | time a set | worst current off the grid (limit 1%) | worst charge difference off the grid (limit 2%) | worst charge difference against the ramps (limit 2%) |
|---|---|---|---|---|---|---|
| sky130 | 8 | 5 | 125 to 188 s | 0.77% | 0.79% | 0.44% |
| sg13g2 | 4 | 6 | 97 to 120 s | 0.29% | 0.05% | 0.09% |

The figures come from the last `make -j6 tables` of this work on this repository's machine (8 cores, six sets at a time, with part of the test suite running beside it, which lengthens the times). The per-set figures and the alpha-power fits are in `reports/tables/<kit>.md` and `reports/alpha/<kit>.md`, written by `make reports` from that run. The sg13g2 fits meet their aim (an RMS of at most 5% and an on-current within 5% of ngspice) at every set. 20 of the 24 sky130 fits miss it, each named in the report's first lines: their on-currents lie 5.2% to 9.6% above ngspice and three of them have an RMS of 5.1% to 6.0%. CI sweeps and checks only the typical and -55 °C set of each kit, two sets at a time.

The table solver simulates every cell of the specification from the device tables of its corner's process and temperature, with backward Euler and Newton iteration, and fills the same waveform store as ngspice. `python -m crossings solver-check` holds it to ngspice at 13 points an arc between grid lines, comparing delays at 50% and 20%, slews and the crossing of every stored share above the point's dip band against the bound of 5% or 2 ps. In the `make -j7 all` run behind the committed groups every cell passed at every corner, 40 cells and corners in all. The worst value used 0.59 of the bound (share 0.02 of `sky130_fd_sc_hd__nand3_2` at ff_n40C_1v95), and ngspice's wall time over the solver's on the same points ran from 0.24 (`sg13g2_inv_4` at slow_1p08V_125C) to 2.17 (`sky130_fd_sc_hd__inv_1` at ss_100C_1v60), median 1.10, with seven tasks at a time on this machine's eight cores, cell characterisations among them. `reports/solver/<kit>.md` gives every cell and corner, and the section "Table solver" of `doc/method.rst` gives the method.

The first step of the mixed-threshold study is built: receiver charge curves of every input pin, edge and side state, unloaded output runs and own output capacitances of every arc, a current-source driver built from the stored waveforms, and its response through a lumped or pi net into the load pin's curve. `make receiver-report` drew 12 chains for every ordered pair of cells and net kind at the four sample corners, predicted each and ran it in ngspice. The table gives how many chains had a figure past 5% or 2 ps (the load pin's 20%, 50% and 80% crossings, its 20-80 time and the 20%-to-50% and 50%-to-20% net delays), for the current source into the charge curve beside the same source into the two Liberty receiver capacitances and the plain read-out of the stored waveform at the net plus the pin's charge.

| kit | chains run | charge curve | two capacitances | plain read-out | worst of the charge curve, as a share of its bound |
|---|---|---|---|---|---|
| sky130 | 765 of 768 | 3 | 181 | 345 | 1.46 |
| sg13g2 | 192 of 192 | 14 | 78 | 133 | 3.21 |

These figures come from `python -m crossings receiver-report --kit sky130 --workers 6` and `--kit sg13g2 --workers 2`, the commands of `make receiver-report`, run at commit f3b2df8 on this repository's machine, on the stores of the `make -j7 all` run behind the committed groups and on receiver files measured with the code of that commit. They took 128 s together. Three sky130 chains did not run: in each a weak driver with a slow input drives a net under 1 fF into `sky130_fd_sc_hd__clkbuf_8` with more than 500 fF on its output, and the net comes back 1.35 to 1.92 mV after share 0.1, which the store's glitch rule fails, so the command ends with FAIL. The sg13g2 misses lie mostly where `sg13g2_nor2_1` drives `sg13g2_inv_4`. `reports/receiver/<kit>.md` lists every miss and failure, and the section "Receiver curves and the current-source driver" of `doc/method.rst` gives the method. CI measures the receiver files of its six sample groups and of `sky130_fd_sc_hd__nand3_2` at tt_025C_1v80, holds the nine review cases of `tests/cases/receiver_cases.toml` against their committed ngspice figures (one of them, the rising Miller case of R5-4, is a listed miss), and runs two drawn chains for each pair and net kind of the cells it characterised.

## CI times

`.ci/run` prints the wall time of each step. CI characterises the six cell groups of its sample and takes the other 34 as committed. The table gives the step times of three fresh-clone CI runs (empty HOME, two jobs in every step, on this repository's machine) beside the budget lines of the plan: commit 6e958db, commit f30794f, the first with the receiver step, and commit 7ff2268, the newest.

| step | 6e958db | f30794f | 7ff2268 | budget line |
|---|---|---|---|---|
| install | 39 s | 69 s | 29 s | 1 min |
| tests (`make check`, 421 tests) | 280 s | 378 s | 148 s | 6 min |
| device sweeps, table checks and charge ramps, 4 sets | 293 s | 408 s | 174 s | 7.5 min, with the fits |
| alpha-power fits and table reports | 25 s | 33 s | 13 s | |
| table solver: `make check-tables` (6 tests) and the solver check at the 4 sample corners | 218 s | 385 s | 120 s | 5.5 min |
| characterisation of the 6 sample groups | 360 s | 521 s | 211 s | 10 min |
| step halving on the 6 sample grids | 68 s | 109 s | 44 s | 3 min, with the re-measurement |
| re-measurement of the 6 sample stores | 51 s | 86 s | 30 s | |
| receiver curves of 7 cells, `make check-study` (107 tests) and 40 drawn chains | not built yet | 273 s | 105 s | 5 min, with the study and playback |
| sign-off sky130 | 52 s | 89 s | 39 s | 4 min, both kits |
| sign-off sg13g2 | 45 s | 81 s | 35 s | |
| SDF, mapping and timed paths | not built yet | not built yet | not built yet | 2 min |
| total | 1432 s | 2434 s | 949 s | 44 min planned, 45 budgeted, 60 allowed |

The run of 7ff2268, which changes only documents and a pending row's reason, passed in 949 s (16 minutes), both sign-offs SIGNOFF PASS, on a fast pass of the machine, and met every line. Its receiver step took 105 s of its 5 minutes.

The run of f30794f passed in 41 minutes, both sign-offs SIGNOFF PASS, on a slow pass of the machine on which every step that both runs share took 32% to 80% longer than in the run of 6e958db. It missed four lines. The install took 69 s against 1 minute. The tests took 378 s against 6 minutes, and two one-off scripts of this work ran beside them for about half a minute. The solver step took 385 s against 5.5 minutes. Step halving and re-measurement took 195 s against 3 minutes. Those four steps ran the same work as in the run of 6e958db. The receiver step met its line at 273 s, which leaves 27 s of its 5 minutes for the study and playback that share it.

In the run of 6e958db every line was met, and its total of 24 minutes leaves 21 minutes of the 45 budgeted for the parts not built yet, which the plan gives 7. The step times move from run to run on this machine: in the CI run of commit 69518f1 the tests took 355 s and the characterisation 512 s, because other runs shared the machine. The fresh-clone CI run of commit 6bb545f, which changes the re-measurement's reading of arc keys and no number, passed in 1723 s on a slower pass of the machine and missed one line: the install took 61 s against its minute. Its other steps met their lines (tests 332 s, sweeps and fits 380 s, solver step 257 s, characterisation 419 s, step halving and re-measurement 144 s, sign-off 68 s and 60 s). The fresh-clone CI run of commit 125b430, which changes only this file, passed in 1600 s and missed another line: step halving and re-measurement took 111 s and 94 s, 205 s against their 3 minutes, where the runs of 6e958db and 6bb545f took 119 s and 144 s on the same code. Its other steps met their lines (install 51 s, tests 237 s, sweeps and fits 284 s, solver step 202 s, characterisation 452 s, sign-off 91 s and 75 s). Both misses follow the machine, not the code, and the step-halving and re-measurement line has the least room of any. `python -m crossings summary` in the characterisation step prints the wall time a point of each group. In the run of commit 6e958db the worst values of the solver check at the sample corners ranged from 0.34 to 0.58 of the bound, and ngspice's wall time over the solver's from 0.31 to 2.22, as its `build/reports/solver/` gives them.

## Adding a cell or corner

1. Add the cell to the corner's list in the `[built]` table of `kits/<kit>.toml`.
2. Refine its grid with `make grid/<kit>/<corner>/<cell>`, which writes its entry into `kits/<kit>.grids.toml`.
3. Characterise it with `make corner/<kit>/<corner>`, then commit its cell group with `make samples`.
4. Remove its row from `signoff/pending`. `tests/test_groups.py` fails until the pending list and the committed groups agree with the `[built]` table.

CI characterises only the six cell groups listed in `crossings/tasks.py` and takes every other group as committed. To put a new cell in that sample, add it there and give it a `[[rebuilt]]` entry in `signoff/<kit>.toml`. A test fails when the two differ.

Each committed group records hashes of the decks, simulator settings, kit entries, grid, PDK files and package modules it was made from. When you change any of them, a comment in a hashed module included, the assembly refuses the committed groups and names each change. Then run `make all` and `make samples`, and commit every group. `make all` also runs the solver check at every corner. On this repository's machine (eight cores) `make -j7 all` took 1109 s for the 40 groups committed here and the 12 solver checks, with the device tables of every set already swept.

## When a run fails

A cell whose run fails is left out of its corner's library and marked by `build/store/<kit>/<corner>/<cell>.failed`, which holds the reason. The command exits with 1 unless `signoff/pending` lists the cell. `python -m crossings liberty` refuses a store that was simulated from other decks, settings, kit entries, grid, PDK files or ngspice version, and names each change. You then characterise the cell again. A damaged store stops every command with its path. A second command on a cell that another run holds stops at once and names that run. Ctrl-C or SIGTERM ends every ngspice process that the command started, and a SIGKILL of the command ends them too, because each is started with a parent-death signal. A command stops while an ngspice of an earlier run still runs in one of its run folders, and names its process id. The section "Failed, stale, damaged and concurrent runs" of `doc/method.rst` gives the rules.

## Sign-off

The project is signed off by the command `signoff`, which is installed on the machine and is not part of this repository. CI runs `signoff run -j 2 signoff/sky130.toml` and `signoff run -j 2 signoff/sg13g2.toml` whole on what it has just built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list. Both kits reached SIGNOFF PASS in the fresh-clone CI run of commit 6e958db, with every cell built at every corner. sg13g2 had reached it before, in the CI runs of commits 93bb4e2, a65d09f, f873345 and 5cf950d. A release also waits for the project's own rows in `signoff/pending`.

The specification's files (`signoff/*.limits.toml`) are locked copies and must not be edited.

## Common tasks

| command | what it does |
|---|---|
| `make` | characterise every built cell and corner and assemble each corner's library |
| `make check` | run the tests |
| `make cell/sky130/tt_025C_1v80/sky130_fd_sc_hd__nand3_2` | characterise one cell at one corner into `build/store/` and `build/cells/` |
| `make corner/sky130/tt_025C_1v80` | characterise the cells of one corner and assemble its library |
| `make -j2 cells-sample` | characterise the six cell groups of the CI sample and assemble every corner's library, with the committed groups of the other cells |
| `make steps` | halve the stored step on every built grid and check that no crossing moves by more than 0.1 ps or 0.1% |
| `make steps-sample` | the same on the grids of the CI sample |
| `make remeasure` | compare re-measured delays at 50/50, 20/50, 50/20 and 20/20 and slews 20-80 and 10-90 with direct ngspice `.measure` runs off the grid, for the stores of the CI sample |
| `make remeasure-kit KIT=sg13g2 CORNER=typ_1p20V_25C CELLS=sg13g2_inv_4` | the same for the named stored cells, or for every built cell of the corner without `CELLS`; the report of some cells is named after them, such as `build/reports/remeasure/sg13g2_typ_1p20V_25C+sg13g2_inv_4.md` |
| `make signoff` | run sign-off on both kits with two jobs |
| `python -m crossings receiver --kit sky130 --corner tt_025C_1v80` | measure the receiver charge curves, unloaded output runs and own output capacitances of the built cells into `build/store/<kit>/<corner>/<cell>.receiver.npz`; `make receivers` does it for every built cell and corner |
| `python -m crossings predict --case "R4-2 lumped rise"` | predict a review case by the current source, the two-value receiver and the plain read-out, and print it beside a full ngspice run of the chain; `--all --write tests/cases/receiver_cases.toml` runs every case and writes the committed file |
| `make receiver-report WORKERS=6` | draw 12 chains for every pair and net kind at the sample corners, predict and run each, and write `reports/receiver/<kit>.md` |
| `make check-study` | run the tests under `tests/study/`, which need the stores and receiver files of the CI sample |
| `make grids` | refine the NLDM grid of every built cell and corner into `kits/*.grids.toml` |
| `make samples` | copy every cell group just built to `liberty/<kit>/<corner>/<cell>.lib` as the committed groups |
| `make liberty-from-store KIT=sky130 CORNER=tt_025C_1v80` | write the corner's cell groups and library again from the stored waveforms, with no new ngspice run; `CELLS=a,b` writes those cells and a library of them alone under `build/liberty/<kit>/<corner>/subsets/`, which sign-off does not read |
| `python -m crossings summary` | list the points, failed points and wall time a point of every store |
| `make tables` | sweep the device tables of every process and temperature of both kits, check each set against direct ngspice runs and check its drain, source and body charges against ngspice ramps |
| `make tables-sample` | the same for the four sets that CI runs (typical and -55 °C of each kit) |
| `make reports` | fit the alpha-power law and write `reports/alpha/<kit>.md` and `reports/tables/<kit>.md`, which needs every set of both kits swept and checked |
| `make reports-sample` | the same for the four sample sets, under `build/reports/` and names that list the sets |
| `python -m crossings sweep --kit sky130 --process ff --temp -55` | sweep one set into `build/tables/sky130/ff_n55C/` |
| `python -m crossings table-check --kit sky130 --process ff --temp -55` | compare one set with direct ngspice runs off the grid |
| `make check-tables` | run the tests that need the sample sets swept and checked |
| `make solver/sky130/tt_025C_1v80` | run every cell of the specification at one corner in the table solver and in ngspice on points between grid lines, and write the corner's record under `build/solver/check/` |
| `make -j2 solver-sample` | the same at the four sample corners, then the reports of those corners under `build/reports/solver/` |
| `make solver-reports` | the same at every corner, then `reports/solver/<kit>.md` |
| `python -m crossings characterise --engine solver --kit sky130 --corner tt_025C_1v80` | after the corner's solver check, fill the store of every built cell that passed it with the table solver on its grid, under `build/solver/store/`, and write its cell groups under `build/solver/cells/`; `python -m crossings liberty --build build/solver ...` reads that store as it reads the ngspice one |

The method, the store layout and the rules for each part are described in `doc/method.rst`. The findings of the design review and what covers each are in `doc/design_review.rst`.
