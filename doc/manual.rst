jig-orbit reference manual
==========================

jig-orbit characterises ASAP7 sequential cells of the R flavour with ngspice on the kit's own transistor netlists (``asap7sc7p5t_28_R.sp``, with their extracted parasitics) and the kit's BSIM-CMG models. It writes one Liberty library per corner and one Verilog view per cell. The built cells are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - storage
     - output arcs
     - constraints
   * - DFFHQNx2
     - ``ff``, clocked on CLK
     - CLK to QN, ``rising_edge``
     - D to CLK, ``setup_rising``, ``hold_rising``
   * - DFFLQx4
     - ``ff``, clocked on !CLK
     - CLK to Q, ``falling_edge``
     - D to CLK, ``setup_falling``, ``hold_falling``
   * - DHLx1
     - ``latch``, enable CLK
     - CLK to Q ``rising_edge``, D to Q ``combinational``
     - D to CLK, ``setup_falling``, ``hold_falling``
   * - DLLx3
     - ``latch``, enable !CLK
     - CLK to Q ``falling_edge``, D to Q ``combinational``
     - D to CLK, ``setup_rising``, ``hold_rising``
   * - ICGx2
     - ``latch_posedge_precontrol``
     - CLK to GCLK ``combinational``
     - ENA and SE to CLK, ``setup_rising``, ``hold_rising``
   * - SDFHx1
     - ``ff``, next state ``(SE & SI) | (!SE & D)``
     - CLK to QN, ``rising_edge``
     - D, SI and SE to CLK, ``setup_rising``, ``hold_rising``
   * - INVx1
     - none
     - A to Y, ``combinational``
     - none

Pin roles are kept in ``config/cells.toml``, and the arcs, constraints and side states of each kind of cell in ``jig_orbit/cells.py``. The roles are checked whenever the list is read. Every role that the cell's kind needs must be given and no other, ``active`` must be ``rise`` or ``fall`` (``rise`` for a clock gate), ``inverted`` must be a boolean, ``loads`` must be one of x1 to x4, and no two roles may name the same pin.

Limits
------

Every limit of the method is given in the table below and nowhere else in this manual. The constant that holds it is named where there is one.

.. list-table::
   :header-rows: 1

   * - limit
     - value
     - constant
   * - settled output, before and after the measured edge
     - within 2 % of the supply of its rail
     - ``characterize.SETTLE``
   * - window doublings when the output has not settled
     - 4, then the run stops
     - ``characterize.WINDOW_DOUBLINGS``
   * - slew of the edges that only set a state
     - 10 ps
     - ``characterize.QUICK``
   * - relaxed data (clock to output, and the constraint reference)
     - 100 ps plus twice the larger slew before the clock's 50 % crossing
     - ``characterize.relaxed_gap``
   * - push-out of a passing setup or hold trial
     - at most 1.10 times the reference delay
     - ``characterize.PUSHOUT``
   * - movement of a kept or new level in a passing trial
     - less than 10 % of the supply
     - ``characterize.GLITCH``
   * - first bracket of a constraint table, later points
     - plus and minus twice the larger slew, then the neighbour's result plus and minus 10 ps
     - ``characterize.constraint_table``
   * - bracket widenings
     - 4 at each end, the width doubling from the other end
     - ``characterize.BRACKET_DOUBLINGS``
   * - bisection stop
     - 0.5 ps wide or 16 steps
     - ``characterize.RESOLUTION``, ``characterize.BISECTION_STEPS``
   * - delay and slew interpolation at table cell centres
     - 2 %
     - ``run.GRID_BOUND``
   * - delay grid rounds, at each corner that refines or grows the indices
     - 3, the last checked and not grown
     - ``run.REFINE_ROUNDS``
   * - setup and hold interpolation between index points
     - 2 ps
     - ``run.CONSTRAINT_BOUND``
   * - constraint grid rounds, at each corner that refines or grows the indices
     - 3
     - ``run.CONSTRAINT_ROUNDS``
   * - scaling model and held-out runs, delay and slew
     - 3 % or 2 ps, whichever is larger
     - ``predict.DELAY_BOUND_PCT``, ``predict.DELAY_BOUND_PS``
   * - scaling model and held-out runs, setup and hold
     - 2 ps
     - ``predict.CONSTRAINT_BOUND_PS``
   * - scaling model and held-out runs, pin capacitance
     - 3 %, with no absolute floor
     - ``predict.CAPACITANCE_BOUND_PCT``
   * - specify block value against its Liberty entry
     - 0.001 ps
     - ``verilog.TOLERANCE``

