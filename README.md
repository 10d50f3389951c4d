# VELA

VELA (Variation-Extracted Liberty Arcs) characterises the sequential cells of sky130_fd_sc_hd into a Liberty library from its own ngspice runs on the kit's Magic layouts. This release writes the nominal tables of sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__sdfxtp_1, sky130_fd_sc_hd__edfxtp_1, the transparent latch sky130_fd_sc_hd__dlxtp_1 and the clock gate sky130_fd_sc_hd__dlclkp_2 at tt_025C_1v80 and, where each has passed its Monte Carlo validation, the early and late sigma tables of their delays, transitions, setups, holds, recoveries and removals. The setups and holds that the kit's Verilog conditions on SCE or DE carry `when` and `sdf_cond`. edfxtp_1's minimum CLK high pulse width and dlclkp_2's setup and hold of a falling GATE are left out with their sigma tables, because each misses the off-grid bound, and stand in `signoff/pending` with their errors. Each cell is described as data in cells/CELL.toml. The other two corners are not built yet and stand in `signoff/pending`.

## Set-up

Two commands do all the set-up on a fresh machine, `make lib` to build the library and `make test` to pass the tests. Each creates the virtual environment `.venv` from `pyproject.toml` when it is missing. `make pelgrom` is needed only when the kit's models or a cell's layout change, since its results are committed, and `make lib` runs it for a corner that has none.

| Command | What it does |
|---|---|
| `make pelgrom` | extracts the six cells, runs `vela pelgrom` on the full grid at each corner of `CORNERS` (by default the three locked corners) and copies build/pelgrom/CORNER/fit.json and kit_sigma.json into reports/pelgrom/CORNER/, where they are committed |
| `make lib` | extracts the six cells and builds every described cell at every corner, one cell-corner at a time, with `vela build` (`vela char` with `--sigma sens --sigma mc --mc 200 --seed 1`), putting each into `lib/`, `reports/` and `signoff/` as it passes; a corner without a committed Pelgrom fit gets `make pelgrom` first |
| `make test` | extracts the six cells, runs pytest, checks reports/builds.csv against the current inputs, characterises the cells of `cells/sample.txt` (dfxtp_1) afresh into `build/out/`, runs the spot check of every other described cell against the committed library and keeps its fresh constraint values in `build/out/`, checks constraints off the grid (dfxtp_1 against its fresh tables and every other cell of the library against the committed tables), runs the second simulations (capacitance, leakage and internal energy of dfxtp_1, the clear delay and removal of dfrtp_4 and the conditional setups of sdfxtp_1 and edfxtp_1 against the committed library), runs `vela pelgrom` on a reduced grid with the held-out check and the kit sigmas of dfxtp_1, dfrtp_4 and dlxtp_1 into build/pelgrom/, which its Monte Carlo steps read in place of the committed ones, the delay sensitivity at the six points of each table where its screening is decided and checked, the constraint sensitivity at its validation points against the committed tables, the Monte Carlo reference and its gates, the constraint sensitivity and 50-sample Monte Carlo gate at the subgrid point (0, 0) of dfrtp_4's removal and of the setup of D on dlxtp_1, the constraints of the two criteria that dfxtp_1 lacks, from the spot check's fresh values, checks the committed validation rows against fresh ones and the committed library against the fresh one, maps the small design of sta/ onto the committed library with Yosys, runs `signoff run signoff/vela.toml` with the planted faults, prints `signoff/pending` and the cost of every step against the budget |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| Magic 8.3 | layout extraction |
| OpenSTA (`sta`), Yosys | read by signoff; Yosys also maps the small design of sta/ |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| `$PDK_ROOT/sky130A` | netlists, layouts, LEF, the shipped Liberty (header attributes only) and libs.tech/combined models |

The Python dependencies are numpy, scipy, pandas, liberty-parser, jinja2, joblib, matplotlib and pytest.

## Commands

