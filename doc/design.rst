VELA reference manual
=====================

Design
------

VELA reads the kit's Magic layouts, SPICE netlists, LEF, device models and the header of the kit's Liberty of each corner. It extracts each cell with Magic, simulates every table with ngspice and writes a Liberty library. The kit's Liberty is read only for its header attributes and for each cell's max_capacitance, which bounds the load axis. No table is taken from it.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Role
   * - ``vela.cli``
     - argument parsing and one function per command; nothing imports it
   * - ``vela.context``
     - what a run needs: kit, corner, cell description, netlist, trimmed models, header, build folder, jobs
   * - ``vela.kit``
     - kit paths from ``$PDK_ROOT``, corners, and the trimmed model copy in build/models/CORNER/
   * - ``vela.extract``, ``vela.netlist``
     - Magic extraction and the device table of a subcircuit
   * - ``vela.spice``
     - deck templates, ngspice jobs, one process and one thread each, in their own run folder, with the result cache
   * - ``vela.cells``, ``vela.specify``
     - cell lists, the reader of cells/CELL.toml, and the reader of the kit's Verilog specify blocks
   * - ``vela.measure``
     - one module for each measurement family (delay, constraint, pulse, capacitance, leakage, power) and ``vela.measure.cell`` for a whole cell
   * - ``vela.variation``
     - device arrays and the Pelgrom fit, per-transistor parameters, the sensitivity path and the Monte Carlo path, each with a module for delays and one for constraints, and the statistics
   * - ``vela.checks``
     - validation against Monte Carlo, the correct results of each criterion, off-grid constraints, second simulations, rebuilt comparison and compare
   * - ``vela.liberty``
     - header reader, writer and its templates, constraint sigma groups and read-back

Cell descriptions
-----------------

Each cell is described as data in cells/CELL.toml beside the cell list, and the measurement code reads only these records. A listed cell without a description is reported as not characterised and stays in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Key
     - Content
   * - ``cell``, ``ports``, ``clock_gating_integrated_cell``
     - the cell's name, its ports in the netlist's order and, for a clock gate, its Liberty kind (latch_posedge)
   * - ``[pins.NAME]``
     - ``direction`` (input, output or internal), ``clock`` for a clock pin, ``function`` or ``state_function`` for an output, ``internal_node`` for an internal pin, and the clock gate's ``clock_gate_clock_pin``, ``clock_gate_enable_pin`` and ``clock_gate_out_pin``
   * - ``[storage]``
     - the Liberty group (ff, latch or statetable) and its ``variables``. An ff has ``attributes`` such as clocked_on and next_state, a latch enable and data_in. A statetable has its ``inputs`` and ``table`` as Liberty writes them, and its rows must either take the level of one input or hold, which gives the enable and data_in that the stimuli use (!CLK and GATE on dlclkp_2)
   * - ``[test_cell]``
     - a scan flip-flop's test view: its ``next_state`` in test mode and the ``signal_type`` of each scan pin, written as Liberty's test_cell group
   * - ``[leakage]``
     - the pins whose level combinations are the leakage states, high before low, less those in which an active clear or preset, or an open latch, forbids the output level
   * - ``[[arc]]``
     - ``pin``, ``related_pin``, ``timing_type``, ``timing_sense``, ``when``, ``sdf_cond`` and a list ``edge`` of the measured edges

The tables of the first arc of each family (delay, setup, hold, recovery, removal, pulse) take plain names such as cell_rise, setup_rise and pulse_high. Every later arc of a family adds its pin and related pin in front, as Q_RESET_B_cell_fall and RESET_B_RESET_B_pulse_low on dfrtp_4.

Each edge names the constrained or output ``edge``, its side-input levels in ``side``, and for a constraint or pulse its ``criterion``. With ``pushout`` the correct result has an output edge, named by ``output_edge``, and the related pin to output delay may grow by at most 10%. With ``glitch`` the correct result has no output edge, and the output must stay within 10% of its rail. The criterion belongs to the edge, because one arc can have both (R25 of the design review).

The first clock edge of a constraint deck stores the value that the side levels and the constrained pin's first level give. Where that edge would keep an unknown value, as on edfxtp_1 while DE is low, the edge also names ``stored``. The first clock edge then sees the first levels, low before high, that store that value whatever the cell held, and the pins move to their own levels a half settling time after it, while the clock is still high. A pulse deck starts the side pins that the storage reads from the first levels that store the value opposite to the one the pulse must store, because on a scan multiplexer inverting every side level stores the same value again.

An edge that is measured in more than one side state, such as the SCE setup of sdfxtp_1 with D = 0 and SCD = 1 or with D = 1 and SCD = 0, makes one table a state, named with the side levels (SCE_CLK_setup_rise_D0_SCD1), and the library holds the largest of them at each point under the plain name (SCE_CLK_setup_rise). Its sigma at each point of the 3 x 3 subgrid is taken in the state that sets the nominal there, the first in the description's order where two are equal, and the sensitivity report names that state beside the table.

Two tests cover every description. One reads the specify block of the cell's module in the kit's Verilog and fails when an arc of it is missing from the description or the description holds an arc that it does not have. The other simulates the correct result of every constrained edge and side state once, far from the constraint, and fails where a pushout criterion finds no output edge or a glitch criterion sees one.