Simulation
----------

Each worker process holds one libngspice instance, loads the OSDI model once and runs with ``num_threads=1``. A deck template from ``decks/`` is loaded once per table. Every point changes the piecewise-linear sources and the load capacitor with ``alter`` and sends its own ``tran`` command with ``uic``, whose stop time is sized to that point. Every run sets ``.options klu method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-16``.

The ``.measure`` lines of a template are sent as ``meas`` commands after each point's transient. A measure that fails raises an error naming the deck, the point and the measure, and no earlier value is reused. Results are cached under ``build/cache/`` by the SHA-256 of the deck text, the contents of every included file, the OSDI model, the alter commands, the ``tran`` command, the measure lines and the SHA-256 of the libngspice file that the workers load, found in the process's memory map. A library that cannot be found, or that does not state its version, stops the run. Only successful runs are cached.

On a terminal each batch of runs shows a bar with counts, and an estimate of the time left once a tenth of the batch is done. When standard error is not a terminal, as in CI, each batch prints one line when it is complete.

Stimulus
--------

Every input is a straight rail-to-rail ramp whose 10 % to 90 % time is the table slew times ``slew_derate_from_library``, so with the kit's derate of 1 the full ramp lasts the slew divided by 0.8. The thresholds and the slew derate are read from the kit's library header at run time. The supply ramps from 0 V over 20 ps and every input follows it. Edges that only set a state use a short slew of their own.

Each run starts from the supply ramp, then puts the cell into the opposite state: a clock pulse for flip-flops, an open phase for latches. The measured edge comes only after the output has settled at its rail. A run whose output has not settled, before or after the measured edge, is repeated with the window doubled, up to the limit, and then raises.

Delay and slew
--------------

Delay runs from the related pin's 50 % crossing to the output's 50 % crossing. The written slew is the output's 10 % to 90 % time divided by ``slew_derate_from_library``, which is the Liberty meaning of the derate. A header whose derate is not above 0 stops the run. The load is a capacitor on the output. A clock-to-output run moves the data early enough before the clock edge that the delay is relaxed. Where an arc has side states, each is a separate run and the larger value is kept point by point.

.. list-table::
   :header-rows: 1

   * - arc
     - side states
   * - SDFHx1 CLK to QN
     - SE low with data through D, SE high with data through SI
   * - ICGx2 CLK to GCLK
     - enabled through ENA with SE low, enabled through SE with ENA low

Setup and hold
--------------

Setup and hold are found by bisection on the time between the constrained pin's edge and the clock edge, both at their 50 % crossings. The first point of a table starts from a wide bracket and each later point from a narrow one around its neighbour's result. A bracket that does not hold has its width doubled from its other end, so four widenings of plus and minus 10 ps reach 310 ps and -310 ps, and bisection then runs to its stop. The passing end of the last bracket is written. The reference delay is that of the same run with the pin relaxed, and the load is the smallest of the delay index.

.. list-table::
   :header-rows: 1

   * - cell kind
     - a trial passes when
   * - flip-flop and scan flop
     - the clock-to-output delay is within the push-out limit of the reference and the output then stays at its new level within the movement limit
   * - latch, setup
     - Q takes the new value with a D to Q delay, measured from the data edge, within the push-out limit of the transparent D to Q delay, and keeps it after the latch closes
   * - latch, hold
     - Q keeps the stored value within the movement limit
   * - clock gate, enable in time or late disable
     - GCLK rises within the push-out limit of the relaxed CLK to GCLK delay and stays high
   * - clock gate, disable in time or late enable
     - GCLK stays low within the movement limit

In a hold trial the pin is first relaxed at the level that the clock stores, and moves away after the clock edge, so the output switches at the edge and push-out shows. For SE of SDFHx1, both stored levels are bisected (D low and SI high, D high and SI low) and the larger limit is kept.

In a clock gate trial CLK stays high until the run ends. The written ICGx2 hold of ENA and SE at 5 ps slews is simulated again with a 400 ps CLK pulse and measures of its own (``tests/test_clock_gate.py``). At the written value a late disable must give a GCLK pulse that rises within the push-out limit, stays high within the movement limit until CLK falls and then falls, and a late enable must leave GCLK low within the movement limit. Neither may hold 1 ps shorter.

Pin capacitance
---------------

Each input is driven by a 40 ps ramp while the other pins hold a state in which the output does not move. Capacitance is the charge drawn from the driving source over the swing, divided by the supply, for rise and fall separately. Every held state below is a separate run, and the state is stored by a clock cycle or an open phase before the measured edge. The output drives the smallest load of the index.

