Design review
=============

Each finding of the design review of the architecture has a row here, with the failing case, its severity, the fix taken into the architecture and what covers it in this repository. Rows R1 to R11 come from the review of the plan and rows S1 to S4 from a second review of the plan. The figures in the failing cases of R1 to R11 are those of the design review of the architecture (Design review of the architecture, first table). Figures of S1 and S2 name the run that made them below.

A row whose part is not built yet names the part that will bring its test. Such parts stand in ``signoff/pending``.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Two captures per transient over a 9 ns window at 5 s a run, with bisection from plus and minus four slews to 0.1 ps, put CI at 140 to 270 core-minutes.
     - high
     - One capture per transient in a window sized per point, brackets from the neighbouring point, a stop at 0.5 ps or 16 steps, a 5 and 80 ps constraint index in CI.
     - ``reports/budget.md`` (slowest point timed, CI timed under ``taskset -c 0,1``); ``tests/test_bisect.py`` for the stop rules.
   * - R2
     - A release with 49-point constraint tables needs 20 or more core-hours.
     - high
     - Constraint index 5, 40 and 320 ps; the release must finish in four hours on two cores.
     - Not built yet: the corner grid brings ``make release``, timed into ``reports/budget.md``.
   * - R3
     - A line fitted to the whole concave delay-load curve missed unseen loads by 7 to 12 %, and a check that reused ln 2 could not catch a wrong coefficient.
     - high
     - Fit over 11.52 fF and up, check against an ideal resistor driver and against two unseen loads per edge, plant the wrong-edge fault on the arc with the widest rise and fall gap.
     - ``tests/test_rs.py`` (fit range, the ideal 3 kohm resistor against ngspice and the closed form, the unseen-load check just past its 3 % tolerance, the widest rise and fall gap picked in either order); ``tests/faults/rs_edge.patch`` with its ``[[fault]]`` entry in ``signoff/sample.toml``, caught at tt_0p63v_125c on INVx1 A to Y, whose slopes differ by 19.9 % (``reports/rs.md``).
   * - R4
     - DHLx1 gives no Q edge after its closing edge when data is on time, so a clock-referenced push-out rule rejects every point.
     - high
     - Latch constraints by D to Q push-out from the data edge, hold by a kept value.
     - ``tests/test_constraints.py``: a DHLx1 setup and a DHLx1 hold point simulated again at the reported value, where the criterion holds, and 1 ps shorter, where the push-out passes 10 % or the value is lost; the criterion's limits in ``test_pushout_limit`` and ``test_kept_level_limit_both_senses``. Signoff's arcs check simulates DHLx1 and DLLx3 at one setup and one hold point of each table.
   * - R5
     - A positive-edge register maps onto DFFHQNx2 with ``$_NOT_`` cells, which stay unmapped without an inverter in the library.
     - high
     - INVx1 is characterised and written into every library.
     - INVx1 is in the CI sample library and in every written library, and passes signoff's liberty, logic and arcs checks. ``jig_orbit.wires.design map`` maps both flop-and-wire designs with every inverter on INVx1 and fails on any cell outside the library (``tests/test_design.py``, including a library without INVx1).
   * - R6
     - A CI build of the sample cell alone cannot map, annotate or time a design that uses all six cells.
     - high
     - The CI design is a DFFHQNx2 chain over an M2 line with INVx1.
     - ``design/flop_wire_sample.v`` in ``make sample``: mapped, its SPEF and SDF read by OpenSTA with no warning, its path timed in ngspice within 10 % (``reports/paths.md``).
   * - R7
     - Model error (3.3 %) and interpolation error (about 3 %) each took the whole 5 %.
     - high
     - Interpolation held to 2 % by adding index points, the model to 3 %.
     - Grid refinement in ``jig_orbit/tables/run.py``: direct runs at the centre of every table cell, points added where linear interpolation misses by more than 2 %, and a build that still misses after three rounds stops. The model share is the held-out check of ``jig_orbit/model/heldout.py`` at grid points of the predicted corner (3 % or 2 ps), with ``reports/scaling.md`` for the CI sample.
   * - R8
     - The kit LEF has no R or C, so the wire stage stops and would take SPEF, SDF and timed paths down with it.
     - high
     - The CI design uses a test LEF under ``tests/cases/``, labelled as test values; kit wire targets are off that chain; kit wire figures stay pending.
     - ``tests/test_wire.py`` (the kit LEF stops the wire stage with one line naming M2 and the three keywords, and writes nothing); the CI design runs on ``tests/cases/wire_tech.lef``, and its SPEF, SDF and ``reports/paths.md`` say that its wire values are test inputs.
   * - R9
     - On 200 um of M2 the effective capacitance is about half the total, so a lookup at total load is about 20 % slow against OpenSTA.
     - medium
     - SDF lookups at OpenSTA's slew and effective capacitance.
     - ``tests/test_sdf.py`` and the ``sdf check`` step of ``make sample``: every IOPATH, INTERCONNECT and SETUPHOLD against OpenSTA's ``write_sdf``, 1 % or 0.1 ps. On the 200 um line OpenSTA's effective capacitance of the driver was 9.52 fF (rise) of 24.5 fF total (``reports/paths.md``). The lookup itself is ``jig_orbit/tables/interpolate.py``, tested in ``tests/test_table.py``.
   * - R10
     - 12 steps over 10 to 5000 um leave 1.22 um, so the check at 1 um either side fails for a fifth of bounds.
     - medium
     - Stop at 0.5 um or 14 steps.
     - ``tests/test_coupled.py::test_the_search_stops_just_past_0_5_um`` and ``::test_the_search_stops_at_14_steps``; every bound of ``make datasheet`` passes its check 1 um either side (``reports/wires.md``).
   * - R11
     - Near the inversion supply the slope is about 0.1 ps per mV, so a 1 mV stop is decided by solver tolerance.
     - medium
     - Stop at 5 mV or 8 steps and state the resolution.
     - ``tests/test_inversion.py::test_search_stops_at_5_mv`` and ``::test_search_stops_after_8_steps``; the 10 mV check on direct runs of every output edge in ``make datasheet`` and of DFFHQNx2 CLK to QN in ``make sample`` (``reports/rs.md``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With Cc equal to Cg and quiet neighbours, the held lines follow the victim through their own resistance, so the decoupled model with k = 1 is slow against the coupled run.
     - high
     - See the result below.
     - ``reports/coupled_lines.md`` and ``decks/coupled_lines.sp``; the wire figures now come from the coupled three-line circuit (``wire.coupled_netlist``), and ``tests/test_coupled.py::test_held_neighbours_behind_the_inverter_differ_from_the_shielded_ladder`` shows the case.
   * - S2
     - Setup and hold are never checked between constraint index points, where the index steps are eightfold.
     - high
     - See the result below.
     - The constraint grid check of ``jig_orbit/tables/run.py``, with ``tests/test_constraint_grid.py``.
   * - S3
     - A negative hold written as ``$hold`` or SDF ``HOLD`` cannot carry its sign.
     - medium
     - Setup and hold pairs are to be written as ``$setuphold`` and ``SETUPHOLD`` with signed limits.
     - The Verilog views write ``$setuphold``, and ``jig_orbit.views.sdf`` writes SETUPHOLD with signed limits; ``tests/test_sdf.py`` has OpenSTA read back a negative setup and a negative hold with no warning.
   * - S4
     - The cache key left out the transient command, so a changed maximum step returned old results.
     - high
     - The key holds the deck text, every included file's contents, the OSDI model, the alter list, the ``tran`` command, the measure lines and the ngspice version.
     - ``tests/test_spice.py``: a change of the maximum step alone misses the cache.

S2 held. The constraint grid check below was added for it, and in the typical-corner build of the committed library (``lib/jig_orbit_tt_0p70v_25c.lib``, run "make lib, all cells at tt_0p70v_25c") it grew every setup and hold index from 3 x 3 points to between 4 x 4 and 4 x 7 or 6 x 5, because interpolation on the 5, 40 and 320 ps points missed direct trials by more than 2 ps. S1 held on ideal RC lines (``reports/coupled_lines.md``): with held neighbours and Cc equal to Cg the decoupled model is 15.8 % slow when the line dominates and 23.1 % slow at a driver of 10 R, and 4 to 10 % fast with neighbours switching against the victim once the driver matters. Section count does not change it. The wire figures are therefore made on the coupled three-line circuit, from a test LEF whose Cc is at least equal to Cg. Its reduced model, with Thevenin drivers, still misses the direct coupled runs at most points of the fixed sample, by up to +23.24 % in far-end slew (``reports/wires.md``), and those points stand in ``signoff/pending`` under ``own:figures:wire_coupled``.

Review of the constraint grid check
-----------------------------------

The check answers S2. Each setup and hold table is tested at the geometric midpoint of every interval along every index line and at the centre of every index cell. At each such point one transient at the interpolated value plus 2 ps must store the value, and one at the interpolated value minus 2 ps must not. Where a point misses, the midpoint of the bent interval is added to the index of that setup or hold group, the new rows and columns are bisected, and the check runs again, at most three rounds (five since the release run, where the setup table of DLLx3 at tt_0p56v_m40c still missed at one centre after three growths and held after the fourth). A table that still misses fails the build. Before it was built, the proposal went through a design review of its own, whose findings G1 to G8 are below with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Checking cell centres alone misses bends of opposite sign on the two axes, which cancel there (in the kit's DFFHQNx2 ``setup_rising`` ``fall_constraint``, its own bilinear value less the value interpolated from its 5, 40 and 320 ps points is -0.05 ps at the centre (180, 180) and +3.85 ps at (180, 40), read with ``jig_orbit/tables/interpolate.py``).
     - high
     - Interval midpoints on every index line are checked as well as centres. A centre miss adds both midpoints only where no edge of its cell missed.
     - ``tests/test_constraint_grid.py``: bends along either axis add only that axis; a twist seen only at centres adds both.
   * - G2
     - An index refined at one corner only leaves the per-entry scaling fit without data at the other corners.
     - high
     - The indices are refined at the two extreme fit corners and joined, and every fit corner is built on the joined indices with its checks (``jig_orbit/tables/corners.py``). A check that misses at any corner grows the joined indices there, and the corners built before it get the new rows and columns.
     - ``tests/test_predict.py``: fit corners on other indices stop the prediction; the union of indices. ``tests/test_joined_index.py``: the extension adds only the new rows and columns. The CI sample is built this way.
   * - G3
     - Bisection at every check point costs about 10 transients a point and puts the release far over four hours on two cores.
     - high
     - One transient on each side of the interpolated value replaces bisection at check points, so a point costs two transients.
     - ``reports/budget.md`` counts the check's transients.
   * - G4
     - At predicted corners a model error and a grid error are judged together against 2 ps.
     - high
     - The held-out check compares predicted and direct values at grid points only, so the model is judged without interpolation error. A direct check between constraint index points at predicted corners is not built yet.
     - ``jig_orbit/model/heldout.py``; the check between points at predicted corners stands in ``signoff/pending`` under ``own:model:predicted_between``.
   * - G5
     - A 0.5 ps bisection stop makes a check by bisection undecided between 1.5 and 2.5 ps.
     - medium
     - The two-transient test decides at exactly 2 ps from the interpolated value.
     - ``tests/test_constraint_grid.py``: a miss of 1.9 ps passes and one of 2.1 ps grows the index.
   * - G6
     - Arithmetic midpoints of an eightfold interval leave more than half of a logarithmic miss.
     - medium
     - Geometric midpoints: 14.1 and 113.1 ps on the release index, 20 ps on the CI index.
     - ``tests/test_constraint_grid.py::test_geometric_midpoints``.
   * - G7
     - Sharing one index between rise and fall doubles the added points.
     - low
     - Not taken: the rise and fall tables of one group keep one index, which keeps the writer and the specify lookup simple. The cost is counted in ``reports/budget.md``.
     - None needed.
   * - G8
     - CI never takes the refinement or the failure path.
     - medium
     - The paths are tested on synthetic surfaces. In the CI sample built by ``make sample`` on the commit "Fragments are rewritten when the writer changes", DFFHQNx2 hold took one refinement on its own at tt_0p56v_25c and tt_0p56v_125c (data slew 20 ps added).
     - ``tests/test_constraint_grid.py``: a miss that never closes fails the build; misses of either sign count.

Review of the landed code
-------------------------

A review of the first landings (the code, a run of ``.ci/run`` on a clean clone, bad input at every entry point and the typical-corner library read by OpenSTA beside the kit's) found the faults L1 to L8 below, and L9 was found later in the landed typical-corner library. The ICGx2 row was a suspected fault that the second simulation did not confirm.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The constraint bracket slid by its own width, so from -10 to 10 ps it reached 90 ps after four widenings, where the manual promised 310 ps.
     - medium
     - The width doubles from the other end, so the reach is 310 ps and -310 ps, and an end already tried is not tried again.
     - ``tests/test_bisect.py``: transitions just inside and just past 310 ps and -310 ps.
   * - L2
     - Pin capacitance was the mean over two held states, which put SDFHx1 SI at 0.39 fF, below the whole range of the kit's states, and the scaling model judged it with the 2 ps floor of delays, so a CLK capacitance 2.5 times too large passed.
     - high
     - The largest over the held states is written with its range, every level of the other data pins is a held state, and capacitance has its own 3 % bound, residual column and held-out runs.
     - ``tests/test_capacitance.py``, ``tests/test_write.py``, ``tests/test_predict.py``.
   * - L3
     - A delay table cell whose probes showed no bent axis got no point when another cell of the same table did show one.
     - medium
     - The fallback (both midpoints) is decided per table cell.
     - ``tests/test_delay_grid.py``: a twisted cell beside a bent one, in both positions.
   * - L4
     - In OpenSTA the ICGx2 ENA and SE holds were about 15 ps more negative than the kit's, which could mean that the criterion passed a cut pulse or a glitch.
     - medium
     - None needed. A second simulation with a whole CLK pulse and measures of its own (``decks/gate_pulse.sp``) keeps the pulse whole, or GCLK low, at every written ENA and SE hold at 5 ps and 40 ps slews and fails 1 ps shorter. At 5 ps slews the written ENA hold is -29.06 ps (late enable) and -20.94 ps (late disable) in that test's run. The difference from the kit is one of definition, because GCLK stays within 10 % of ground at the written late-enable hold while the latch's internal storage node has already moved, and the kit's criterion is not stated in its library.
     - ``tests/test_clock_gate.py``.
   * - L5
     - The cache key took the ngspice version from the command on PATH, not from the library that is loaded, and fell back to "unknown".
     - medium
     - The key holds the SHA-256 of the loaded libngspice file, and a library that cannot be found or does not state its version stops the run.
     - ``tests/test_spice.py``.
   * - L6
     - Several entry points passed silently or left half-written files: a mistyped corner in the accuracy table, a garbled role found only by the writer, a fragment cut off mid-file, a crashed Icarus run.
     - medium
     - Roles are checked when the cell list is read, every entry point stops with one line naming the file or value and writes through a temporary file, and a crash of a tool fails its check.
     - ``tests/test_accuracy.py``, ``tests/test_config.py``, ``tests/test_entry_points.py``.
   * - L7
     - The written output slew was not divided by ``slew_derate_from_library``, and the nominal supply of the corner grid and the scaling model was typed in.
     - low
     - The derate is applied to the output slew, and supplies and the model's reference come from the header's ``nom_voltage`` and ``nom_temperature``.
     - ``tests/test_derate.py``, ``tests/test_config.py``, ``tests/test_fit.py``.
   * - L8
     - A Runner that started ngspice in the calling process moved that process into its run folder, so the held-out report of INVx1, whose single capacitance task ran in place, was written under ``build/run/MainProcess/`` and the report of the sample lacked it (seen in ``make sample`` and in a clean-clone ``.ci/run``).
     - medium
     - ngspice works in the run folder only for the length of each call, and the caller's folder is given back after it.
     - ``tests/test_spice.py::test_runner_leaves_the_working_folder``.
   * - L9
     - SDFHx1 D and SI checks held the other data pin at one level, so SI hold fall at 320 ps slews was written 5.25 ps short at tt_0p70v_25c.
     - high
     - Both levels are searched and the larger kept.
     - ``tests/test_scan_side_states.py``.

Review of the second revision
-----------------------------

The rows below are those of the design review of the second revision of the architecture (Design review of the architecture, review of the second revision) that concern the constraint search and the budget, in this project's words, with what covers each here. Their figures are the review's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A bracket centred on the row above, plus and minus 1 ps and doubled four times, reaches only 16 ps, while the kit's DFFHQNx2 setup moves by about 29 ps between its 40 and 320 ps data-slew rows, so the search would raise on the 320 ps row of every flip-flop.
     - high
     - The centre is extrapolated from the two rows before in proportion to the slew step, corrected by the miss of the point before in the same row, and the bracket widens by doubling until it reaches what the first point of a table reaches (plus and minus twice the larger slew, widened four times) before the search raises.
     - ``tests/test_search.py::test_29_ps_step_between_rows`` and ``::test_reach_is_the_first_point_bracket_after_its_doublings``. The release index at tt_0p56v_m40c is built with the release corners.
   * - V2
     - A hold trial 1 ps inside the limit switches at 1.03 times the reference and is then pulled back by 25 % of the supply. It fails, yet a margin of push-out alone has the sign of a clean trial, so the secant finds no root there and a glitching trial could pass.
     - high
     - The margin is the largest of the normalised criteria (push-out less its limit, movement over the supply less its limit), and a bracket whose ends share a sign takes a bisection step.
     - ``tests/test_search.py::test_hold_that_fails_on_its_glitch_alone`` and ``::test_margin_sign_is_the_pass_rule``.
   * - V4
     - Eight core-hours over nine direct corners at 0.9 core-hours each leaves nothing for the held-out runs, the inversion search, Rs, wires, paths and signoff, and the threefold gain of the search applies to constraint transients only.
     - medium
     - A budget line per release item, and a direct corner at most 0.75 core-hours.
     - ``reports/budget.md``, each line measured by a named command.
   * - V5
     - The SDF's INTERCONNECT values are OpenSTA's wire delays, so OpenSTA's ``write_sdf`` agrees with them even when the SPEF drops a shield's Cc, and a factor of 2 in INTERCONNECT hides under the 10 % path bound where the wire is a small share of the path.
     - medium
     - ``write_sdf`` checks the lookup and formatting only. INTERCONNECT is compared with an ngspice run of the converged ladder as the cell drives it, within 5 %, and each SETUPHOLD with ``write_sdf``'s SETUP and HOLD pair.
     - ``jig_orbit/wires/paths.py`` in ``make sample`` and ``make design``, with ``tests/test_paths.py`` (just past 5 % and 10 %, worst in either order). On the 200 um M2 line OpenSTA's wire delay misses ngspice by -10.24 % (rise) and -6.84 % (fall), so the row ``own:views:interconnect`` stands in ``signoff/pending``, and the check fails once the row and the figures disagree (``reports/paths.md``).

Review of the wider scaling model
---------------------------------

On the nine direct corners of the release, the five-term model of the architecture missed its own fit corners beyond the scaling-model limits on each of the three cells built first (INVx1 A to Y rise_transition by 3.73 % at tt_0p56v_25c, DHLx1 D setup_falling by up to 5.43 ps, DFFHQNx2 D setup_rising by 2.12 ps), so no cell could be written at a predicted corner. The proposal added the curvature terms dT^2, u^2 dT and u dT^2 to every entry, picked by the fit set, with one degree of freedom left on nine corners. It was chosen with a one-off study (scripts not kept) that compared model forms on those three cells against direct runs at the held-out points of the seven predicted corners, so for INVx1, DHLx1 and DFFHQNx2 those points are not unseen. A reviewer who had no part in the proposal was given the architecture, the issue and the proposal, and broke it with the cases below, computed on synthetic tables. The proposal was changed as the fix column says before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - With eight terms on the 3 x 3 grid the residual has one shape, so the fit-corner check tests one number. A departure e at tt_0p56v_m40c leaves 0.075 e at the fit corners and moves tt_0p56v_m55c by 1.31 e, so up to 26.5 ps passes the 2 ps check (5.1 ps with five terms).
     - high
     - Five terms stay the model of every entry. Only an entry that they miss at a fit corner takes the curvature terms, the results list those entries under ``model``, and the held-out runs check them.
     - Superseded by the nine-term model of row W2, under which every entry takes all nine terms, passes through the nine fit corners and is judged by the held-out runs. ``tests/test_scaling_terms.py::test_nine_terms_pass_through_the_curved_entry_that_five_terms_miss`` (the DHLx1 entry that five terms miss by 5.43 ps, and every other entry predicted to 1e-9).
   * - M2
     - Each entry is fitted alone, so an error stays at its entry. A 4 % departure at one entry of a 7 x 7 table leaves 0.30 % at the fit corners with eight terms and gives 5.24 % at tt_0p56v_m55c, and the first, middle and last points never see it.
     - high
     - Every entry is fitted with both models, and the held-out sample of each table adds the entry where the two predictions differ most.
     - ``tests/test_scaling_terms.py::test_held_out_sample_adds_the_entry_where_the_models_differ_most`` (larger curvature at either place) and ``::test_a_differ_point_outside_the_table_fails``. In the release run this point found INVx1 A to Y rise_transition 4.66 % off at tt_0p56v_m55c (160 ps, 0.72 fF).
   * - M3
     - SE of SDFHx1 keeps the larger of two stored levels, and side-state arcs the larger state. Two smooth levels that cross at 0.63 V, fitted as their maximum, leave 0.33 ps at the fit corners and write 3.80 ps too much at tt_0p63v_25c, at entries the constraint sample never reaches.
     - high
     - Each side state's table is kept in the results (``state_tables``), fitted on its own, and the larger taken after prediction. The constraint sample takes the middle entry too.
     - ``tests/test_scaling_terms.py::test_side_states_are_fitted_one_by_one_and_the_larger_kept`` (release and sample fit sets) and ``::test_side_states_without_their_own_tables_fail``.
   * - M4
     - Other laws through the DHLx1 0.56 V row reach 78.82 to 81.38 ps at -55 C against 77.68 ps for the quadratic in T, so a -55 C setup can be 2.0 to 3.7 ps optimistic with every fit corner met.
     - medium
     - Hold out every constraint entry at tt_0p56v_m55c, at a cost to be measured against the budget.
     - ``tests/test_scaling_terms.py::test_every_constraint_entry_is_held_out_at_minus_55``. The cost is held down by deciding each entry with two trials (row W3).
   * - M5
     - A rule that caps terms by order drops u dT^2 when one -40 C corner is missing, and the entry misses by 2.95 ps. Six CI corners plus tt_0p70v_m40c take dT^2 from one supply and predict tt_0p56v_m40c at 53.74 ps against 71.6 ps.
     - medium
     - The curvature terms are listed in ``config/corners.toml`` beside each fit set, need a full grid of at least three supplies by three temperatures, and are judged separable on u / 0.223 and dT / 100 with a degree of freedom left. Any other set of corners takes five terms.
     - The curvature terms are gone with the nine-term model, and each fit set declares its terms in ``config/corners.toml`` (row W2). ``tests/test_scaling_terms.py::test_fit_sets_take_their_declared_terms``, ``::test_a_garbled_term_declaration_fails`` and ``::test_nine_known_coefficients_are_recovered_from_nine_corners`` (nine terms on eight corners refused).
   * - M6
     - When a missed corner joins the fit set, the refit moves the other predicted corners (tt_0p63v_m55c by 0.58 times the miss of tt_0p70v_m55c), which would be written without a new held-out check.
     - high
     - No corner moves into the fit set by itself. A cell that misses is left out of its predicted corner and listed, and every verdict depends on ``config/corners.toml``, so a change of the fit set judges every predicted corner again.
     - ``tests/test_scaling_terms.py::test_a_verdict_is_judged_again_when_the_corner_list_changes`` and ``tests/test_release.py``.
   * - M7
     - Constraint tables stop their search at 0.5 ps. Errors of 0.5 ps in the worst sign pattern give 1.59 ps at tt_0p63v_m55c with eight terms (1.13 ps with five), 80 % of the 2 ps bound before the held-out reference adds its own stop.
     - medium
     - Fit constraints on the middle of the final bracket, add its half-width to the written value, and bisect held-out references to 0.02 ps.
     - Built without the half-width. The model fits the middle of each fit corner's last bracket and writes the prediction of that middle, and held-out constraints are decided at 2 ps and bisected to 0.02 ps only where the decision fails (row W3). ``tests/test_predict.py::test_the_fit_takes_the_middle_of_the_last_bracket``, ``::test_results_without_failing_ends_are_refused_by_name`` and ``::test_garbled_failing_ends_are_refused``; ``tests/test_constraint_grid.py::test_failing_ends_are_kept_for_every_state_and_round``; ``tests/test_search.py::test_failing_ends_leave_the_trials_as_they_were``.
   * - M8
     - The CI sample takes exactly the five terms, so the curvature terms and their rule never run in CI and the b0 fault is caught in the five-term form only.
     - low
     - Unit tests of the curvature path, and the manual states what b0 means in each form.
     - Superseded by row W2. The fault now flips c_01 of the six-term sample fit, ``tests/test_fit.py`` and ``tests/test_scaling_terms.py`` test the nine-term path, and the manual (Corners and the scaling model) states what c_01 means.

Review of the third revision
----------------------------

The rows below are those of the design review of the third revision of the architecture (Design review of the architecture, review of the third revision) that concern the scaling model, its held-out runs and the direct runs at predicted corners, in this project's words, with what covers each here. Their figures are the review's. The move of the c_01 fault measured on the CI sample build is in the reference manual (Corners and the scaling model).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The c_01 sign fault moves DFFHQNx2 at tt_0p63v_125c by about 10 % and the held-out check misses. A direct run of the missing cell, made automatically, would then write correct tables, signoff's arcs check would pass and the planted fault would never be caught. A real regression of the model would be absorbed the same way.
     - high
     - A cell that misses at a predicted corner is left out and listed with its error in the run where it misses. A cell is simulated directly at a predicted corner only when that corner's direct list in ``config/corners.toml`` names it with the run and the error of its miss. No list grows by itself, and CI's predicted corner lists no cell.
     - ``tests/test_release.py::test_a_cell_that_misses_and_is_not_listed_is_left_out_and_never_run_directly``, ``::test_a_listed_cell_is_simulated_directly_and_written_as_direct``, ``::test_a_direct_run_that_fails_leaves_the_cell_out_and_names_it``, ``::test_a_garbled_direct_list_fails_to_load``, ``::test_ci_predicted_corner_lists_no_cell`` and ``::test_the_sample_prediction_refuses_a_listed_cell``. The ``b0_sign`` ``[[fault]]`` entry of ``signoff/sample.toml``, whose patch flips c_01 in the prediction (``tests/test_predict.py::test_the_c01_fault_flips_the_temperature_coefficient_of_a_copy_only``).
   * - W2
     - The CI sample's fit corners have t = 0 and t = 1 only, where t^2 equals t, so the nine-term design matrix has rank 6. A least-norm solve halves c_01, and the flipped fault then moves the prediction by about 4.9 %, inside signoff's 5 %. A solve that keeps the t^2 column gives c_01 = 0.
     - high
     - The fitter raises on a design matrix that is not of full rank, and reading ``config/corners.toml`` stops on a fit set whose declared terms are not of full rank on its corners. The CI sample declares the six terms u^i t^j with j at most 1, and the release all nine.
     - ``tests/test_fit.py::test_two_temperatures_cannot_fix_nine_terms``, ``::test_a_quadratic_table_is_reproduced_at_a_predicted_corner``, ``::test_a_cubic_term_misses_by_its_interpolation_error``, ``::test_the_temperature_coefficient_of_a_delay_that_rises_with_temperature_is_positive`` and ``::test_six_corners_of_the_sample_fit``; ``tests/test_scaling_terms.py::test_the_sample_fit_with_nine_terms_is_refused_when_read``. On the CI sample build the flipped c_01 moves 616 of the 724 delay and slew entries of tt_0p63v_125c by more than 5 %.
   * - W3
     - Holding out every constraint entry at -55 C against a 0.02 ps bisection costs about 1.95 core-hours a corner at the search cost of the time (324 entries, at least 9 transients each), 7.8 core-hours for the four corners against 0.4 in the budget. One SDFHx1 direct run at a predicted corner costs 1.72 core-hours.
     - high
     - A held-out constraint entry is decided by two trials at the written value plus and minus 2 ps and bisected to 0.02 ps only where the decision fails, so that its miss is listed with its error. Direct runs at predicted corners are made only for the cells on the direct lists.
     - ``tests/test_predict.py::test_a_held_out_constraint_within_2_ps_is_decided`` (1.9 ps either side), ``::test_a_held_out_constraint_past_2_ps_is_bisected_and_listed_with_its_error`` (2.1 ps either side) and ``::test_an_aborted_held_out_trial_goes_to_the_bisection``; ``tests/test_scaling_terms.py::test_every_constraint_entry_is_held_out_at_minus_55``. The held-out line and the direct-list line of the release budget are not measured yet.