Simulation
----------

Every deck includes the trimmed models of the corner, the extracted netlist and sources for VPWR, VPB, VGND and VNB. Inputs are driven by the library's straight ramp, whose full swing lasts slew x slew_derate_from_library / 0.6 for the kit's 20% and 80% thresholds. Delays are taken between the 50% points and transitions between 20% and 80%. Transients use a 5 ps maximum step with ``method=gear reltol=1e-3 abstol=1.8e-9 chgtol=1e-16 trtol=0.15``. The default current tolerance lets the last step before tstop shrink to nothing on some bisection trials, and ngspice then stops with "timestep too small". Operating points keep the default options.

A job's cache key is the SHA-256 of its deck with every included file written out in place, the .spiceinit and the ngspice version. The included files are marked by name without their folder, so a copy of the project in another place, such as signoff's copy for a planted fault, finds the results of the same decks. Any ngspice error, failed measurement or missing result raises, and a failed run is never cached.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Grid
     - Method
   * - cell_rise, cell_fall, rise_transition, fall_transition
     - 7 slews geometric from 5 ps to 1.5 ns, 7 loads geometric from 0.5 fF to max_capacitance
     - one transient a grid point with three clock edges: the first sets Q low, the second captures D = 1, the third D = 0. A settling span is the clock ramp plus 0.6 ns plus 40 kOhm times the load. The active clock edges are 3.5 spans apart and the inactive edge follows each by one span. D and the side pins change two spans before each measured edge, so they settle outside the setup window of every cell of the set and their own supply current has died down before the energy window opens. One ngspice process runs a row of the table.
   * - combinational arcs (D to Q of dlxtp_1, CLK to GCLK of dlclkp_2)
     - as the clocked delays
     - the side pins held at the record's levels (GATE = 1), and the related pin rising a settling span after the start and falling a span later. A negative_unate arc starts high. The output follows each edge from the operating point, so no storing edge comes first.
   * - setup_rising, hold_rising of D
     - 9 x 9 over related and constrained slew, spaced evenly in log(slew + 100 ps), load 0.5 fF, and the grid points that a table gains (see below)
     - bisection in the deck's own control loop to 0.5 ps, one deck a table row (see Predicted bisection). A trial passes when Q crosses 50% before the clock edge plus 1.1 times the reference delay, measured in the same deck with the data far from the edge, and Q ends within 10% of its new rail. Hold also requires that Q stays within 10% of the rail after it settles. Where the correct result has no output edge (GATE setup and hold on dlclkp_2, DE setup and hold on edfxtp_1 while DE keeps the stored value, removal on dfrtp_4), there is no delay to push out, so the 10% glitch limit alone decides, for setup and recovery as for hold and removal. The setup of dlxtp_1 pushes out the D to Q delay, because Q follows D while GATE is open. Its reference is the D to Q delay with D a settling span or more after GATE's opening edge and far from the closing edge, and its limit time follows the D edge. Nearer the opening edge the latch's internal clock is still switching. Where the output follows the constrained pin while the latch is open (the holds of dlxtp_1), the hold's glitch window opens one settling span after the data change that precedes the closing edge. Where the output follows the related pin as well (GCLK of dlclkp_2), the window opens half a span after the related pin's return edge, so that the GCLK pulse of the first CLK edge lies before it.
   * - recovery_rising, removal_rising of a clear pin
     - as setup and hold
     - the setup and hold stimuli with the clear pin as the moving edge and D = 1. Recovery starts with the clear active, so the cell holds 0, and pushes out the clock to Q rise. Removal first stores 1 with the clock, clears it, and then releases the clear around the clock edge. Its correct result has no output edge, so the glitch limit alone decides. The glitch window opens one settling span after the clear, and the released edge can come no earlier, so a late clock edge that captures D = 1 is a rising Q inside the window.
   * - min_pulse_width of a clear pin
     - the 9 constraint slews
     - the clock stores 1, then a pulse to the clear's active level must clear it. The clear pin to Q delay is pushed out from the pulse's first edge.
   * - min_pulse_width of CLK, high and low, of GATE high and of the clock gate's CLK low
     - the 9 constraint slews
     - the same bisection on the pulse width at the 50% points, one deck for each level and data value along the slews, for both data values, writing the wider. A pulse narrower than its ramp is a triangle that turns before the far rail. The low CLK pulse of dlclkp_2 opens the latch. With GATE = 1 GCLK must rise at its closing edge. With GATE = 0 the latch held 1, so GCLK falls with the pulse's first edge, which is the edge timed, and must stay within 10% of the low rail after the closing edge.
   * - pin capacitance
     - 50 ps slew
     - charge through the pin's source over each edge, divided by Vdd, with the other inputs at the first levels, low before high, that store Q low (DE = 1 on edfxtp_1, RESET_B = 1 on dfrtp_4)
   * - internal_power of CLK and D
     - the 7 slews
     - supply charge of VPWR and VPB over each edge times Vdd, less mean leakage. A clock pulse with D low first stores Q low, and the deck fails unless Q is still low at the end, so that no clock edge captures a new value
   * - internal_power of an output, one group related to the pin of each delay arc that switches it (CLK, RESET_B to Q of dfrtp_4, D and GATE to Q of dlxtp_1)
     - the delay grid
     - supply charge over the span from the related pin's edge that switches the output times Vdd, less the load's C Vdd^2 on the rise and mean leakage over the span, from the arc's own delay deck. The related edge's own energy is inside this figure.
   * - leakage_power
     - every state of the leakage pins that the storage can hold: 8 for dfxtp_1, 12 for dfrtp_4, whose active clear forbids Q high, 6 for dlxtp_1, whose open latch gives Q = D, and 6 for dlclkp_2, whose GCLK is low while CLK is low
     - a transient sets the state, with a clear pin inactive while the clock stores and set to its level afterwards, and its last node voltages seed ``.nodeset`` for an operating point. Power is the sum of V x I over VPWR, VPB and the inputs at Vdd.