| Command | Result |
|---|---|
| `vela extract --cells cells/seq6.txt` | build/extracted/CELL.spice for each cell, with the kit netlist's port order, junction areas and parasitic capacitors |
| `vela char --cells cells/seq6.txt --netlist extracted --sigma sens --sigma mc --mc 200 --seed 7 -o out/` | nominal tables, sensitivity sigma of every table, the Monte Carlo reference and the validation rows, and out/CORNER/CELL.lib of each described cell with its admitted sigma tables |
| `vela lib -i out -o lib` | lib/vela_sky130_fd_sc_hd__CORNER.lib, the header attributes of the kit's Liberty of that corner with the cell groups |
| `vela pelgrom --device sky130_fd_pr__nfet_01v8 --device sky130_fd_pr__pfet_01v8 --seed 11 --mc 200` | mismatch arrays of each device, the Pelgrom fit with geometry factors, the held-out check, the split into nominal, correlated and uncorrelated parts, and the kit's own sigma at every geometry of the cells, in reports/pelgrom.md |
| `vela sensitivity --cells cells/seq6.txt -i out --fit reports/pelgrom/tt_025C_1v80/fit.json` | early and late sigma tables of every delay and transition table in out/CORNER/CELL.lib, with the parameters of negligible share screened off the corners and centre of each table, and reports/sigma_CELL_CORNER.md |
| `vela sensitivity ... --points screening` | the same at the four corners, the centre and the check point (2, 4) of each table alone, into out/CORNER/CELL.sigma_points.json, with no delay sigma table in out/CORNER/CELL.lib |
| `vela montecarlo --cells cells/seq6.txt -i out --samples 200 --seed 1` | kit mismatch Monte Carlo at the validation points, with each sample's drawn shifts |
| `vela validate --cells cells/seq6.txt -i out` | sensitivity sigma against the Monte Carlo reference, the shift check and the early and late order, as rows in reports/validation/CORNER.csv |
| `vela constraint-sigma --cells cells/seq6.txt -i out --fit reports/pelgrom/tt_025C_1v80/fit.json --points subgrid` | early and late setup and hold sigma tables on the 3 x 3 subgrid in out/CORNER/CELL.lib, each shifted parameter screened, stood in by its linear change or searched again, as doc/design.rst gives |
| `vela constraint-validate --cells cells/seq6.txt -i out` | constraint sigma against 50 Monte Carlo samples at two opposite corners of each table, as rows in reports/validation/CORNER.csv, and the constraint section of reports/sigma_CELL_CORNER.md |
| `vela check-sigma lib` | fails when a sigma table of the library lacks a passing validation row for exactly its values |
| `vela rebuilt lib/LIB build/lib/LIB --sample --absent-in-built GROUP` | the committed library against a fresh one, figures within 1% or 0.5 ps, with the named groups allowed to be missing from the fresh one; with `--sample` only the cells that the fresh library holds are compared and the others are named |
| `vela rebuilt ... --points-of build/out/CORNER/CELL.sigma_points.json` | as above, and the committed sigma tables that the file covers compared with it at its points alone, naming the points skipped |
| `vela compare out --against shipped --against mc` | for each reference, histograms of the error by class of table and the misses, printed and written as PNG into build/compare/ |
| `vela compare lib/LIB --against shipped --report reports/compare_CORNER.md` | the same against the kit for a library file, with the report of counts, medians, largest misses and pulse widths |
| `vela offgrid -i out` | direct bisections at the points off the grid of each constraint and pulse table against the table's interpolation |
| `vela offgrid -i out --cells cells/seq6.txt --library lib/LIB` | as above, and every constraint and pulse table of each described cell with no result in the input folder, against the interpolation of the library's table |
| `vela crosscheck -i out` | pin capacitance, leakage and internal energy against second simulations, and the clear or preset delay and the removal of each cell that has them, each against a deck of its own |
| `vela crosscheck -i out --cells cells/seq6.txt --library lib/LIB` | as above, and the clear or preset delay and the removal of every described cell with no result in the input folder, against the tables of the library |
| `vela spot --cells cells/seq6.txt --skip sky130_fd_sc_hd__dfxtp_1 --against lib/LIB` | the first point of every delay, transition, constraint and pulse table of each described cell, each run alone, against the committed library within 1% or 0.5 ps, one row a table |
| `vela spot ... --results build/out` | as above, and build/out/CORNER/CELL.partial.json for each cell, the fresh first value of each constraint table with the grids |
| `vela constraint-sigma --point sky130_fd_sc_hd__dfrtp_4:removal_rising:0,0 -i build/out --fit FIT` | the constraint sigma of that point alone, from the full result of the cell or else its partial result |
| `vela map --library lib/LIB` | sta/pipeline.v mapped by Yosys (clockgate, dfflibmap, then abc onto the kit's combinational cells) into build/paths/CORNER/mapped.v, with the cells mapped printed, failing unless every cell of cells/seq6.txt that the library holds appears. It then writes build/paths/CORNER/mapped.spef with a lumped capacitance for each net, and OpenSTA reads the library, netlist and SPEF, writes mapped.sdf and reads it back, failing on any warning or error in its log. `make paths` runs it on each written library |
| `vela step NAME -- COMMAND` | runs one step of `make test` and prints its wall time, ngspice runs, transients and ngspice core-minutes |
| `vela plan NAME -- COMMAND` | counts the transients that a step of `make test` will run, before it runs |
| `vela budget --budget MINUTES` | the table of the recorded steps and the total of VELA's own ngspice core-minutes, failing above the budget |
| `vela build --cells "dfrtp_4" --corners tt_025C_1v80` | the listed cell-corners characterised with sigma and put one at a time into lib/, reports/ and signoff/, as `make lib` runs it |
| `vela builds --check` | every cell-corner of reports/builds.csv whose recorded inputs differ from the current ones, failing when a description, netlist, fit or kit sigma differs |

`vela char` runs the nominal tables of each described cell alone when `--sigma` is not given. Each setup, hold, recovery and removal table is then bisected at the points off its own grid, as `vela offgrid` bisects them, and where its error at a point passes half the off-grid bound the table takes that point's related and constrained slews in as grid lines and has the new row and column bisected, for two rounds at most. Such a table is written with its own index_1 and index_2, while its sigma tables stay on the 3 x 3 subgrid of the constraint grid. `--sigma sens` adds the sensitivity sigma of every delay and transition table and of every constraint table on its 3 x 3 subgrid. `--sigma mc` adds the Monte Carlo reference at the validation points, with `--mc` samples for delays and `--constraint-mc` samples for constraints (the `--mc` count if not given), the validation gates and admission. A sigma table stays in out/CORNER/CELL.lib only with passing validation rows for exactly its values, so `--sigma sens` alone writes none and says so. The fit is read from reports/pelgrom/CORNER/fit.json (`--fit`) and the kit sigmas from reports/pelgrom/CORNER/kit_sigma.json (`--kit-sigma`). The validation rows go to `--rows` and the reports to `--reports`, by default out/validation and out/reports. A listed cell without a description in cells/CELL.toml is named on standard error as not characterised, and the other cells are written. The step commands below it run one part each, for make targets and debugging.

Before its first run, `vela char --sigma mc` checks that the kit sigmas of every corner hold an entry for each transistor (model, W, L and nf) of the cells that it characterises, and `vela montecarlo`, `vela validate` and `vela constraint-validate` do the same for their cells. The shift check and the early and late order divide their level over the six cells of cells/seq6.txt at the three corners, whatever cells a build lists. `vela validate` and `vela constraint-validate` take another list with `--run-cells`.

A user error (a missing file, an unknown cell or corner, a garbled cell list or option, kit sigmas that are garbled or lack a transistor of the cells run) is one line on standard error with exit status 2. A check that ran and failed exits with status 1, and a failed ngspice run names its deck and run folder. A batch of four or more ngspice runs prints runs done of runs planned on standard error at each quarter of the batch.

`vela sensitivity --points screening` runs every parameter at the four corners and the centre of each delay and transition table, decides the screening there and checks it at (2, 4), as a run over the grid does, and runs no other point. The sigma at each of these six points equals that of a run over the grid. A Liberty table cannot leave a point out, so out/CORNER/CELL.lib then holds no delay sigma table, and out/CORNER/CELL.sigma_points.json holds the figures that the Liberty writer would print at the six points, read back after writing. `vela validate` reads the figures at the four corners from that file, `vela lib` names the cell's delay sigma tables as left out, and `vela rebuilt --points-of` compares the committed tables with the file at its six points, names the 43 points of each table not run, and leaves the tables out of the comparison with the fresh library. A point run without a figure, or a file that is missing or garbled, fails. A later run over the grid removes the file.

`vela constraint-sigma` and `vela constraint-validate` take `--point CELL:TABLE:ROW,COLUMN`, repeated for each point. The named cell then runs that validation point of the 3 x 3 subgrid alone, and joins the run if the cell list lacks it, while every other listed cell keeps all its validation points. TABLE is a table such as `setup_fall` or a timing_type such as `removal_rising`, which names every table of that type. A point of an undescribed cell is named as skipped, since the cell is not built and stands in `signoff/pending`. With `--point`, `--cells` may be left out, and the descriptions are then read from cells/.

A cell that `--point` adds takes its nominal constraints from INPUT/CORNER/CELL.json, the full result of `vela char`. Where that is missing it takes CELL.partial.json, which `vela spot --results` writes with the fresh isolated bisection at the first grid point of each constrained edge and side state. That point is the subgrid point (0, 0). A chosen point that the partial result does not hold is refused before any run, and so is a missing or garbled partial result, each as a user error. `vela offgrid`, `vela crosscheck`, `vela validate` and `vela lib` read only CELL.json, and the partial result holds no tables for them.

`vela crosscheck` compares the clear or preset delay and transition and the removal at one grid point each, within the bounds of doc/design.rst. With `--cells`, a listed cell that has no result in the input folder takes the product's values from `--library`, read by pin, related pin and timing_type, and a missing table or a library that does not parse fails the check. A listed cell with neither a result nor such an arc is named as skipped.

`vela offgrid` bisects each edge and side state of a table alone at each off-grid point, from plus or minus 16 ps around the table's interpolated value, widening until both ends hold, and compares the worst of them with the table's interpolation within the bound of doc/design.rst. A table on the constraint grid has two points, one in the last interval of each axis. Where a table took one of them in as a grid point, the centres of the four cells around it stand in its place, and so on for the points taken in after it. With `--cells`, a listed cell that has no result in the input folder takes its tables from `--library`, read by pin, related pin, timing_type and when. Every such table is read before any run, and a missing table, a pulse table whose axis is not the constraint grid, a constraint table whose axes do not hold it, a cell missing from the library or a library that does not parse fails the check. A listed cell with neither a result nor a description is named as skipped.

`vela spot` reads the slews and loads of the first point from the grids of `vela char` and fails where the committed table starts at another index. A constraint or pulse value is an isolated bisection from the full bracket for each edge and side state, and the table's worst of them is compared. A table missing from the library, or a library that does not parse, fails the check. With no described cell left to check it says so and exits 0.

`--corner` selects the corner (default tt_025C_1v80) and `--jobs` the number of parallel ngspice runs (default: the cores that the process may run on, so that `taskset` limits it). The global option `--build DIR` moves the trimmed models, run folders and result cache out of build/, while the extracted netlists stay in build/extracted.

## Comparing with the kit

`make compare` merges out/CORNER/*.lib with the header into build/compare/, as `vela lib` merges them, and runs `signoff run signoff/vela.toml --only reference` on that library by giving its path to the corner's [vars] entry with `-D`. Signoff interpolates the kit's tables at VELA's grid points and writes build/signoff/vela/models/reference.CORNER.csv. `vela compare out --against shipped` merges out/ again in memory and refuses, with one line and exit status 2, a reference file whose signoff report lists no library of the same SHA-256, as well as a missing report or reference file and a garbled row. It prints, for each corner, a histogram of own over kit less one in percent for each class of table (cell_rise and cell_fall, transitions, setup and recovery, hold and removal, min_pulse_width) with the count and median of each. A constraint entry whose kit value is 10 ps or less goes into a histogram of the difference in picoseconds instead. The misses are every delay and transition entry outside 10% and every constraint entry further than 25% or 10 ps, whichever is larger, from the kit's. With `--against mc` too, a block against the Monte Carlo reference follows. On a copy of the out/ folder of the dlxtp_1 build at 227efa5:

```
$ make compare
$ vela compare out --against shipped --against mc --corner tt_025C_1v80
against the kit's tables at tt_025C_1v80: 600 entries of build/compare/vela_sky130_fd_sc_hd__tt_025C_1v80.lib (own over kit, less one; constraints whose kit value is 10 ps or less in picoseconds)
cell_rise and cell_fall, 168 entries in %, median +5.8%
          below -50%     0
...
           -5 to +0%    18 ###########
           +0 to +5%    51 ###############################
          +5 to +10%    82 ##################################################
         +10 to +15%    17 ##########
...
hold and removal, 102 entries in ps, median +8.9 ps
min_pulse_width, 8 entries in %, median -64.4%
91 delay and transition entries outside 10%:
  sky130_fd_sc_hd__dlxtp_1 D-Q combinational cell_fall (6, 0): own 592.26 ps, kit 531.14 ps, +11.5%
...
histogram build/compare/shipped_tt_025C_1v80.png
sensitivity sigma against Monte Carlo at tt_025C_1v80: 64 rows from 1 cells, median |error| 1.9%, largest -6.1%
...
0 misses
histogram build/compare/mc_tt_025C_1v80.png
```

reports/compare_tt_025C_1v80.md compares the committed library in the same way. Its pulse widths lie 42% below the kit's at the median because of a difference of definition: in every min_pulse_width table of the kit's tt_025C_1v80 Liberty the entries at 0.5 and 1.5 ns equal the full-swing ramp of that slew, so the kit writes the time a pulse takes to reach the far rail there, while VELA writes the narrowest pulse, drawn as a triangle where it is narrower than its ramp, that the cell still stores.

## Costs

Before any step runs, `make test` goes through its steps once with `PLAN=1`, and `vela plan` counts the transients that each will run from the cell descriptions, the grids and the transistors of the extracted netlists. A bisection is counted as if it ran alone from its full bracket, with the reference transient where a delay is pushed out, the two bracket ends and the halvings down to the resolution. So a prediction that holds and a cached deck make the measured count lower, and only a widening or the grid points that a table gains make it higher. The plan of `vela char` counts the first round of points off the grid of each constraint table. The plan of `vela offgrid` counts a fresh result's table at the two points of the constraint grid and a library's table at the points of its own axes. A constraint Monte Carlo bisection is counted from the narrowest first bracket that doc/design.rst gives it, because the point's sigma that sets the bracket is not known when planning. A delay sensitivity is counted with every parameter at each point that it runs, as if none were screened, and the 100 samples of its second simulation. At the six screening points every parameter runs, so there the count is exact when no deck is cached, 496 transients for dfxtp_1 against 3,334 over the grid. A constraint sensitivity is counted with the nominal search at every point and every shift searched, as if none were screened, dropped or stood in, and a regula falsi as the bisection of the same bracket, which it may exceed. pytest, `cat` and the signoff step are not counted, and the plan says so.

Each step of `make test` then runs under `vela step`, which names a ledger in `VELA_LEDGER`. Every ngspice job that VELA starts adds a line to it, a run with its run folder and a cached job with no cost. After the step, the ngspice core-minutes are the user plus system CPU in each run folder's usage.json, and the transients are counted in each run's ngspice output. A missing or garbled ledger, usage.json or output fails the step. The step then prints one line:

```
== spot check of the other cells: 15 s wall, 9 ngspice runs (0 jobs cached), 121 transients, 0.41 ngspice core-minutes
```

The signoff step is timed apart and does not count against the budget. Its ngspice runs are not measured, neither the VELA commands that its fault checks start in a copy of the repository nor its own. At the end `vela budget --planned` prints every step in a table, its planned transients beside the measured ones, with the total of VELA's own runs against `BUDGET` in the Makefile, and fails when the total exceeds it or a step has no plan. The records stay in build/costs/.

`bench/nominal.py` characterises one cell at one corner from an empty cache and appends its cost (wall time, ngspice CPU, transients, transients per bisection) to reports/bench.md. It is not part of the tests.

## Building the library

The library is built one cell-corner at a time. `make lib CELLS="dfrtp_4 dlxtp_1" CORNERS=tt_025C_1v80` builds only those cell-corners; cell names may carry the library prefix or not, and `CELLS` may also name a cell list. With no arguments every described cell of cells/seq6.txt is built at the three corners. `vela build` does the work that `make lib` starts.

A cell-corner takes hours of ngspice CPU, most of it in the constraint sensitivity and the constraint Monte Carlo. reports/builds.csv gives the measured cost of each stage of every cell-corner built, and reports/bench.md projects the whole library from it.

For each cell-corner the build runs the stages of `vela char` into `out/` (nominal tables, the delay sensitivity over the full grids, the constraint sensitivity on the 3 x 3 subgrids, the 200-sample Monte Carlo references and their validation rows) and then updates exactly that cell-corner's part of the committed files.

| File | What changes |
|---|---|
| lib/vela_sky130_fd_sc_hd__CORNER.lib | the cell's group, with the sigma tables that have passing rows; the other groups stay byte for byte, in the order of cells/seq6.txt |
| reports/validation/CORNER.csv | the cell's rows |
| reports/sigma_CELL_CORNER.md, reports/validation/CELL_CORNER.md | the cell's reports |
| signoff/pending | the cell-corner's rows: `present`, `spec:cells`, `spec:lvf` and one row for each missed sigma table with its measured error |
| signoff/vela.toml | the corner's [[corner]] entry, when the corner gets its first library |
| reports/builds.csv | the cost and provenance of each stage, the off-grid check among them |

Before the update, each constraint and pulse table of the new group is checked off the grid as `vela offgrid --library` checks it in `make test`. A table that misses its bound of 5% or 2 ps is left out of the library with its sigma tables, and a `spec:offgrid` row in signoff/pending gives its measured error; `vela offgrid` and `vela spot` then skip that table and fail if the library still holds it.

The build holds build/lib.lock for its whole run, so a second build in the same work tree stops with one line. The update writes the new rows beside the old ones, renames the new library into place, and only then prunes the old rows and the pending lines, so that a stop at any point leaves every sigma table of the library with a passing row. A cell-corner whose checks fail changes only its `spec:build` line in signoff/pending, and the build goes on with the next. The fit and the kit sigmas of each corner are read from reports/pelgrom/CORNER/ and every device of the locked cells must have a kit sigma before the first run. The result cache may lie outside the work tree (`make lib CACHE=DIR`, `vela --cache DIR`), so that a stopped build resumes from the decks already run. The statistical levels of the Monte Carlo checks are divided over the six cells and three corners of the locked set, whatever a build lists, so that a cell-corner passes or fails the same way in any build.

## Provenance

reports/builds.csv records how each cell-corner of the library was built, one row for each step, in the order of cells/seq6.txt and then of the corners.

| Column | Content |
|---|---|
| cell, corner, step | the step of the cell-corner |
| commit | the commit that the build ran from |
| command | the command that started the build |
| wall_s, core_minutes, transients | the cost of the step; a run read from the result cache counts at the cost recorded in its run folder, where that folder is still in the build folder |
| cached_runs | the runs of the step read from the result cache |
| vela | the .py and .j2 files of vela/, with their paths |
| description | cells/CELL.toml |
| netlist | build/extracted/CELL.spice |
| fit, kit_sigma | reports/pelgrom/CORNER/fit.json and kit_sigma.json |
| models | the kit's model files that the trimmed models of the corner are made from, with their paths in the kit |

Each hash is the first 16 hex digits of a SHA-256. A build refuses to start while tracked files other than its own outputs differ from HEAD, so that the commit recorded holds the code that made the numbers. Recording a cell-corner replaces all its rows and leaves every other line as it was.

`vela builds --check` prints each recorded cell-corner whose hashes differ from the current inputs and names the inputs. It fails with status 1 when a description, netlist, fit or kit sigma differs, since the tables then describe another cell. A change of vela/ or of the models alone is printed and passes, because the fresh sample and the spot checks of `make test` show its effect. A missing table, a garbled or repeated row is a user error. A table with its header alone passes and says that nothing is recorded.

## Sign-off

`signoff run signoff/vela.toml` judges the committed library. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which also lists every cell, corner, check and fault of the specification that is not built yet. No release is cut while that file holds a row.

The design is described in doc/design.rst, and the findings of the design review with the test or run that covers each in doc/design_review.rst.
