Design review findings
======================

One review round read the requirements and the first plan of the architecture before any design work (R1 to R11). A second reading of the plan, without simulation, gave R12 to R15, and measuring the first code built gave R16. A further reviewer of the revised plan gave R17 to R22. The third revision of the plan (cells described as data, the commands as users type them, the timed paths and the fixed CI sample) had one reviewer, who ran Yosys and OpenSTA on small inputs and read the kit's Liberty, Verilog and netlists, and gave R23 to R27. The fourth revision (the library built one cell-corner at a time, and a regula falsi step inside the bracket of a shifted parameter's constraint search) had one reviewer, who read the plan, the measured facts and the code, extracted dlclkp_2 with Magic and computed the statistical bounds, and gave R28 to R36. The refined search inside the bracket (regula falsi on the output voltage at the limit time, the screen's linear change standing in for small parameters) had one more reviewer, who swept the constrained edge in ngspice at four points of dfxtp_1 and dfrtp_4 with the project's decks and ran both searches on the measured curves, and gave R37 to R39. Each finding below was checked against the plan, and the architecture was changed accordingly. The last column names the test or run of this repository that covers the finding, or the row of ``signoff/pending`` under which it waits while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The sensitivity shift replaced delvto, whose nominal part is not zero (-14.0 mV on a 1/0.15 um pfet_01v8_hvt at tt, +62.2 mV on a 0.42/0.15 um nfet_01v8 at ss), so one-sided shifts gave early and late sigma of 44.8 and 0.3 ps where 23.1 and 24.2 ps were right.
     - serious
     - Read each instance's nominal delvto after parsing, set nominal plus or minus sigma, restore it.
     - ``tests/test_sensitivity.py::test_shift_reads_then_adds``, ``test_threshold_moves_by_sigma`` and ``test_threshold_restored`` at tt and ss, ``test_unshifted_run_reproduces_nominal`` and ``test_restored_runs_give_nominal``. The shift is the threshold sigma divided by the threshold's gain per volt of delvto, about 0.90 for pfet_01v8_hvt.
   * - R2
     - The constraint sensitivity divided the delay change at the nominal setup by the nominal slope and ignored that the 10% pushout threshold moves with the shifted reference delay (-6.7 ps by bisection against 0.8 ps by the shortcut).
     - serious
     - The pushout criterion always uses the shifted cell's own reference delay, measured in the same deck.
     - The nominal bisection deck ``vela/decks/search.sp.j2`` and each run of ``vela/decks/constraint_sensitivity.sp.j2`` measure the reference delay in the same deck as the search. ``tests/test_constraint_sigma.py::test_slope_and_estimate`` and ``test_path_equals_a_full_bisection``.
   * - R3
     - One transient at the nominal constraint cannot follow a shifted device, because the capture cliff lies about 3 ps past the 10% pushout point and one sigma moves it about 6 ps.
     - serious
     - Search every kept shifted parameter from a predicted start within a bracket that widens until it holds, to 0.5 ps, with recorded screening bounds.
     - ``tests/test_constraint_sigma.py::test_path_equals_a_full_bisection`` compares the regula falsi path with full-bracket bisections for the clock inverter's and the data input's nfet at setup_rise (0, 0), within 0.5 ps.
   * - R4
     - Plain Monte Carlo semi-deviations have a standard error of 15.5% at 50 samples and 7.8% at 200, too wide for the 20% bound.
     - serious
     - Record each sample's drawn shifts and use the sensitivity path's quadratic response as a control variate.
     - ``tests/test_montecarlo.py::test_estimator_recovers_a_known_answer``; reports/validation/dfxtp_1_tt_025C_1v80.md and dfrtp_4_tt_025C_1v80.md give both estimates with their bootstrap errors, for the delays and the constraints.
   * - R5
     - A pure 2 ps bound on constraint sigma cannot be judged where sigma is large (about 80 ps at a 1.5 ns clock slew).
     - serious
     - The constraint bound is 20% or 2 ps, whichever is larger.
     - ``tests/test_constraint_sigma.py::test_gate_uses_the_constraint_floor``; the setup and hold rows of reports/validation/tt_025C_1v80.csv.
   * - R6
     - Early and late of dfxtp_1 differ by 1 to 5% at tt, never resolved at 200 samples, so the order check and the planted swap had nothing to judge.
     - serious
     - Quadratic response with sampled semi-deviations, the order check on the control-variate estimate, the swap planted on an arc whose asymmetry is resolved, and a Liberty read-back check.
     - ``tests/test_statistics.py::test_unequal_tails``; ``tests/test_validation.py::test_swapped_early_and_late_caught_where_resolved``; the early_late_swapped fault in signoff/vela.toml, planted on fall_transition at the 162 fF corners, where the reference resolves late above early by 13 standard errors; ``tests/test_sensitivity.py::test_sigma_tables_read_back``.
   * - R7
     - The cache key held the deck text but not the included netlist, so a re-extracted layout returned stale tables.
     - serious
     - Key on the deck with every included file expanded, the .spiceinit and the ngspice version.
     - ``tests/test_spice.py::test_cache_key_follows_included_file``, ``test_cache_key_follows_spiceinit`` and ``test_run_job_and_cache``.
   * - R8
     - The Pelgrom grid began at W = 0.36 um, outside the model bins, special_nfet_01v8 would have its voff counted twice, and pfet_01v8_hvt was not fitted.
     - serious
     - Grids inside each device's bins, pfet_01v8_hvt fitted, special_nfet_01v8 shifted by its three kit terms.
     - ``tests/test_pelgrom.py::test_geometry_outside_the_bins_names_the_limits`` and ``test_committed_geometries_are_inside_bins_and_held_out``; reports/pelgrom.md fits nfet_01v8, pfet_01v8, pfet_01v8_hvt and special_nfet_01v8 and gives the three special_nfet_01v8 terms at the cells' geometries. ``tests/test_sensitivity.py::test_special_shift_matches_kit_draw`` shifts each of the three terms in the instance's own card copy.
   * - R9
     - The nfet_01v8 geometry factors fitted on sigma squared left -5.8% at 0.42/0.15 um, and the plan applied them to every device.
     - minor
     - Fit sigma with multiplicative factors, and state which devices carry them.
     - ``tests/test_pelgrom.py::test_factor_fit_recovers_coefficients_from_noisy_sigmas``; the held-out check of ``make test`` and reports/pelgrom.md, where the factors a, b and c of pfet_01v8 and pfet_01v8_hvt are all below 0.021 in magnitude (um and um2), against 0.050, 0.239 and 0.067 for nfet_01v8.
   * - R10
     - The CI budget was about half the real cost.
     - serious
     - A 5 ps maximum step, smaller grids, Monte Carlo at table corners, screened constraint sensitivity, and printed step times.
     - ``tests/test_step.py`` holds delays at 5 ps within 0.2 ps of a 1 ps step at the grid corners. ``make test`` prints each step's wall time, and reports/dfxtp_1_tt_025C_1v80.md records them. The constraint grid is 9 x 9, not 3 x 3, because a 3 x 3 and then a 7 x 7 geometric grid missed the off-grid bound of 5% or 2 ps.
   * - R11
     - A clean clone has no build/extracted, so signoff would fail on a missing netlist for the five cells that are not characterised.
     - serious
     - ``make test`` and ``make lib`` extract all six cells first.
     - ``.ci/run`` on a clean clone; ``tests/test_extract.py`` checks all six extracted netlists against the kit's.
   * - R12
     - The pushout criterion accepts a runt output pulse where the correct result has no output edge. On dlclkp_2, GATE falling just before CLK rises lets GCLK pulse and return low, so no delay is pushed out, the final state is right and the GATE setup is written too short. DE setup on edfxtp_1 while DE keeps the stored value has the same gap.
     - serious
     - Where the correct result has no output edge, the 10% glitch limit alone decides, for setup and recovery too. The setup of dlxtp_1 pushes out the D to Q delay.
     - The removal of dfrtp_4 is decided by the glitch limit alone. ``tests/test_removal.py::test_glitch_bisection_rejects_a_rising_output`` bisects it in ngspice and rejects a point where Q rises, and ``tests/test_descriptions.py::test_correct_results_match_criteria`` shows the correct result of each criterion. The DE setup of edfxtp_1 that keeps the stored value and the setup of a falling GATE on dlclkp_2 are built by the glitch limit alone, and the latter table is left out of the library for its off-grid miss. ``tests/test_clock_gate.py::test_setup_bisection_rejects_a_runt_pulse`` finds runt GCLK pulses that end low 1 to 8 ps short of the setup of a falling GATE and shows that the search placed the setup on their passing side. The setup of dlxtp_1 pushes out the D to Q delay, ``tests/test_descriptions.py::test_latch_setup_pushes_out_the_data_delay``.
   * - R13
     - The control variate cancels a sigma error that both of its terms share. A device W read as twice its value makes each sigma 0.71 of the true one, and the reference then agrees with the wrong library value.
     - serious
     - Each sample set checks, device by device, that the recorded shifts have the sigma used in the first term, and fails otherwise.
     - ``tests/test_montecarlo.py::test_doubled_width_in_the_geometry_table_fails`` and ``test_shift_check_ratio_two_fails_and_one_passes``; the mismatch_off fault.
   * - R14
     - CI compared sigma with Monte Carlo for one of 18 cell and corner pairs, so a 40% low sigma at another pair would leave CI green.
     - serious
     - ``make lib`` runs the validation for every cell and corner and commits one row per sigma table, point and sigma type with a hash of the table's values; CI fails when a sigma table in lib/ lacks a passing row for exactly its values.
     - ``vela check-sigma`` in ``make test``; ``tests/test_validation.py::test_one_edited_sigma_value_fails_the_check``. Only dfxtp_1 at tt_025C_1v80 is characterised, so it has the only rows.
   * - R15
     - A screen on the delay changes skips the transistors that set glitch-limited constraints, where no output edge exists at the nominal point (dlclkp_2 GATE hold, dfrtp_4 removal).
     - serious
     - The delay screen applies only where pushout sets the nominal constraint; elsewhere every shifted parameter is re-bisected.
     - ``tests/test_constraint_sigma.py::test_classify_pushout_and_glitch``. ``tests/test_arcs.py::test_removal_is_set_by_the_glitch_limit`` and ``test_removal_keeps_a_reset_stage_change`` run the branch in ngspice on the removal of dfrtp_4, with nothing screened and a RESET_B input transistor's re-bisected change kept. ``tests/test_clock_gate.py::test_hold_of_a_rising_gate_keeps_the_input_stage`` runs it on the hold of a rising GATE on dlclkp_2, where a GATE-stage transistor's searched change is nonzero and kept. ``make test`` runs it at the removal's validation point (0, 0) from the spot check's fresh nominal and holds it against 50 Monte Carlo samples.
   * - R16
     - Nominal dfxtp_1 at tt cost 28 core-minutes, 95% of it in bisections of 13.3 steps from a bracket of several nanoseconds.
     - serious
     - Bisections start from a prediction with a bracket of plus or minus 16 ps that widens until it holds; constraint sigma tables use a 3 x 3 subgrid.
     - bench/nominal.py and reports/bench.md, before and after.
   * - R17
     - A 0.05 ps screen on the two delay changes passes almost every parameter of dfxtp_1 setup.
     - serious
     - Screen on the bound of the constraint change itself, below 0.25 ps, while the screened bounds together move the sigma by less than 1%.
     - ``tests/test_constraint_sigma.py::test_screen_candidates_just_past_the_bound``, ``test_sigma_move_just_past_the_limit`` and ``test_largest_bound_goes_back_first_in_either_order``; reports/sigma_dfxtp_1_tt_025C_1v80.md lists the screened parameters with their bounds.
   * - R18
     - Arrays of 10,000 instances cannot run in one deck (241 s and 4 GB at 4,000).
     - serious
     - Ten decks of 1,000 instances with their own seeds per geometry.
     - ``vela pelgrom`` writes build/pelgrom/CORNER/kit_sigma.json; reports/pelgrom.md lists the sigmas and the step's cost; ``make test`` prints its wall time.
   * - R19
     - A bracket of plus or minus 16 ps around the neighbouring point rarely holds on dfxtp_1's constraint tables.
     - serious
     - Predict a grid point by linear extrapolation of the two previous points of its row, and a Monte Carlo sample from the response at its recorded shifts.
     - The predicted bisection of the nominal tables, bench/nominal.py. The constraint Monte Carlo predicts each sample inside its deck, and reports/sigma_dfxtp_1_tt_025C_1v80.md gives the prediction error and the transients of each bisection.
   * - R20
     - A chi-square check at 0.1% for each of 612 parameters fails a correct run by chance 46% of the time, and fixed seeds make such a failure permanent.
     - serious
     - Hold 0.1% for the whole run, divided among the tests; the same for the order check.
     - ``tests/test_montecarlo.py::test_variance_bounds_for_the_whole_run`` and ``tests/test_validation.py::test_order_threshold_holds_the_level_over_the_run``.
   * - R21
     - OpenSTA 3.1.0 looks constraint sigmas up under a misspelt name and drops correctly named tables without a warning.
     - serious
     - Keep the correct tables; the manual states the limit; the POCV test stands as a listed miss.
     - ``tests/test_constraint_sigma.py::test_opensta_reads_the_tables_with_no_warning``; ``test_constraint_sigma_moves_a_pocv_slack``, a listed miss, and ``spec:pocv-constraint-sigma``.
   * - R22
     - Predictions chosen by completion order make a bisection's answer depend on the number of jobs.
     - minor
     - Neighbours are chosen by index, and a row is one chain of runs in one deck.
     - ``tests/test_bisection.py``, one row with 1 and with 4 jobs.
   * - R23
     - Yosys cannot map both edfxtp_1 and dlclkp_2 in the planned order. clockgate first maps no edfxtp_1, and dfflibmap first maps no dlclkp_2, so a check that all six cells appear fails on every landing.
     - serious
     - ``clockgate -liberty -min_net_size 2`` first, on a wide enable bank, with a separate one-bit enable register that stays edfxtp_1. The check requires the cells that the library holds.
     - The design mapping step of ``make test`` (``vela map``) maps sta/pipeline.v onto the committed library at tt_025C_1v80 and lists one dfrtp_4, five dfxtp_1, one dlclkp_2, one dlxtp_1, one edfxtp_1 and one sdfxtp_1; ``tests/test_mapping.py::test_a_cell_that_the_library_lacks_is_not_required`` maps it onto the library with dlclkp_2 cut out.
   * - R24
     - The POCV path check fails a correct library. One arc a path puts the arc's own LVF sigma, admitted at 20% or 1 ps, under a 10% bound, and a 50-sample path sigma has a standard error of 10%. OpenSTA 3.1.0 has no top-level ``set_pocv_mode``, and ``sta::set_pocv_mode`` accepts an unknown mode and stays scalar.
     - serious
     - Paths through at least two arcs, the arcs' own bound of 20% or 1 ps, a control-variate path Monte Carlo with a standard error at most a third of the bound, and ``sta::pocv_mode`` read back.
     - Not built. It waits under ``spec:pocv-timed-paths``.
   * - R25
     - The no-output-edge criterion was given per arc. On dlclkp_2 a rising GATE that meets setup gives a GCLK rise, and a falling GATE at hold lets GCLK rise and stay high, so an arc-wide glitch limit fails the correct setup and passes a violated one. The holds of dlxtp_1 have no delay to push out.
     - serious
     - Each constrained edge and side state carries its own criterion in cells/CELL.toml.
     - ``tests/test_descriptions.py::test_correct_results_match_criteria`` simulates the correct result of every constrained edge and side state once and fails where a pushout criterion finds no output edge or a glitch criterion sees one, and ``test_flipped_criterion_fails`` requires a record with the criterion flipped to fail.
   * - R26
     - The CI tally for the five other cells was low. An isolated validation point takes the full bracket of about 16 transients, so the fixed sample comes to about 104 ngspice core-minutes, 58 minutes on 2 cores.
     - serious
     - One validation point a table for the other cells, screening in the delay sensitivity, and ``make test`` counting its planned transients from the cell descriptions before it starts, within 80 core-minutes for VELA's own runs.
     - Not built. It waits under ``spec:ci-budget``.
   * - R27
     - ``vela compare out/ --against shipped`` read signoff's reference file, which describes the libraries of signoff/vela.toml, not out/, and is missing on a fresh checkout.
     - serious
     - Each corner's library path is a [vars] entry, ``make compare`` merges out/ into build/compare/ and runs ``signoff run --only reference`` on it, and ``vela compare`` refuses a reference file made from any other library with exit status 2.
     - ``tests/test_compare.py::test_reference_from_another_library_is_refused`` and ``test_folder_is_compared_as_merged_by_vela_lib`` give ``vela compare`` a reference file of another library and require exit status 2; ``test_missing_or_garbled_reference_fails`` does the same for a missing or garbled file.
   * - R28
     - The kit sigmas were not reused with the fit. On a clean tree a one-cell build found fit.json, skipped the Pelgrom run and stopped with "kit sigmas missing", and after ``make test`` build/ held only the geometries of dfxtp_1 and dfrtp_4.
     - serious
     - kit_sigma.json committed beside fit.json for every geometry of every described cell, and a build that checks the coverage before its first run.
     - reports/pelgrom/tt_025C_1v80/kit_sigma.json covers the 10 geometries of the six extracted cells. ``tests/test_kit_sigma.py::test_missing_device_fails_before_any_run`` and ``test_missing_geometry_names_the_first_cell_device_and_the_others``, and ``tests/test_build.py::test_missing_kit_sigma_is_named``.
   * - R29
     - A cell-corner build left signoff/pending and signoff/vela.toml alone, so a built cell kept a ``present`` row with nothing failing under it, and a corner's first library was named in no configuration.
     - serious
     - The build updates the cell-corner's pending rows and the corner's library entry in the same step as the library.
     - ``tests/test_update.py::test_update_keeps_the_other_cell_byte_for_byte``, ``test_first_library_of_a_corner_adds_its_entry_and_lines``, ``test_missed_table_is_left_out_and_listed`` and ``test_cell_lines_give_way_to_one_a_corner``.
   * - R30
     - A revision and command written into each cell group break CI's rebuild comparison, because a commit cannot hold its own hash.
     - serious
     - The Liberty text is a function of the inputs alone, and the provenance goes into reports/builds.csv.
     - ``make test``'s ``vela rebuilt`` of the sample against the committed library on a clean clone, and ``tests/test_provenance.py``.
   * - R31
     - The recorded revision did not name the run that made the figures, and nothing flagged a group whose description, netlist or fit had changed since its build.
     - serious
     - A build refuses to start with tracked changes outside its own outputs, builds.csv records the commit and the input hashes, and ``make test`` fails when a description, netlist, fit or kit sigma differs from its record.
     - ``tests/test_provenance.py::test_edited_cell_input_fails``, ``test_edited_vela_file_is_printed_and_passes`` and ``tests/test_build.py::test_tracked_changes_stop_the_build``. ``make test`` runs ``vela builds --check``.
   * - R32
     - CI did not fit its budget. With the four more cells' spot checks, two criterion points and the timed paths the tally is about 112 core-minutes of VELA's own runs.
     - serious
     - The delay sensitivity of CI's sample runs at the six points of each table where screening is decided and checked, and Monte Carlo bisections start from a bracket of plus or minus 4 ps or a tenth of the point's sigma around the sample's prediction.
     - ``tests/test_montecarlo_brackets.py::test_a_missed_prediction_widens_to_the_full_bracket_answer`` and ``test_half_width_takes_the_larger_either_side_of_40_ps``, and ``make test``'s planned and measured table. The 65 core-minutes that leave room for the four cells wait under ``spec:ci-budget``.
   * - R33
     - A shifted value found by regula falsi less a nominal found by bisection carries the same bias for every parameter and tilts early against late.
     - minor
     - Changes are taken against a nominal found by the same search in the same deck.
     - ``tests/test_constraint_search.py::test_same_deck_nominals_give_one_sigma`` compares, at dfxtp_1 hold_rise (0, 0) with the data and clock nfets shifted, the sigma of the regula falsi against its same-deck nominal with that of bisections against theirs. It is a listed miss under ``spec:same-deck-sigma``, 6.0% apart against the 1% asked.
   * - R34
     - The update renamed several files one by one with no lock, so a stop between renames left tables and rows that disagree, and two builds in one tree dropped each other's group.
     - minor
     - A lock file, new rows written beside the old, the library renamed, then the old rows and pending lines pruned.
     - ``tests/test_update.py::test_stop_after_each_rename_keeps_every_table_covered``, ``test_second_build_while_the_lock_is_held_fails`` and ``tests/test_build.py::test_second_build_while_the_lock_is_held_fails_in_one_line``.
   * - R35
     - A cell-corner takes an hour or more, and build/cache was lost with the work tree.
     - minor
     - The result cache may live outside the work tree (``--cache DIR``), so that a stopped build resumes.
     - ``tests/test_usage.py::test_run_job_writes_the_ledger_and_a_cached_job_costs_nothing``. The builds of dfrtp_4 and dfxtp_1 in reports/builds.csv resumed from the decks that an earlier run of the same decks had put in a cache outside their work tree, and count those runs in ``cached_runs``.
   * - R36
     - The statistical levels were divided over the listed cells only, so a cell-corner could pass in one build and fail in another.
     - minor
     - The level is divided over the locked six cells and three corners whatever a build lists.
     - ``tests/test_kit_sigma.py::test_one_cell_build_has_the_levels_of_a_six_cell_build`` and ``test_step_commands_divide_over_the_locked_cells``.
   * - R37
     - The glitch criterion's function is a step, so a secant point lands near the passing end and Illinois needs 10 to 11 trials where bisection needs 6.
     - serious
     - Glitch-limited searches keep the bisection, and a pushout secant point within a quarter of the bracket from either end is replaced by the midpoint.
     - ``tests/test_arcs.py::test_removal_search_takes_no_more_trials_than_its_bisection`` and ``test_removal_search_equals_a_full_bracket_bisection`` at dfrtp_4 removal_rise (0, 0), and ``tests/test_constraint_search.py::test_secant_point_near_an_end_becomes_the_midpoint`` and ``test_secant_point_inside_the_quarters_is_kept``.
   * - R38
     - The linear change overshoots near the capture cliff (X23 at +sigma 3.90 ps against a searched 1.72 ps at dfxtp_1 hold_rise (0, 0)), so a loose stand-in limit moves early and late past the check, and a check at an edge midpoint can pass a limit that breaks a corner.
     - serious
     - A stand-in only where both signed changes are below a tenth of the point's screened sigma and agree in size within 25% or 0.1 ps, the slope across the boundary from the final ends of the nominal search, and the check with every parameter searched at the point of steepest slope.
     - ``tests/test_constraint_search.py::test_stand_in_just_past_each_limit``, ``test_steepest_point_in_either_order`` and ``test_check_point_just_past_its_limit``, and ``tests/test_constraint_sigma.py::test_slope_taken_across_the_final_ends``. ``make lib`` runs the check at every constraint table, and the report of each cell gives its result.
   * - R39
     - The linear change as the screen's bound is positive at both signs and puts every stand-in in the late tail.
     - minor
     - The stand-in is the signed change at each sign, and the absolute value only screens.
     - ``tests/test_constraint_search.py::test_opposite_signs_keep_both_signs``.
   * - R40
     - The delay deck changed D half a span before the measured clock edge, inside edfxtp_1's setup at small slews (cell_fall 370.9 against 323.7 ps).
     - serious
     - Data and side pins change two spans before it.
     - ``tests/test_delay_stimulus.py``
   * - R41
     - dlxtp_1's setup took its reference D to Q delay 21 ps after GATE opened, while the latch still switched (fall_constraint 31.9 against 36.8 ps).
     - serious
     - The D edge comes a settling span after the opening.
     - ``tests/test_latch_setup.py``
   * - R42
     - The setup of a falling D on dfrtp_4 and dfxtp_1 missed the off-grid bound between grid points at large clock slews (+2.44 against 2.32 ps).
     - minor
     - A table gains grid points where its error off the grid passes half the bound.
     - ``tests/test_between_grid_points.py``, ``tests/test_refine.py``