A delay arc with no stimulus in ``vela.measure.delay`` is listed under ``unmeasured`` in the result, and its timing group is not written.

Grid points a table gains
-------------------------

Setup and hold bend most at large clock slews, and the 9 x 9 grid leaves some tables there within a bisection step of the off-grid bound. After the nominal tables ``vela char`` bisects every setup, hold, recovery and removal table at the points off its own grid, each side state alone from plus or minus 16 ps around the table's value, as ``vela offgrid`` does. Where the error of the worst side state at a point exceeds half the bound, the table takes that point's related and constrained slews in as grid lines, and the new row and column are bisected from the full bracket, one deck a line and each side state alone, keeping the worst. Halving an interval cuts the bilinear error about fourfold, so half the bound leaves room for the points between those bisected. The next round bisects the centres of the four cells around each point taken in, and there are two rounds at most. Every value on the constraint grid stays as it was, the result keeps the 9 x 9 table under ``constraint`` for the sigma stages and holds the gained table under ``refined``, and the Liberty table carries its own index_1 and index_2.

Device variation
----------------

``vela pelgrom`` measures each device's mismatch on arrays of instances of one device and geometry in one deck. The instances share gate and source and each has its own drain source. A 5 mV DC sweep of the gate at |Vds| = 50 mV gives each instance's constant-current threshold at 100 nA x W/L, an operating point at |Vgs| = |Vds| = Vdd gives Ion, and a 1 MHz AC run at Vgs = Vdd and Vds = 0 gives the gate capacitance, from which a length change follows. Each array deck includes a copy of the device that holds only the model bin of its geometry, because ngspice otherwise copies all 48 bins into every instance. The grid is cells/pelgrom_grid.txt, inside each device's bins as read from its model cards, and the held-out geometries are cells/pelgrom_holdout.txt.

.. list-table::
   :header-rows: 1

   * - Part
     - Source
     - Deck
   * - nominal
     - corner section, no switch
     - one instance a geometry
   * - correlated
     - MC_PR_SWITCH of section mc, drawn once a die
     - one deck a die; spread across dies
   * - uncorrelated
     - MC_MM_SWITCH of the corner's ``_mm`` section
     - spread across the instances of one deck

ngspice evaluates a ``.param`` that holds AGAUSS anew wherever it is used, so section mc as shipped gives every instance its own process sample. Each die is therefore drawn once in a separate deck, and its values are written as numbers into that die's copy of the parameter files.

The fit is sigma(Vth) = A_vt / sqrt(W L) x (1 + a/L)(1 + b/W)(1 + c/(W L)) on sigma, weighted by each sample sigma's standard error, with a second pass whose errors are scaled to the first pass's prediction. The same form is fitted to the sigma of each instance's drawn delvto, which is what the sensitivity path shifts, because a pfet threshold follows its delvto with a slope of about 0.91 at L = 0.15 um. special_nfet_01v8 is fitted with its area term only, since its bins cannot separate three geometry factors. At each held-out geometry a fresh array of 1000 instances must give sigma(Vth) within 10% of the prediction, and a playback array with the fitted include must agree with the prediction within 10%. The kit's own sigma at every distinct geometry of the extracted cells comes from ten decks of 1000 instances with their own seeds and is stored in build/pelgrom/CORNER/kit_sigma.json. ``make pelgrom`` runs the full grid at each corner and copies fit.json and kit_sigma.json into reports/pelgrom/CORNER/, where they are committed and where every command reads them by default.

``make test`` runs a reduced grid on dfxtp_1's geometries with every held-out geometry checked. reports/pelgrom.md holds the full run.

Predicted bisection
-------------------

A constraint deck walks one row of its table, a fixed related slew, through the constrained slews in index order. The first two points of a row search the full bracket of several nanoseconds. Every later point starts from the linear extrapolation of the two previous points of its row, with a bracket of plus or minus 16 ps. Both ends are simulated and checked. When the passing end fails it becomes the failing end and that side of the bracket doubles, and the same holds the other way, up to the full bracket. The bracket is then bisected to 0.5 ps, about 6 steps, so a predicted point costs about 9 transients with its reference. A point that never holds raises an error naming the table, the row and the point. A neighbour is chosen by index, never by which run finished first, so a table is the same whatever the number of jobs. The pulse widths run the same way along the slews.