.. list-table::
   :header-rows: 1

   * - pin
     - held states
   * - data pins of a flip-flop (D, and SI and SE of SDFHx1)
     - both clock levels, each with every level of the other data pins
   * - clock of a flip-flop
     - every level of the data pins
   * - D of a latch
     - the closed level of the clock
   * - CLK of a latch
     - D low and D high
   * - ENA and SE of ICGx2
     - both clock levels, each with the other enable pin low and high
   * - CLK of ICGx2
     - ENA and SE low

Each state's values are kept in the results under ``capacitance_states``, and the library gets the values below, as in the kit's own tables. SI of SDFHx1 draws far more with SE high than with SE low, which is why every level of the other data pins is run.

.. list-table::
   :header-rows: 1

   * - attribute
     - value
   * - ``rise_capacitance``
     - the largest over the held states, rising input
   * - ``rise_capacitance_range``
     - the least and the largest over the held states, rising input
   * - ``fall_capacitance``, ``fall_capacitance_range``
     - the same for a falling input
   * - ``capacitance``
     - the larger of ``rise_capacitance`` and ``fall_capacitance``

The writer stops on an input pin whose range is missing, is not a pair of numbers, starts at zero or below, runs downward, or does not end at the value written for its edge.

``tests/test_capacitance.py`` runs D of DFFHQNx2 at tt_0p70v_25c again in both held states and both edges, stepped through 20 kohm from an ideal source, and the charge of that source must agree with every written value within 6 %.

Table grids
-----------

.. list-table::
   :header-rows: 1

   * - table
     - index_1
     - index_2
   * - delay and slew
     - input slew 5, 10, 20, 40, 80, 160, 320 ps
     - load 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08 fF, plus 92.16 fF for x3 and x4 cells
   * - setup and hold, release
     - data slew 5, 40, 320 ps
     - clock slew 5, 40, 320 ps
   * - setup and hold, CI sample
     - data slew 5, 80 ps
     - clock slew 5, 80 ps

Both kinds of table are refined where bilinear interpolation misses direct runs. When an index grows, the points already run at the corner are kept and only the new rows and columns are run. A kept delay point still sets the window guess of the next point of its row, as it does when the whole row is run.

Delay and slew tables are run directly at the centre of every table cell. Where interpolation misses by more than the delay grid limit, the two midpoints of the cell are tried on their own and the interval whose midpoint misses is split, or both intervals where neither does. The last round is checked and not grown again, and the worst miss of each round is kept in the cell's results under ``grid``.

Setup and hold tables are tested at the geometric midpoint of every interval along every index line and at the centre of every index cell. At each such point a trial at the interpolated value plus the constraint grid limit must pass in every side state, and a trial at the interpolated value less that limit must fail in at least one of them. Where a point misses, the geometric midpoint of the bent interval is added to the index of that setup or hold group, and a centre miss adds both midpoints only where no edge of its cell missed. A table that still misses after the last round stops the build with the missed points.

Outputs
-------

``make lib`` writes a fragment per cell under ``build/lib/<corner>/`` and merges them with the header into ``build/lib/jig_orbit_<corner>.lib``. A fragment is written only for a cell of the cell list whose roles in the results agree with the list. Each fragment ends with a comment that names its cell, and the merge refuses a fragment without it or whose cell group does not close exactly at its end. The header carries the kit's units and thresholds, ``nom_voltage``, ``nom_temperature``, ``voltage_map`` and one operating condition for the corner. Every cell has ``pg_pin`` VDD and VSS, and every signal pin ``related_power_pin`` and ``related_ground_pin``.

``build/verilog/<cell>.v`` is a behavioural model with a ``specify`` block. Path delays are the Liberty values at 40 ps input slew and the middle load of the index, and each setup and hold pair is one ``$setuphold`` with signed limits at 40 ps data and clock slew. Where 40 ps is not an index point, the bilinear value is written and its comment says so. Icarus compiles every view with ``-gspecify``, and Yosys ``read_verilog -specify`` parses it back for a value-for-value comparison with the Liberty (``python3 -m jig_orbit.verilog check``). Icarus does not evaluate timing checks, so setup and hold are checked only by this comparison.

Accuracy
--------

``python3 -m jig_orbit.accuracy REPORT REFERENCE CORNER`` reads signoff's ``report.json`` and ``models/reference.<corner>.csv`` and prints, per arc class, the median and worst error against the kit's tables and the worst error against signoff's own ngspice runs. ``reports/accuracy.md`` holds its output for the typical corner, with the run that made it.