Every entry of the four constraint tables and the two pulse tables of dfxtp_1 at tt_025C_1v80 lay within 0.5 ps of the full-bracket search of commit 30108e5. bench/nominal.py measured the cost of both in reports/bench.md.

Sensitivity path
----------------

``vela sensitivity`` gives every transistor of the extracted netlist its own sigma from the fitted device model at its W and L (reports/pelgrom/CORNER/fit.json, committed, written by ``make lib``). One ngspice process runs points of one row of the delay table: its ``.control`` loop walks the shifted parameters and the row's loads, so the models load once. A deck opens and closes with a run in which every parameter holds its nominal value, and both must equal the nominal tables of ``vela char`` exactly. Every deck reads the parsed value of every parameter, and all decks must read the same.

.. list-table::
   :header-rows: 1

   * - Device
     - Parameter shifted
     - Shift
   * - nfet_01v8, pfet_01v8_hvt
     - the BSIM4 instance parameter delvto, read after parsing and restored after each run
     - the fitted threshold sigma divided by the threshold's gain per volt of delvto at that geometry
   * - special_nfet_01v8
     - vth0, voff and toxe of the instance's own copy of its model card, one at a time, with ``altermod``
     - the kit's own sigma of that term at the geometry

The gain is measured once per geometry in a small DC deck before the run, at |Vds| = 50 mV and 100 nA x W/L. It is 1.01 to 1.02 for nfet_01v8 and about 0.90 for pfet_01v8_hvt at L = 0.15 um, because the mobility of BSIM4 follows the threshold. A plain shift of delvto by the threshold sigma would give the pfet about 10% too little. The run fails when this gain and the delvto fit of ``vela pelgrom`` disagree by more than 3%.

Every delay arc of the description has its own row decks. The tables of an arc other than the first of its family carry the prefix of ``vela.measure.common.arc_prefix`` in the result, and are written, read back and validated in the arc's own timing group. A clear or preset arc starts from the opposite stored value, which one pulse of the storage clock stores, and then the related pin takes its active level. It has only the output edge that the clear or preset gives.

The plus and minus runs of each parameter give a diagonal quadratic response, and early and late sigma are its lower and upper semi-deviations about the median, sampled with 100,000 normal draws at a fixed seed. For a linear response they equal the root sum of squares of s_k sigma_k. The tables go to out/CORNER/CELL.lib, read back after writing. reports/sigma_dfxtp_1_tt_025C_1v80.md lists the largest contributors, the screening, early and late at the table corners, the run's transients and its time, and a 100-sample kit Monte Carlo at one point against the sensitivity sigma.

Screening
~~~~~~~~~

Every parameter runs at the four corners and the centre of each table, (0, 0), (0, 6), (6, 0), (6, 6) and (3, 3) of the 7 x 7 grid. A parameter whose share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum with x_k the shift, is below 0.05% at all five points in every table of the cell is dropped at the other points. This holds only while the dropped shares add to less than 0.5% at each of the five points of every table. Otherwise every parameter is kept everywhere, rather than putting the largest back one by one, so that the sum limit never decides which parameter runs. A dropped parameter's plus and minus runs are not simulated at the other points, and its slope and curvature there are zero.

The check point (2, 4) runs every parameter as well. There the early and late sigma of every table with the dropped parameters at zero must agree with those of every parameter within 1%, both from the same draws, or the command fails before the screened runs and writes no sigma table. The table holds the screened value at the check point, as at every other point off the five.

The full points fall in rows 0, 2, 3 and 6. Each of these rows has a deck with every parameter at its full points, and these decks run first. After the screening every row has one deck with the kept parameters at its other loads, so no point runs twice.

``--points screening`` stops after the decks of the full points and the check, so it runs only the six points where the screening is decided and checked, 396 transients of dfxtp_1 against 3234 over the grid, and the second simulation adds its 100 at (3, 3) to either. Each point's sigma comes from its own runs and the shared draws, so the six values equal those of a run over the grid. CI uses it. No Liberty table can leave a point out, so the cell's .lib then holds no delay sigma table, and the figures that the writer would print at the six points go to CELL.sigma_points.json, where ``vela validate`` reads the four corners and ``vela rebuilt --points-of`` compares all six with the committed library.

The run of dfxtp_1 at tt_025C_1v80 drops none of its 32 parameters. At (0, 0) of rise_transition, where the sigma is 0.39 ps, every parameter's share is at least 0.059%, so the screened run simulates the same transients as the full one, and its tables equal those of the committed library. Both runs below used ``--jobs 3`` on a shared 8-core machine, where the same decks take about twice the ngspice CPU time that CI records.

.. list-table::
   :header-rows: 1

   * - Sensitivity decks of dfxtp_1
     - Decks
     - Transients
     - ngspice core-minutes
   * - one deck a row, every parameter at every point
     - 7
     - 3234
     - 39.41
   * - screened
     - 11
     - 3234
     - 38.87

Monte Carlo reference
---------------------

``vela montecarlo`` runs one deck per sample with all of the cell's delay and transition measurements at the validation points, the four corners of each table of every delay arc. The corner's ``_mm`` switch draws every instance's mismatch once when the deck is parsed, with a seed fixed by --seed, the cell and the sample index. The deck reads each instance's drawn delvto and the special_nfet_01v8 terms before and after its loop, and they must agree. A set whose first five samples show no spread, or in which any run failed, is an error.

``vela validate`` compares the sensitivity sigma with the reference estimate at each validation point. The reference uses the sensitivity path's quadratic response as a control variate over the recorded shifts, with the kit's own sigma at each geometry (the ten 1000-instance decks of ``vela pelgrom``) for its exact term. Its standard error and that of the plain estimate come from a bootstrap over the samples.

A build may list a cell whose geometries the kit sigmas lack, and it would then stop in that cell's Monte Carlo after hours of nominal and sensitivity runs. ``vela char --sigma mc``, ``vela montecarlo``, ``vela validate`` and ``vela constraint-validate`` therefore read the kit sigmas of every corner before their first run and look up each transistor of the cells they run by model, W, L and nf. A missing or garbled file, or a transistor without an entry for each of its drawn terms, is a user error that names the first such cell, transistor and geometry and counts the others.

The levels of the shift check and of the early and late order are divided over the six cells of cells/seq6.txt at the three locked corners, whatever cells a build lists, so that a cell and corner pass or fail them the same way in any build. The step commands take ``--run-cells`` for that list, and ``vela char`` always uses the locked one.

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - sigma against Monte Carlo
     - within 20% or 1 ps, whichever is larger, early and late, at every validation point
   * - recorded shifts
     - each device's variance ratio against the kit's sigma inside the F bounds whose level is 0.1% for the whole run, divided among the 612 parameters of six cells at three corners (0.589 to 1.563 at 200 samples)
   * - early and late order
     - where the reference resolves early and late at max(3, z) standard errors with the level held for the whole run, the library's order must agree

Every result goes into reports/validation/CORNER.csv, one row per sigma table, point and sigma type, with a hash of the table's values. A row's key holds the pin, related pin and timing_type of its timing group, so the cell_fall tables of a clock arc and a clear arc on one pin are admitted apart. ``vela lib`` writes a sigma table into lib/ only with passing rows for exactly its values, and ``vela check-sigma`` fails when a sigma table in a library lacks one. ``vela compare --against mc`` prints the error histogram and the misses and writes the histogram as PNG. ``vela compare --against shipped`` reads signoff's reference file instead, whose rows are VELA's grid points against the kit's tables interpolated there, after checking that signoff's report lists the library compared by its SHA-256. It gives each class of table in percent, constraints whose kit value is 10 ps or less in picoseconds, and lists delay and transition entries outside 10% and constraint entries further than 25% or 10 ps, whichever is larger, from the kit's. The median error of the pulse widths comes from a difference of definition: the kit's pulse tables hold the full-swing ramp at their two larger slews (reports/compare_tt_025C_1v80.md).

Constraint sigma
----------------

``vela constraint-sigma`` gives the sigma of every setup, hold, recovery and removal table, each constrained edge and side state of the cell's description, at the points of a 3 x 3 subgrid of the nominal constraint axes, the first, middle and last index of each. Every shifted parameter of the sensitivity path (each delvto, and vth0, voff and toxe of each special_nfet_01v8) is taken to plus and minus its sigma, and the constraint is found again with the nominal pass test. Each point is one table place, and its decks hold one run a shift. A run measures the shifted cell's own reference delay first, so that the 10% pushout threshold moves with the shift.

.. list-table:: Runs of one point
   :header-rows: 1

   * - Run
     - Transients
     - Purpose
   * - nominal search
     - about 7
     - the reference, the search from a bracket of plus or minus 0.5 ps around the table's value, the pass test at its failing end, and the delays at both final ends
   * - screen, each shift
     - 2
     - the reference and the delay at the nominal search's value
   * - search, each shift
     - about 5
     - the reference, the two ends of a bracket of plus or minus 0.5 ps around the predicted start, widenings, and the steps to 0.5 ps

The nominal search decides what sets the constraint. It runs in the deck of the shifted searches with the same method, regula falsi where a delay is pushed out and bisection where the glitch limit decides, so that every change is taken against a value with the same bias. It must hold and land within 1 ps of the table's value. Where, at its failing end, only the pushout condition fails while Q still reaches its final state and stays within the glitch limit, the pushout sets the constraint. The slope of the delay against the data edge is taken across the boundary, between the delays at the two final ends, or 0.25 ps below the passing end where the ends are closer than that.

Where the pushout sets the constraint, the screen's two transients of a shift give the signed change (delta_delay - 1.1 delta_reference) / slope. Its absolute value is the shift's bound. A parameter whose bounds at plus and minus sigma are below 0.25 ps is dropped and counts as unchanged, as long as the most variance that the dropped parameters could add within their bounds moves the sigma by less than 1%. Otherwise the dropped parameter with the largest bound is searched, and the move is checked again. A kept parameter takes its signed changes in place of a search where both are below a tenth of the point's screened sigma, the root sum of the signed changes, and agree in size within 25% or 0.1 ps. Near the capture cliff the linear change overshoots, so a larger or lopsided one is searched. A shifted cell that does not capture at the nominal value has no estimate and is searched.