The command fails when no arcs item of the report is of the given corner, or when an item is of a quantity that it does not know. Delay, slew, setup and hold items are tabulated, and signoff's capacitance, leakage, energy, recovery, removal and pulse items are read and left out. A class must have at least one value in both sources whenever a cell named there has arcs of that class, so a report of DFFHQNx2 and INVx1 alone shows "none" for the latch and clock gate classes.

Corners and the scaling model
-----------------------------

Corner names follow ``tt_0p56v_m55c`` and are listed in ``config/corners.toml`` with the fit sets. Each corner gives its supply as a factor of ``nom_voltage`` in the kit's library header (0.8, 0.9, 1.0 and 1.1 of 0.7 V), and the supply is that product rounded to the millivolt. Reading the list stops with the corner, its factor and the header's nominal supply named when a name does not agree with its supply and temperature. It also stops on a corner listed twice, or on a supply and temperature pair of the grid that has no corner.

Every corner of a fit set is built on one set of indices per cell, so that every table entry exists at every fit corner. ``python3 -m jig_orbit.corners --profile sample --cell CELL --fit CORNER ... --out FOLDER`` builds one cell at every fit corner and writes ``FOLDER/<corner>/<cell>.json`` for each. Without ``--fit`` it takes the profile's fit set from ``config/corners.toml``. The steps are:

#. The indices are refined on their own at two extreme corners of the fit set, the one at its lowest supply and lowest temperature and the one at its highest supply and highest temperature. Both are found from the list, which gives tt_0p56v_m40c and tt_0p77v_125c for the release and tt_0p56v_25c and tt_0p77v_125c for the CI sample.
#. The two refined indices are joined, point by point, for each arc and each setup or hold group.
#. Every fit corner, the two extremes included, is built on the joined indices in the order of the list, and its grid checks are run. A check that misses grows the joined index of that table at that corner as refinement does, with the same limit of rounds at each corner.
#. Every corner built before the last growth is extended by the new rows and columns of the joined indices. These are run, and the corner is not checked again.

A corner runs only the points that it does not hold yet, so each point of its tables is run once, and an extreme corner runs only the points that the other extreme added. A check that has passed at a corner on the same index is not repeated. Points are matched by their slews and load, not by their place in the table, and an index that would drop a point already run stops the build. Each table keeps its check history in the results (``grid`` for delay and slew, ``check`` for setup and hold). An entry marked ``extended`` gives the index to which the table was extended after its last check. The command stops before any run when the fit set has no corner at one of the extremes or names a corner twice.

``python3 -m jig_orbit.index`` joins the indices of results files in the same way, and ``jig_orbit.run --index`` builds one corner on given indices with the checks run once and nothing grown.

The scaling model is fitted per table entry by least squares (``jig_orbit/fit.py``):

    ln y = a0 + a1 u + a2 u^2 + (b0 + b1 u) (T - T0),   u = ln(V / V0)

V0 and T0 are ``nom_voltage`` and ``nom_temperature`` of the kit's library header (0.7 V and 25 C). Delays, slews and pin capacitances are fitted as ln y, and setup and hold, which may be negative, as y itself. The capacitance of every held state is fitted on its own, and the predicted corner's capacitance and ranges are then taken over the predicted states, so a range never runs downward. ``python3 -m jig_orbit.predict`` writes the predicted corner's results in the same form as a simulated corner, with the worst residual of each kind at every fit corner (``fit_residuals``).

``python3 -m jig_orbit.heldout`` simulates a fixed sample of a predicted corner directly: the first, middle and last points of every delay table (every side state, both edges), the first and last points of every constraint table, by bisection, and the capacitance of every input in every held state. Each rise and fall capacitance and both ends of each range are compared with the predicted ones.

The scaling-model limits of the limits table hold at every fit corner, where a miss stops the prediction, and at the held-out sample, where a miss stops the build. The worst residual at each fit corner is kept under ``fit_residuals`` in the columns ``delay_pct`` and ``delay_ps`` (delay and slew), ``constraint_ps`` (setup and hold) and ``capacitance_pct`` (pin capacitance).

``python3 -m jig_orbit.report`` prints the worst residual of each kind at every fit corner and the worst held-out error of each kind.

The CI sample fits the six corners of ``sample_fit`` (0.56, 0.70 and 0.77 V at 25 and 125 C) and predicts tt_0p63v_125c (``make sample``). Make runs one ``jig_orbit.corners`` command per cell for all six fit corners, so the cells can run in parallel under ``make -j``. ``make sample-predicted`` writes the predicted library alone, which the planted fault ``tests/faults/b0_sign.patch`` uses.