Each table runs the four corners and the centre of its subgrid first, every one with the screen. At the other points the screen runs only where that is cheaper. Without it, the parameters dropped at all five points count as unchanged, provided their bounds move the sigma by less than 1% at each of the five, and every other parameter is searched. The cost of each mode comes from the five points' mean transients, and the report names the mode chosen and both costs.

A searched shift starts from the nominal plus that parameter's change at the previous subgrid point of the row, or else plus the screen's signed change, with a bracket of plus or minus 0.5 ps that widens until it holds. In a build of dfxtp_1 at tt_025C_1v80 at fbf52cd, whose searches started from plus or minus 12 ps, half the starts lay within 0.3 ps of the value found and three quarters within 1 ps, so a narrow first bracket that doubles its side until it holds takes fewer transients than a wide one halved (reports/bench.md). Where the pushout decides, each trial is placed by the Illinois step on the output voltage at the pushout limit time, which is continuous in the data edge time on both sides of the boundary. The secant point is used only between a passing and a failing end whose voltages have opposite signs, and a point within a quarter of the bracket from either end becomes the midpoint. Every trial checks the other conditions of the pass test, and a trial that fails is the failing end whatever its voltage. Where the glitch limit decides, the peak excursion is a step in the data edge time, so the search is a bisection. Both stop when the ends lie within 0.5 ps, in the ngspice control script. The nominal tables and the Monte Carlo samples keep the plain bisection.

Where the glitch limit or the final state sets the constraint, nothing is screened and every shift is searched. The edge's criterion decides this before any run. A glitch-limited point has no reference delay, and the report gives its screened count as zero.

The pushout point of each table with the steepest slope runs again with every parameter that was dropped or stood in searched. Its early and late sigma must agree with those built within 1% of the searched sigma or 0.25 ps, or the command fails and writes no sigma table. The searches use the trial and the bracket ends of the nominal search deck, imported from it, so the pass test is the same. Early and late sigma come from the changes as for the delays, by the diagonal quadratic response and its semi-deviations.

The points of a table run one after another, because each search starts from the point before it in its row. The tables of a cell therefore run side by side, each with an equal share of ``--jobs``, rounded up. A deck holds at most eight shifted runs and runs them in turn, so where a batch has fewer than eight shifts a worker, its shifts are spread evenly over the workers.

The tables are written into the timing group of their own arc, found by pin, related pin and timing_type, after each rise_constraint and fall_constraint, as ocv_sigma_rise_constraint and ocv_sigma_fall_constraint with sigma_type early and late, on the template vela_constraint with their own index_1 and index_2 of three slews. The written library is read back and must equal the stored values and axes, and OpenSTA must read it with no warning. OpenSTA 3.1.0 looks constraint sigmas up under the name ocv_sigma_rise_constraiint and skips the correctly named groups unread, so its reading checks nothing inside them and a constraint sigma does not reach a POCV slack.

``--points subgrid`` builds all nine points and writes the tables into the cell's .lib, which ``make lib`` does. ``--points validation`` builds only the two opposite corners of each table, (0, 0) and (2, 2). CI uses it with ``--against`` to compare the fresh values with the committed tables within the tolerance of signoff's [[rebuilt]], 1% or 0.5 ps.

CI's build/lib therefore has no constraint sigma tables, nor delay sigma tables of dfxtp_1, and signoff's [[rebuilt]], which compares whole libraries, fails on their absence. That item stands on signoff/pending with a reason starting 'tool:'. ``vela rebuilt`` stands in for it. It removes the ocv_sigma_rise_constraint and ocv_sigma_fall_constraint groups from the committed library, compares the delay sigma tables with CELL.sigma_points.json at its six points and names the 43 others, and compares every other group, attribute and figure with build/lib, within 1%, or 0.5 ps for the indices and values of timing groups.

Constraint Monte Carlo
~~~~~~~~~~~~~~~~~~~~~~

``vela constraint-validate`` runs 50 samples of the kit's mismatch with the seeds of the delay samples. The delay sample deck holds no bisection, so each constraint sample is its own deck: it reads the drawn parameters and bisects each validation point with the nominal pass test from the response q at the sample's drawn shifts, computed inside the deck. The first bracket is that prediction plus or minus a tenth of the point's sigma from the sensitivity result, or 4 ps where that is larger, and widens until it holds. Both ends are simulated and checked, so the bracket sets the transients and not the value. A point whose sigma is missing, not finite or not positive is refused, and the samples result records each point's half-width. Where a delay sample set of the same seeds exists, each sample also measures the delays at the four corners of the delay tables, and its drawn shifts and delays must equal those of the delay sample of its seed. Without such a set, as for the removal point of dfrtp_4 in CI, the delays would be compared with nothing and are not measured. The shift check, the control-variate estimate and its bootstrap errors are those of the delay validation. The bound is 20% of the reference or 2 ps, whichever is larger, early and late, at every validation point, and a miss fails the command. The early and late order is checked as for the delays, with the same threshold for the whole run. In the 50-sample run of reports/sigma_dfxtp_1_tt_025C_1v80.md the standard error of the difference is 0.4 to 3.7 ps, so no point of dfxtp_1 at tt_025C_1v80 is resolved and the check judges nothing there. The rows go into reports/validation/CORNER.csv beside the delay rows, replacing rows of the same key, and are hashed over the table as written in the library.

CI characterises dfxtp_1 alone, so the removal of dfrtp_4, which the glitch limit sets, runs at one validation point only, (0, 0). Its nominal comes from ``vela spot --results``, whose isolated bisection from the full bracket at the first grid point is the one that ``vela char`` makes there. The spot check writes it with the grids into build/out/CORNER/CELL.partial.json, and ``--point`` reads that file when the cell has no full result. The sensitivity deck's own nominal run then checks it again, passing at the value and failing 0.5 ps below. A point that the partial result does not hold is refused rather than taken from the library. The Monte Carlo gate needs the kit's sigma at every geometry of dfrtp_4, one of which (pfet_01v8_hvt 0.84/0.15) dfxtp_1 lacks, so CI's reduced ``vela pelgrom`` takes both cells. The gate judges the removal sigma of the committed library at that point against the 50 samples, and its rows go to build/validation.

Library build
-------------

``vela build``, which ``make lib`` runs, builds the library one cell-corner at a time. For each cell-corner it runs the stages of ``vela char --sigma sens --sigma mc`` into out/, checks every constraint and pulse table of the new cell group off the grid, and then updates the committed files of that cell-corner alone. Every other cell group, validation row and pending line stays byte for byte. The library is written again by the same writer and compared with the committed one before it goes in, so the header, the templates and the other groups must come out unchanged. The cell groups follow the order of cells/seq6.txt.

The update keeps every sigma table of the library covered by a passing row after a stop at any point. The new rows are first written beside the old ones, since the rows file may hold two rows of one key for different table values. The library is then renamed into place, the reports are copied, the old rows of the cell are pruned and the pending lines and the signoff configuration are rewritten, each file written beside its target and renamed. A corner's first library gets its [[corner]] entry and a ``present`` line for every locked cell not in it. A cell built at one corner replaces its ``spec:cells`` line for all corners by one line for each corner still to build.

A table that misses the off-grid bound of 5% or 2 ps is left out of the cell group with its ocv_sigma tables, and a ``spec:offgrid`` row gives the measured error at its worst point. A timing group with no table left goes as a whole. The read-back of the new group skips the tables left out. ``vela offgrid --library`` and ``vela spot`` skip a table that such a row names and fail while the library still holds it, so the row cannot stay after a build that passes.

A cell-corner whose checks fail, such as the shift check of its Monte Carlo samples, changes only its ``spec:build`` line, and the build goes on with the next cell-corner and exits with status 1. A failed ngspice run counts as such a failure. build/lib.lock is held with ``flock`` for the whole build, so a second build in the same work tree stops with one line, and a stopped build leaves no lock behind.

reports/builds.csv records for each stage the wall time, the ngspice core-minutes and the transients, with the commit and the hashes of the inputs. A run read from the result cache counts at the cost that its run folder records, where the folder is still in the build folder, and ``cached_runs`` counts those runs. The build refuses to start while tracked files other than its outputs differ from the commit.

Planted faults
--------------

Each fault is a patch under tests/faults/ with a ``[[fault]]`` entry in signoff/vela.toml. The three Liberty faults rewrite the sigma tables from the stored results with tests/faults/rewrite_sigma.py, so that no simulation runs again. The constraint fault runs ``vela constraint-sigma`` and ``vela constraint-validate`` again, whose decks the fault leaves unchanged, so they come from the result cache.

.. list-table::
   :header-rows: 1

   * - Patch
     - Fault
     - Caught by
   * - variance_for_sigma
     - variance written where sigma belongs
     - sigma against Monte Carlo
   * - early_late_swapped
     - early and late of fall_transition swapped, where the reference resolves late above early by 13 standard errors at the 162 fF corners
     - early and late order
   * - axes_transposed
     - slew and load axes of cell_rise transposed
     - sigma against Monte Carlo at the off-diagonal corners
   * - mismatch_off
     - dfxtp_1's Monte Carlo decks load the nominal models
     - the zero-spread error after five samples
   * - constraint_variance_for_sigma
     - each setup and hold sigma squared, so the variance stands where the sigma belongs
     - constraint sigma against Monte Carlo at setup_rising rise (0, 0)
   * - constraint_early_late_swapped
     - early and late setup and hold sigma swapped
     - not caught, and listed on signoff/pending: at 50 samples the order check resolves none of the eight constraint points

Checks
------

``vela offgrid`` bisects each constraint table directly at two points off the grid in both axes, each axis having one point in its last interval, or, where the table took such a point in as a grid point, at the centres of the four cells around it, and compares the result with the table's bilinear interpolation, linear in the index values as STA reads it. Each bisection starts from plus or minus 16 ps around the interpolated value and widens as in the build until both ends hold, so a wrong table costs transients but does not move the result. Where the pass region has more than one boundary the search finds the one nearest the table's value. The bound is 5% or 2 ps, whichever is larger. It exits non-zero on a miss.

``vela crosscheck`` compares the pin capacitances, the leakage of every state, the internal energy at one grid point and, where a cell has them, the clear or preset delay, the removal and the conditional setup at one grid point with a second simulation by another method, at most two ngspice jobs at a time.

``vela map`` maps the small design of sta/pipeline.v with Yosys onto a written library by ``proc``, ``techmap``, ``clockgate -liberty -min_net_size 2``, ``dfflibmap -liberty`` and ``abc`` onto the kit's combinational cells. The design has an input register with asynchronous reset, a one-bit enable register, a four-bit bank with a shared enable, a transparent latch, a plain register and a scan register instantiated by name, so clockgate turns the bank into dlclkp_2 and dfxtp_1 while the one-bit register stays edfxtp_1. The check fails unless every cell of cells/seq6.txt that the library holds appears in the mapped netlist, and never requires a cell that the library lacks. It then writes a SPEF of the mapped netlist with one lumped capacitance a net, the input pin capacitances of the written library plus a wire of 1 fF and 0.5 fF for each pin the net connects. OpenSTA 3.1.0 reads the library, the netlist and the SPEF with ``sta_preset_clear_arcs_enabled`` set to 1 and read back, writes SDF with ``write_sdf -no_timestamp`` and reads it again, and any line of its log with a warning or an error fails the step. The comparison of OpenSTA's path arrivals with ngspice is not built yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second simulation
     - Bound
   * - pin capacitance, rise and fall
     - small-signal capacitance at 1 MHz integrated over the pin's bias from 0 to Vdd in 5 mV steps and divided by Vdd, with the other input and the output held low
     - 1%
   * - leakage of each state
     - mean power of all sources over the last 0.1 s of a 1 s transient hold in the state, set by clocking
     - 0.1%
   * - output internal energy, rise and fall, of the first arc related to the storage clock (GATE to Q on dlxtp_1)
     - one clock edge at the middle slew and the smallest load whose C Vdd^2 reaches the rise energy, over a longer window, less Vdd times the charge measured into the load on a rise and less the end state's hold leakage
     - 1%
   * - removal of each clear or preset pin
     - a deck of its own at grid point (4, 4): the clock stores 1, the pin clears it, and the release is bisected to 0.1 ps around the third clock edge from 1 ns before to 2 ns after, with the output required to stay within 10% of its cleared rail
     - 2 ps or 5%, whichever is larger
   * - setup of the rising edge of each setup_rising arc with a ``when`` on a pin that is no clear or preset, measured in one side state
     - a deck of its own at grid point (4, 4): the side levels are held, one clock edge stores the value opposite to the edge, the clock to output delay is measured with the edge 2 ns ahead of the capture edge, and the edge is bisected to 0.1 ps from 2 ns before to 1 ns after the capture edge with the product's pushout criterion
     - 2 ps or 5%, whichever is larger
   * - clear or preset delay, transition and output internal energy of each clear or preset arc
     - a deck of its own at grid point (3, 3) of the delay tables: one clock pulse stores the opposite of the output edge, then a straight ramp of the table slew on the related pin drives the output into the load capacitor, with the delay and transition taken by plain ``meas`` lines at the library's thresholds. The energy is Vdd times the supply charge from the ramp's start to the end, less the load's C Vdd^2 on a rise, with no leakage taken off (about 1e-3 of it). The output must hold the stored value before the ramp and reach the forced one at the end
     - delay and transition 0.5 ps or 1%, whichever is larger, energy 1%
   * - input internal energy, each pin and edge
     - the edge at the middle slew with the other input and the output stored low, less the end state's hold leakage
     - 1%

Each bound is relative to the second value, so a factor of 2 fails it by at least 50 times. A swap of two figures fails when they differ by more than the sum of their bounds, and each row of the report names the figures it cannot tell apart. Rise and fall capacitance are the same charge and are never told apart. Nodes held only by off transistors settle as 1/t, so the hold lasts a second, and the check fails unless its last two windows agree within a tenth of the bound. The leakage term of the internal energy is about 1e-5 of the figure and is not checked. A missing or non-finite figure, a state not reached, an unsettled hold, an incomplete output edge or a failed ngspice run is an error.

The clear deck shares only the models, the netlist, the transient options and the step with the product's delay deck, so a wrong edge, threshold, ramp or load in either shows as a difference. The product's value comes from the same models and netlist, and the two agree within 0.01 ps, so the bound of 0.5 ps or 1% is far above their noise and far below a factor of 2. At (3, 3) of dfrtp_4 the delay and the transition differ by about 280 ps, so a delay written as the transition, or the other way round, fails in both orders.

The setup deck shares the criterion with the product's search but not its stimulus, bracket or resolution. On sdfxtp_1 at tt_025C_1v80 the setup of a rising SCD at (4, 4) is 176.25 ps by the product's search and 175.90 ps by this deck, and the falling SCD's 302.62 ps lies far outside the bound, so a swapped edge fails (tests/test_conditional.py).

With ``--cells`` and ``--library``, every described cell of the list that has a clear, preset, removal or conditional setup arc and no result in the input folder runs these second simulations against the library. Its tables are found by cell, pin, related pin, timing_type and when, with the timing_sense of the description and the variables of the table's template, and converted with the library's time and capacitance units. A missing group or table, a second group of the same arc, another timing_sense, another corner or a library that does not parse fails the check.

``make test`` runs both on the fresh characterisation, and the second simulations of dfrtp_4 against the committed library.
