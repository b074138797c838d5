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

Pin roles are kept in ``config/cells.toml``, and the arcs, constraints and side states of each kind of cell in ``jig_orbit/engine/cells.py``. The roles are checked whenever the list is read. Every role that the cell's kind needs must be given and no other, ``active`` must be ``rise`` or ``fall`` (``rise`` for a clock gate), ``inverted`` must be a boolean, ``loads`` must be one of x1 to x4, and no two roles may name the same pin.

Package
-------

The package ``jig_orbit`` holds one subpackage per stage. A subpackage imports only from those above it in the table, and ``tests/test_layout.py`` fails on any import that points the other way and on any circle of imports between modules.

.. list-table::
   :header-rows: 1

   * - subpackage
     - modules
     - holds
   * - ``engine``
     - ``kit``, ``decks``, ``spice``, ``config``, ``cells``, ``jsonfile``, ``pending``, ``tools``
     - the kit files, deck templates, the libngspice workers and their cache, the configuration, the keys of the pending list, and the runs of external tools
   * - ``tables``
     - ``stimulus``, ``measure``, ``search``, ``constraints``, ``run``, ``index``, ``corners``, ``searchcheck``, ``budget``, ``interpolate``
     - stimulus and sequences, delay and capacitance measurements, the constraint search and its trials, table grids, joined indices and corners
   * - ``model``
     - ``fit``, ``predict``, ``heldout``, ``judge``
     - the scaling model, predicted corners and their held-out runs
   * - ``views``
     - ``write``, ``liberty``, ``verilog``, ``ladder``, ``spef``, ``sdf``, ``release``
     - Liberty writing and reading, specify blocks, SPEF and SDF, and the release libraries
   * - ``wires``
     - ``wire``, ``coupled``, ``crosstalk``, ``design``, ``paths``
     - the LEF reader, coupled lines, the flop-and-wire designs and their timed paths
   * - ``figures``
     - ``rs``, ``inversion``, ``accuracy``, ``datasheet``, ``report``
     - Rs, the inversion supply, accuracy tables and the datasheet

The pi ladder of a line is kept in ``views/ladder.py`` rather than with the wire runs, because the SPEF writer needs it and may not import ``wires``. Every command is ``python3 -m jig_orbit.<subpackage>.<module>``.

Limits
------

Every limit of the method is given in the table below and nowhere else in this manual. The constant that holds it is named where there is one.

.. list-table::
   :header-rows: 1

   * - limit
     - value
     - constant
   * - settled output, before and after the measured edge, and the move of any node over the last reference slew of a setup or hold trial
     - within 2 % of the supply of its rail, and 2 % of the supply
     - ``measure.SETTLE``
   * - doublings of the lead, the window or the watched span when the output has not settled
     - 4, then the run stops
     - ``measure.WINDOW_DOUBLINGS``
   * - cut of a trial
     - 10 ps before its first edge after the prefix
     - ``stimulus.CUT``
   * - lead of a delay point, from the write or the supply ramp to its data or measured edge
     - 4 times its first window guess, 60 ps plus 8 ps a fF of load plus 10 ps, times (0.7 V over the supply) cubed
     - ``measure.LEAD_FACTOR``
   * - largest step of every settling run
     - 2 ps
     - ``measure.SETTLING_STEP``
   * - stop of a setup or hold trial
     - 2 reference slews after its decision time, or after the start of its watched span where that is later
     - ``constraints.TAIL``
   * - node voltage at time zero of a trial
     - within 1 uV of its ``.ic``
     - ``spice.IC_TOLERANCE``
   * - slew of the edges that only set a state
     - 10 ps
     - ``stimulus.QUICK``
   * - relaxed data (clock to output, and the constraint reference)
     - 100 ps plus twice the larger slew before the clock's 50 % crossing
     - ``stimulus.relaxed_gap``
   * - push-out of a passing setup or hold trial
     - at most 1.10 times the reference delay
     - ``constraints.PUSHOUT``
   * - movement of a kept or new level in a passing trial
     - less than 10 % of the supply
     - ``constraints.GLITCH``
   * - first-point bracket of a constraint search
     - plus and minus twice the larger slew of the point
     - ``search.first_bracket``
   * - predicted bracket of a constraint search
     - the centre plus and minus 1 ps
     - ``search.PREDICTED_HALF``
   * - widening of a constraint bracket
     - its span from the end that holds doubled, up to 64 times the larger slew (the first-point bracket after four doublings)
     - ``search.reach``
   * - constraint search stop
     - 0.5 ps wide or 16 steps after the bracket holds
     - ``search.RESOLUTION``, ``search.BISECTION_STEPS``
   * - constraint search against a bisection to 0.02 ps
     - within 0.5 ps
     - ``searchcheck.FINE``, ``search.RESOLUTION``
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
     - 5 (3 until the release run of DLLx3, whose setup table at tt_0p56v_m40c needed a fourth growth)
     - ``run.CONSTRAINT_ROUNDS``
   * - scaling model and held-out runs, delay and slew
     - 3 % or 2 ps, whichever is larger
     - ``predict.DELAY_BOUND_PCT``, ``predict.DELAY_BOUND_PS``
   * - scaling model and held-out runs, setup and hold
     - 2 ps, decided by two trials at the written value plus and minus 2 ps
     - ``predict.CONSTRAINT_BOUND_PS``
   * - held-out constraint entry that the two trials do not decide
     - bisected to 0.02 ps from its first-point bracket, at most 40 steps
     - ``searchcheck.FINE``, ``searchcheck.FINE_STEPS``
   * - held-out sample of a table
     - the first, middle and last points and the entry where the model and the five terms differ most; every constraint entry at a -55 C corner
     - ``heldout.sample_points``
   * - terms of the scaling model
     - nine for the release, six (j at most 1) for the CI sample, with a design matrix of full rank on the fit corners
     - ``fit_terms``, ``sample_fit_terms``
   * - scaling model and held-out runs, pin capacitance
     - 3 %, with no absolute floor
     - ``predict.CAPACITANCE_BOUND_PCT``
   * - specify block value against its Liberty entry
     - 0.001 ps
     - ``verilog.TOLERANCE``
   * - Rs fit range, at 40 ps input slew
     - the index loads from 11.52 fF up, at least two
     - ``rs.FROM_LOAD``, ``rs.SLEW``
   * - Rs slope from two unseen loads against the fitted slope
     - 3 %
     - ``rs.TOLERANCE_PCT``
   * - Rs of an ideal 3 kohm resistor behind a 40 ps ramp, into 11.52, 23.04 and 46.08 fF
     - within 5 %
     - ``rs.IDEAL_KOHM``, ``rs.IDEAL_BOUND_PCT``
   * - inversion search bracket
     - the lowest and highest corner supply, widened by 0.07 V on both sides at a time, to 0.42 V and 0.91 V at most
     - ``inversion.WIDEN``, ``inversion.LOWEST``, ``inversion.HIGHEST``
   * - inversion search stop
     - a bracket of 5 mV or less, or 8 steps after it holds
     - ``inversion.RESOLUTION``, ``inversion.STEPS``
   * - inversion check
     - opposite slope signs 10 mV below and above the result
     - ``inversion.CHECK_OFFSET``
   * - pi sections of a line
     - from 4, doubled until the far-end delay moves by less than 1 %, at most 7 doublings
     - ``wire.FIRST_SECTIONS``, ``wire.MOVE_PCT``, ``wire.DOUBLINGS``
   * - SDF against OpenSTA's ``write_sdf``
     - 1 % or 0.1 ps, whichever is larger
     - ``sdf`` module
   * - timed path, OpenSTA against ngspice
     - 10 %
     - ``paths.PATH_BOUND_PCT``
   * - INTERCONNECT, OpenSTA against ngspice
     - 5 %
     - ``paths.WIRE_BOUND_PCT``
   * - effective capacitance of a Thevenin driver
     - moves by less than 0.5 %, at most 10 rounds
     - ``coupled.CEFF_MOVE_PCT``, ``coupled.CEFF_ROUNDS``
   * - interpolation between wire lengths
     - 5 % in delay or slew at the middle of an interval, at most 3 rounds of added points
     - ``coupled.INTERPOLATION_PCT``, ``coupled.REFINE_ROUNDS``
   * - maximum usable length search
     - 0.5 um or 14 steps, from 10 um to 5000 um, checked 1 um either side
     - ``coupled.RESOLUTION``, ``coupled.BOUND_STEPS``, ``coupled.ASIDE``
   * - reduced wire model against the direct coupled run
     - 5 % in delay and in far-end slew
     - ``crosstalk.BOUND_PCT``

Simulation
----------

Each worker process holds one libngspice instance, loads the OSDI model once and runs with ``num_threads=1``. A deck template from ``decks/`` is rendered once per table, and every run sets ``.options klu method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-16``. The piecewise-linear sources and the load capacitor of a run are set with ``alter``, and every run sends its own ``tran`` command, whose stop time and largest step are sized to that run.

Delay, slew, setup and hold runs start from a stored state. A settling run simulates the prefix of a sequence with ``uic``, which is the supply ramp and the edges that set the cell's state (see Stimulus). Every input then holds its level while ngspice saves every node voltage. A trial is simulated from its cut only. Its deck is the template with an ``.ic`` entry for every node, read from the settling run at the cut by linear interpolation, and with the supply as DC. Nodes tied to a voltage source take no ``.ic``. A plain operating point is not used because it did not converge at 0.56 V and -40 C (jig-orbit architecture, Simulation engine).

The trial's ``tran`` has no ``uic``, so the operating point holds every node at its ``.ic`` value and solves the internal nodes of the BSIM-CMG devices, which ngspice names with a ``#`` and which ``.ic`` cannot set. The state is read at the trial's own cut, because the cell still drifts long after its write. Source points and measure times are moved back by the cut, and delays and slews are measured as in the whole sequence. Every settling run takes the coarse step of the limits table, whatever the step of its trials, so that points whose slews differ can share it; the trial itself runs at its own step from the cut. ``tests/test_spice.py`` holds a 5 ps point of DFFHQNx2 from such a state within 0.05 % of the whole sequence. For setup and hold, the settling runs took the step of their trials up to the commit "Report: the constraint search against a 0.02 ps bisection at 240 points". The change to the coarse step was compared by a bisection to 0.02 ps on that commit and on the commit "Settling runs shared wider" (``python3 -m jig_orbit.tables.searchcheck``, see Setup and hold), at 48 points: the D tables of DFFHQNx2 at tt_0p70v_25c (``--cell DFFHQNx2_ASAP7_75t_R -j 1``) and the SE tables of ICGx2 and SDFHx1, both side states, at tt_0p56v_m40c (``--cell ICGx2_ASAP7_75t_R --cell SDFHx1_ASAP7_75t_R --pin SE -j 2``), each at the three default points and both data edges. The fine values of the two commits differed by at most 0.058 ps (SDFHx1 SE setup rise, second side state, at 5 and 5 ps), and at 37 of the 48 points not at all. Latch tables were not compared.

A worker keeps the settling runs of its current deck in memory, one for each prefix, load and step, up to 200 MB and dropping the oldest first. Every trial of a constraint point shares one, as does every point of a setup table and of a latch or clock gate table. A delay table runs as one task a load column: its points share one lead, which depends on the load alone, so they share one prefix, and its settling run goes on past the cut of the column's largest slew, by twice the slew step. The lead is four times the first window guess because the cell still drifts after its output has come within the settled limit. In the benchmark run of the commit "Settling runs shared wider", whose lead was the guess itself, delays at large loads came out up to 2.1 % below the committed typical library (DHLx1 CLK to Q fall at 20 ps and 46.08 fF: 193.16 ps against 197.28 ps). At one point of each of five arcs (INVx1, SDFHx1, DFFHQNx2, both DHLx1 arcs, both output edges), four times the guess came within 0.07 % of eight times, and the guess itself was up to 2.1 % off (a one-off script that called ``measure.measure_edge`` with each lead, not kept); ``tests/test_spice.py`` holds the DHLx1 point. The 0.07 % is DHLx1 D to Q rise at 5 ps and 11.52 fF (68.07 against 68.12 ps), which still drifted at eight times the guess, so the transparent D to Q delays of the latches depend on the lead at that level. Against the library committed before, whose leads were shorter, the rebuilt D to Q arcs and INVx1 moved by up to 0.51 % (``reports/budget.md``). A settling run stops 20 steps after the cut that first asks for it and lasts at least 100 steps, because ngspice takes a shorter first step in a shorter run. For a setup or hold point it runs on for the larger input ramp instead, because the cut moves with the gap by up to half a ramp. A later cut runs it again, at least twice as long. With a fixed largest step ngspice takes the same steps up to the earlier stop, so the state at a cut does not depend on the run that gave it, which ``tests/test_spice.py`` checks. Pin capacitance is measured in one run from the supply ramp with ``uic``, because every held state and edge has a prefix of its own.

A trial stops the build with an error naming the deck and the point when its settling run saved no node voltage, a value that is not finite or a time axis that does not rise, when ngspice warns of an ``.ic`` on a node that it does not know, or when a node does not start at its ``.ic`` within the limit.

The ``.measure`` lines of a template are sent as ``meas`` commands after each point's transient. A measure that fails raises an error naming the deck, the point and the measure, and no earlier value is reused. Results are cached under ``build/cache/`` by the SHA-256 of the deck text, the contents of every included file, the OSDI model, the alter commands, the ``tran`` command, the measure lines and the SHA-256 of the libngspice file that the workers load, found in the process's memory map. The key of a trial also covers its settling run's alter commands and step and the cut, which fix its ``.ic`` values, so a cached trial needs no settling run. The settling runs themselves are not cached. A library that cannot be found, or that does not state its version, stops the run. Only successful runs are cached.

On a terminal each batch of runs shows a bar with counts, and an estimate of the time left once a tenth of the batch is done. When standard error is not a terminal, as in CI, each batch prints one line when it is complete.

Stimulus
--------

Every input is a straight rail-to-rail ramp whose 10 % to 90 % time is the table slew times ``slew_derate_from_library``, so with the kit's derate of 1 the full ramp lasts the slew divided by 0.8. The thresholds and the slew derate are read from the kit's library header at run time. The supply ramps from 0 V over 20 ps and every input follows it. Edges that only set a state use a short slew of their own.

Each sequence starts with a prefix, which sets the cell's state and is simulated by the settling run, and then makes the edges of the trial. The measured edge comes only after the output has settled at its rail.

.. list-table::
   :header-rows: 1

   * - run
     - prefix
     - trial edges
   * - flip-flop clock to output
     - a clock pulse that stores the opposite value, then data moved to the new value
     - the measured clock edge
   * - latch clock to output
     - open on the old value, closed, then data moved
     - the opening clock edge
   * - latch D to Q, inverter, clock gate to a rising GCLK
     - the supply ramp alone
     - the measured input edge
   * - clock gate to a falling GCLK
     - a rising clock edge
     - the falling clock edge
   * - flip-flop setup
     - a clock pulse that stores the opposite value
     - the data edge and the clock edge
   * - flip-flop hold
     - a clock pulse that stores the opposite value, then data relaxed at the level to be captured
     - the clock edge and the late data edge
   * - latch and clock gate setup and hold
     - the supply ramp alone
     - the data or enable edge and the clock edge

The two trial edges of a setup or hold run come in either order, and the cut is placed before the earlier one. A delay run stops a window after its measured edge. When the output has not settled before the edge, the time from the prefix to the edge (the lead) is doubled, and when it has not settled at the stop, the window is doubled. Both grow up to the doublings limit, and then the run raises.

A setup or hold trial stops once its result is decided and the cell has come to rest. Its decision time is the latest, over the trial's edges, of the end of the edge and of its input crossing plus the push-out limit times the reference delay. The output is watched for movement from the push-out limit times the reference delay plus two reference slews after the trigger's crossing where it must switch, or from just before the first edge where it must keep its level. The stop follows the decision time, or the start of the watched span where that is later, by the trial tail limit. A trial that has failed by its stop (no output edge, one past the push-out limit, or a move past the movement limit) is kept as it is. Otherwise the output must be within the settled limit of its rail at the stop, and no node of the cell may have moved by more than that limit over the last reference slew. If either test fails, the trial is repeated with the watched span doubled, up to the doublings limit. A trial that has still not come to rest fails, because such a cell sits near its balance point, so the search moves away from it and a trial that has not come to rest never passes.

The second test is needed because a latch left near its balance point can hold the output still well past the push-out bound and only then let it go. In ICGx2 at tt_0p70v_25c, with 5 ps ENA and 40 ps CLK slews, an ENA fall 28.5 ps before the clock keeps GCLK low past the first stop and then lets it rise. The output test alone passes that trial, and the node test fails it (``tests/test_stored_state.py``).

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

Setup and hold are searched on the gap between the constrained pin's edge and the clock edge, both at their 50 % crossings. Rise and fall constraints refer to the edge of the constrained pin. The load is the smallest of the delay index. A trial is judged against a reference delay, taken from a run of the same race with the pin relaxed.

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

In a hold trial the pin is first relaxed at the level that the clock stores, and moves away after the clock edge, so the output switches at the edge and push-out shows. In a flip-flop's hold trial the relaxing edge lies in the prefix, so it is placed with the largest data slew of the table, at the relaxed gap of that slew, whatever the point's own data slew. Every hold point of one clock slew then has the same prefix and shares one settling run, which is keyed on the clock slew and the largest data slew of the table. Every check of SDFHx1 is searched in two side states and the larger limit is kept, because its tables carry no ``when`` and a timing tool applies them in every state. D is searched with SI low and with SI high, SI with D low and with D high, and SE in both stored levels (D low and SI high, D high and SI low).

The search works on the margin of a trial, which is the largest of its criteria in normalised form: the delay over the reference less the push-out limit, where the output must move, and the output's largest movement away from its level over the supply, less the movement limit. The margin is at most 0 exactly when the trial passes by the table above. A trial that did not store the value, with no output edge where one is due or a final level outside the movement limit, has an infinite margin. A hold trial that switches on time and is then pulled back by late data therefore fails by its movement alone, even when its push-out is within the limit.

The search is regula falsi with the Illinois change. A step is a bisection instead where an end of the bracket has an infinite margin or both ends share a sign. A secant estimate that falls within the stop of an end is moved away from that end by half the stop, and no further than the stop from that end, so that a trial on the far side of the transition closes the bracket. The search ends at its stop, and the passing end of the last bracket is written.

A table is searched row by row, each row being one data slew over the clock slews. Its first point starts from the first-point bracket, and every later point from the predicted bracket around the centre below. Points already found at the same corner in an earlier round of the grid check are kept as they are.

.. list-table::
   :header-rows: 1

   * - point
     - centre of the predicted bracket
   * - a point with values at three or more corners already built
     - the model of those corners below
   * - a point with a value at one or two corners already built
     - the value of the last of them
   * - third and later rows
     - extrapolated from the two rows before it, in proportion to the data slew step
   * - second row
     - the value of the first row
   * - first row, second point
     - the value of the first point
   * - first row, later points
     - extrapolated from the two points before it, in proportion to the clock slew step

Values of a corner already built are read from its results (``run.corner_centres``), and every side state is centred on the kept tables. From the third corner built on, each point is centred on a least-squares fit of its values at every corner built before, in u = ln(V / V0) and t = (T - T0) / 100 with V0 and T0 the header's nominal (``run.model_centres``). The terms 1, u, t, u t, u², t², u² t, u t² and u² t² are taken in that order wherever they raise the rank of the corners' design matrix, and never more terms than corners, so three corners give a plane and corners of one supply fit in t alone. Outside the first row, the miss of the centre at the point before in the same row is added where that point's centre was of the same kind, so a row that came out below its extrapolation is centred lower at its next point. A point that opens its row and has a value at another corner takes the miss at the first point of the row before. A bracket that does not contain the transition is widened by doubling its span from the end that holds, up to the widening limit, and a bracket that still does not contain it stops the build with the point named. The widening limit is far wider than a good prediction needs, because setup can move by tens of picoseconds between the 40 and 320 ps rows of the release index and a straight extrapolation over that step can miss by as much.

One reference run per slew serves every point of a table, its grid check and the next round of that table. For flip-flops and the clock gate the reference follows the clock slew, and its data edge has the slew of the edges that only set a state. For latches the reference is the D to Q delay, which follows the data slew, and the closing clock edge has that short slew. The maximum time step of a run follows its smaller slew, so a reference run and the trials that use it may differ in time step. At tt_0p70v_25c the DFFHQNx2 clock-to-QN reference moved by at most 0.061 ps over data slews of 5, 10, 40 and 320 ps, at each clock slew of the release index, when every run took the time step of a 5 ps slew (``python3 -m jig_orbit.tables.searchcheck --spread --corner tt_0p70v_25c --cell DFFHQNx2_ASAP7_75t_R --kind setup --step-slew 5``). With the time step that each run takes from its own slews it moved by at most 0.104 ps (the same command without ``--step-slew``). The same two commands gave at most 0.006 ps and 0.043 ps for the ICGx2 CLK to GCLK reference over data slews (``--cell ICGx2_ASAP7_75t_R --pin ENA``), and at most 0.138 ps and 0.168 ps for the DHLx1 D to Q reference over clock slews (``--cell DHLx1_ASAP7_75t_R``).

In a clock gate trial CLK stays high until the run ends. The written ICGx2 hold of ENA and SE at 5 ps slews is simulated again with a 400 ps CLK pulse and measures of its own (``tests/test_clock_gate.py``). At the written value a late disable must give a GCLK pulse that rises within the push-out limit, stays high within the movement limit until CLK falls and then falls, and a late enable must leave GCLK low within the movement limit. Neither may hold 1 ps shorter.

``python3 -m jig_orbit.tables.searchcheck`` builds the chosen tables over an index with the search and bisects chosen points of them again, to the finer stop of the limits table, with the same reference runs. It prints both values, their difference and the transients a point of each, and it fails when a difference is past the limit. At tt_0p70v_25c, on the 5, 40 and 320 ps index, the D setup and hold tables of DFFHQNx2 and DHLx1 and the ENA tables of ICGx2, both edges, were compared at the points (5, 5), (40, 40) and (320, 5) ps of data and clock slew. Every searched value lay between 0.001 and 0.485 ps above the fine bisection. The search took 7.58 transients a point with its reference runs (819 over 108 points, of which 36 were reference runs), and the fine bisection 15.2 a point without its reference run (``python3 -m jig_orbit.tables.searchcheck --corner tt_0p70v_25c --cell DFFHQNx2_ASAP7_75t_R --cell DHLx1_ASAP7_75t_R --pin D -j 1``, and the same with ``--cell ICGx2_ASAP7_75t_R --pin ENA`` alone).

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
     - the closed level of the clock, with the latch storing the level that D starts from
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

Setup and hold tables are tested at the geometric midpoint of every interval along every index line and at the centre of every index cell. Each such point is decided, not searched: a trial at the interpolated value plus the constraint grid limit must pass in every side state, and a trial at the interpolated value less that limit must fail in at least one of them. The earlier trial is not run in a side state whose later trial has failed, and a trial that ngspice aborts leaves the point undecided, which counts as a miss (``constraints.decide``). Where a point misses, it is searched in full in the next round: the geometric midpoint of the bent interval is added to the index of that setup or hold group, and a centre miss adds both midpoints only where no edge of its cell missed. A table that still misses after the last round stops the build with the missed points.

Outputs
-------

``make lib`` writes a fragment per cell under ``build/lib/<corner>/`` and merges them with the header into ``build/lib/jig_orbit_<corner>.lib``. A fragment is written only for a cell of the cell list whose roles in the results agree with the list. Each fragment ends with a comment that names its cell, and the merge refuses a fragment without it or whose cell group does not close exactly at its end. The header carries the kit's units and thresholds, ``nom_voltage``, ``nom_temperature``, ``voltage_map`` and one operating condition for the corner. Every cell has ``pg_pin`` VDD and VSS, and every signal pin ``related_power_pin`` and ``related_ground_pin``.

Every command that reads a library back (Rs, the wire figures, the design mapping and readback, the Verilog check and the SDF) reads it through ``jig_orbit/views/liberty.py``. The reader takes only the units that the writer writes, a ``time_unit`` of 1ps and a ``capacitive_load_unit`` of 1 fF. Every table value, index point, pin capacitance and nominal condition must be a finite number, each index must rise, and a table must have one row per ``index_1`` point and one column per ``index_2`` point. An error names the file and, for a table, the cell, the arc and the table. JSON inputs are read through ``jig_orbit/engine/jsonfile.py``, which refuses ``NaN``, ``Infinity`` and numbers beyond the range of a float, although Python's ``json`` accepts them. A command writes its outputs only after every input has been read and checked, each under a temporary name that is then renamed, so a command that stops leaves the earlier outputs as they were. ``jig_orbit.views.release merge`` makes every fragment and the library in memory before it writes the first of them.

``python3 -m jig_orbit.views.liberty BEFORE AFTER`` compares two libraries at every index point that both hold and prints the largest change of each kind: delays and slews in percent, setup and hold in ps, pin capacitance in percent, with the entry where it lies (``--by-cell`` adds the same per cell). A cell or arc of the first library that the second lacks stops it. It is used to check a rebuilt library against the committed one.

``build/verilog/<cell>.v`` is a behavioural model with a ``specify`` block. Path delays are the Liberty values at 40 ps input slew and the middle load of the index, and each setup and hold pair is one ``$setuphold`` with signed limits at 40 ps data and clock slew. Where 40 ps is not an index point, the bilinear value is written and its comment says so. Icarus compiles every view with ``-gspecify``, and Yosys ``read_verilog -specify`` parses it back for a value-for-value comparison with the Liberty (``python3 -m jig_orbit.views.verilog check``). Icarus does not evaluate timing checks, so setup and hold are checked only by this comparison.

Driver impedance and temperature inversion
------------------------------------------

Rs is fitted for every output arc and edge of a written library (``python3 -m jig_orbit.figures.rs fit LIBRARY OUT``). The ``cell_rise`` or ``cell_fall`` row at 40 ps input slew is fitted by least squares to a line over the index loads from 11.52 fF up, and Rs is the slope divided by ln 2. This is the gate term of the gate-plus-line delay expression (transmission-line paper, Section II, expression (2)) with the 50 % threshold of the interconnect lecture notes (Delay, RC Model). The largest residual of the line is kept with each value. Since the units of the kit header are ps and fF, the slope in ps/fF is Rs in kohm, and a library in other units is refused. A table without a 40 ps row or with fewer than two loads in the range stops the fit.

Two checks simulate again. ``jig_orbit.figures.rs ideal`` drives a 3 kohm resistor from an ideal 40 ps ramp (``decks/rs_ideal.sp``) into 11.52, 23.04 and 46.08 fF and fits it in the same way. A slope read without ln 2 would be 44 % high there. Behind a ramp the slope over ln 2 reads a resistor low, because the ramp is not a step. By the closed form of a ramp into one RC pole the error is -2.9 % at 3 kohm and -5.2 % at 2 kohm, and ngspice agreed with it within 0.03 percentage points from 1 to 6 kohm (a one-off sweep of ``rs.ideal_check``, not kept). ``tests/test_rs.py`` holds the 3 kohm delays against the closed form, and the 1.5 and 2 kohm cases as listed misses. ``jig_orbit.figures.rs slopes`` runs each arc and edge directly at two loads that are not index points, at a quarter and three quarters of the fit range on a log scale, with the side state that gives the larger delay, and ``jig_orbit.figures.rs check`` compares the slope between them with the fitted slope. The check also names the arc whose direct rise and fall slopes differ most, as a share of the larger slope. The planted fault ``tests/faults/rs_edge.patch`` fits each edge from the other edge's table, and must fail the check at tt_0p63v_125c on INVx1 A to Y.

The temperature inversion supply of each output arc and edge is found by ``python3 -m jig_orbit.figures.inversion CELL OUT``. At a supply V the temperature slope is the delay at 125 C less the delay at -40 C, over 165 K, at 40 ps input slew and the middle load of the cell's base index (5.76 fF, or 11.52 fF for the x3 and x4 cells). Each delay is a direct run of the delay sequence, with the larger side state kept. The supply is bisected between the lowest and the highest corner supply. Where both ends have the same sign, both ends are widened, and the lowest neighbouring pair of supplies whose slopes differ in sign becomes the bracket. Supplies are rounded to 0.1 mV. The result is the middle of the last bracket, whose width is stated as the resolution reached. Direct runs 10 mV either side must give slopes of opposite sign, or the command fails. Where no sign change is found, both end slopes are kept. A run that fails is never replaced by a value, so the edge carries the error and the command fails. The same command runs every corner supply at every corner temperature for the datasheet's temperature plot. The -55 C runs are an extrapolation of the device models, and are marked so.

``make datasheet`` writes ``build/datasheet/<cell>.md`` with its plots under ``build/datasheet/plots/`` (``python3 -m jig_orbit.figures.datasheet``), for the corners of ``DATASHEET_CORNERS`` (by default the one release corner built, tt_0p70v_25c). A page holds, per output arc, Rs of both edges at every corner with the load range, the residual and the direct slope error, and the inversion supply of each edge with its check. Its plots are delay against load with the fitted lines, and delay against temperature at each supply. Every figure names the run of its data. ``make sample`` writes the same for the CI sample at its two library corners, with the inversion supply of DFFHQNx2 CLK to QN.

Wires and the flop-and-wire design
----------------------------------

Wire values are read from a technology LEF (``python3 -m jig_orbit.wires.wire params LEF OUT``). For M2 and M3, R per unit length is ``RESISTANCE RPERSQ`` over ``WIDTH``, ground capacitance is ``CAPACITANCE CPERSQDIST`` times ``WIDTH``, and the coupling capacitance to each neighbour is ``EDGECAPACITANCE``. The kit's technology LEF gives none of these, so the command stops there with one line that names the file, the layers and the missing keywords, and writes nothing. The designs therefore take the test values of ``tests/cases/wire_tech.lef``, which gives Cc at least equal to Cg, and every SPEF, SDF and report made from it says that its wire values are test inputs.

A line is a ladder of pi sections. The lines of the designs run between supply rails, so each unit length carries Cg + 2 Cc to ground. ``jig_orbit.wires.wire lines`` takes each line of ``config/wires.toml`` and runs its ladder in ngspice behind an ideal 40 ps ramp and the largest Rs of its driving cell, into the Liberty capacitance of its loads. The section count doubles from 4 until the far-end delay moves by less than the limit.

``design/flop_wire_sample.v`` is the CI design: two DFFHQNx2 over a 200 um M2 line, with INVx1 at the output. ``design/flop_wire.v`` is the release design: a DFFHQNx2 over the same line into a DFFLQx4, a DHLx1 and DLLx3 latch pair, an enable register bank that ``clockgate`` maps onto ICGx2, and an SDFHx1 instantiated by name. ``python3 -m jig_orbit.wires.design map`` maps them with Yosys (``clockgate -liberty``, ``dfflibmap -liberty``, and inverters onto INVx1 by ``design/inverter_map.v``, because ABC cannot map onto a library whose one gate is an inverter). It fails when the netlist holds a cell that is not in the library, when a library cell is missing from it, or when Yosys logs an error or a warning. The only warning let through is the latch inference of an ``always_latch`` block.

``python3 -m jig_orbit.views.spef`` writes each line as its converged ladder, with the driver pin at the near end and the loads at the far end. Pin capacitances are left to the Liberty. ``python3 -m jig_orbit.wires.design readback`` runs OpenSTA (``sta/readback.tcl``, with ``sta/flop_wire.sdc``) on the mapped netlist, the Liberty and the SPEF. It reads back, from ``report_dcalc``, the input slew and effective capacitance of every cell arc, from ``report_edges`` the wire delays, and from ``report_checks`` the path delay of each register-to-register path over a line, and it has OpenSTA write its own SDF. Any warning, error or unparsed line fails the step. ``python3 -m jig_orbit.views.sdf write`` writes the SDF. IOPATH values and each setup and hold pair, as one SETUPHOLD with signed limits, are looked up in the Liberty tables at the read-back slews and effective capacitance. INTERCONNECT values are OpenSTA's wire delays. ``jig_orbit.views.sdf check`` compares every value with OpenSTA's ``write_sdf``, re-derives each IOPATH and SETUPHOLD from the parsed Liberty, and has OpenSTA read the SDF back with no warning.

``python3 -m jig_orbit.wires.paths`` runs each register-to-register path over a line in ngspice: both transistor-level flops on one clock of 40 ps slew, with the SPEF's ladder between them (``decks/path.sp``). The launching flop is written with the opposite value first, and the two measured clock edges make the far end rise and then fall. The run starts from the supply ramp with ``uic``, the first measured edge comes at least 1 ns after it, and the far end must rest at its rail before each measured edge and at the stop, or the clock period doubles. Each path delay, from the clock's 50 % crossing to the far end's, is compared with OpenSTA's. The wire delay, from the near end's crossing to the far end's, is compared with the SDF's INTERCONNECT. A path that misses fails the step. A wire delay that misses fails it unless the row ``own:views:interconnect`` stands in ``signoff/pending``, and a row under which nothing misses fails it too. ``make sample`` runs the CI design on the sample library of tt_0p70v_25c, and ``make design`` the release design at each corner of ``DESIGN_CORNERS``.

Wire figures
------------

The wire figures of the datasheet come from three equal lines side by side (``wire.coupled_netlist``). The victim couples to each neighbour section by section through Cc, the outer side of each neighbour carries its Cc to ground, and every far end carries the D pin capacitance of DFFHQNx2 from the Liberty. The Miller factor k of each pattern is set in ``coupled.MILLER`` and nowhere else. A neighbour's source swings 1 - k times the victim's: with it (in-phase, k = 0), not at all (quiet, k = 1) or against it (out-of-phase, k = 2).

``python3 -m jig_orbit.wires.coupled figures LIBRARY PARAMS OUT`` runs the reduced model for every output arc and edge of a library. The victim is a ramp behind a resistance. Both are solved so that the model's slew into a lumped load, and its change between loads 5 % either side, equal the cell's transition table, and the ramp's start then follows from the delay table. The load is the effective capacitance, the lumped load into which the model crosses 50 % when the near end of the coupled line does, iterated from the total capacitance. The neighbours are INVx1 modelled the same way, and a held neighbour sits behind INVx1's on-resistance, measured in a DC run of the transistor-level INVx1 at each corner by forcing its output 1 % and 2 % of the supply off each rail. Sources are aligned so that the neighbours' near-end 50 % crossings meet the victim's in a run with the couplings moved to ground. The section count is converged per length and layer on DFFHQNx2 CLK to QN. The lengths are 10, 20, 50, 100, 200, 300 and 500 um, and the middle of an interval is added where straight interpolation misses it. The maximum usable length is the longest line whose out-of-phase far-end slew, of the slower output edge, stays at or under a third of the clock period (``--period``, ``PERIOD`` of ``make datasheet``).

``python3 -m jig_orbit.wires.crosstalk sample`` runs the fixed sample directly: the transistor-level cell drives the victim through its own delay sequence, and transistor-level INVx1 cells drive the neighbours. Each neighbour's input is timed from a run with the couplings moved to ground, so that its near-end 50 % crossing meets the victim's. The direct patterns are set by the neighbours' output direction, never by ``coupled.MILLER``. ``jig_orbit.wires.crosstalk bound`` makes one direct out-of-phase run at each maximum usable length. Each figure of the reduced model is compared with its direct run. A point that misses is left out of the datasheet, and every miss must stand by name in ``signoff/pending``, or the step fails, as it does when a listed point no longer misses. ``--rows`` prints those rows. ``jig_orbit.wires.coupled figures`` treats its length intervals that stay unchecked, and length searches whose 1 um check fails, in the same way. The planted fault ``tests/faults/miller_factor.patch`` sets the out-of-phase factor to 1, and ``make sample-miller-check`` must then fail on DFFHQNx2 CLK to QN at 500 um of M2.

Accuracy
--------

``python3 -m jig_orbit.figures.accuracy REPORT REFERENCE CORNER`` reads signoff's ``report.json`` and ``models/reference.<corner>.csv`` and prints, per arc class, the median and worst error against the kit's tables and the worst error against signoff's own ngspice runs. With ``--corners CORNER ...`` instead of a reference and a corner it prints, per corner and arc class, the worst error against signoff's ngspice runs and the setup and hold items passed and failed, and names the cells whose runs signoff could not make at a corner. ``python3 -m jig_orbit.figures.report --grid TABLES`` prints the last grid check of every table of direct corners, and ``--verdicts VERDICTS`` the residuals at the fit corners and the verdict on each predicted cell. ``reports/accuracy.md`` and ``reports/scaling.md`` hold their output for the release, with the run that made it.

The command fails when no arcs item of the report is of the given corner, or when an item is of a quantity that it does not know. Delay, slew, setup and hold items are tabulated, and signoff's capacitance, leakage, energy, recovery, removal and pulse items are read and left out. A class must have at least one value in both sources whenever a cell named there has arcs of that class, so a report of DFFHQNx2 and INVx1 alone shows "none" for the latch and clock gate classes.

Corners and the scaling model
-----------------------------

Corner names follow ``tt_0p56v_m55c`` and are listed in ``config/corners.toml`` with the fit sets. Each corner gives its supply as a factor of ``nom_voltage`` in the kit's library header (0.8, 0.9, 1.0 and 1.1 of 0.7 V), and the supply is that product rounded to the millivolt. Reading the list stops with the corner, its factor and the header's nominal supply named when a name does not agree with its supply and temperature. It also stops on a corner listed twice, or on a supply and temperature pair of the grid that has no corner.

Every corner of a fit set is built on one set of indices per cell, so that every table entry exists at every fit corner. ``python3 -m jig_orbit.tables.corners --profile sample --cell CELL --fit CORNER ... --out FOLDER`` builds one cell at every fit corner and writes ``FOLDER/<corner>/<cell>.json`` for each. Without ``--fit`` it takes the profile's fit set from ``config/corners.toml``. The steps are:

#. The indices are refined on their own at two extreme corners of the fit set, the one at its lowest supply and lowest temperature and the one at its highest supply and highest temperature. Both are found from the list, which gives tt_0p56v_m40c and tt_0p77v_125c for the release and tt_0p56v_25c and tt_0p77v_125c for the CI sample.
#. The two refined indices are joined, point by point, for each arc and each setup or hold group.
#. Every fit corner, the two extremes included, is built on the joined indices in the order of the list, and its grid checks are run. A check that misses grows the joined index of that table at that corner as refinement does, with the same limit of rounds at each corner.
#. Every corner built before the last growth is extended by the new rows and columns of the joined indices. These are run, and the corner is not checked again.

A corner runs only the points that it does not hold yet, so each point of its tables is run once, and an extreme corner runs only the points that the other extreme added. A check that has passed at a corner on the same index is not repeated. Points are matched by their slews and load, not by their place in the table, and an index that would drop a point already run stops the build. Each table keeps its check history in the results (``grid`` for delay and slew, ``check`` for setup and hold). An entry marked ``extended`` gives the index to which the table was extended after its last check. The command stops before any run when the fit set has no corner at one of the extremes or names a corner twice.

``python3 -m jig_orbit.tables.index`` joins the indices of results files in the same way, and ``jig_orbit.tables.run --index`` builds one corner on given indices with the checks run once and nothing grown.

The scaling model is fitted per table entry by least squares (``jig_orbit/model/fit.py``) as the full quadratic in two variables:

    ln y = sum of c_ij u^i t^j over i, j = 0, 1, 2,   u = ln(V / V0),   t = (T - T0) / 100

V0 and T0 are ``nom_voltage`` and ``nom_temperature`` of the kit's library header (0.7 V and 25 C), and T is in C. Delays, slews and pin capacitances are fitted as ln y, and setup and hold, which may be negative, as y itself. The coefficient c_ij belongs to the term u^i t^j, so c_01 is the temperature coefficient at V0 and T0. Each fit set declares its terms in ``config/corners.toml`` (``fit_terms`` and ``sample_fit_terms``) by the names ``1``, ``u``, ``u^2``, ``t``, ``u t``, ``u^2 t``, ``t^2``, ``u t^2`` and ``u^2 t^2``. The release's fit set takes all nine. Nine terms on the nine direct corners pass through every fit corner, so the model is judged by the held-out runs at the predicted corners and not by a residual.

Reading the list stops when a declaration names an unknown term or a term twice, lacks the constant ``1``, or gives a design matrix of less than full rank on the corners of its fit set. The fitter raises on such a matrix as well and never solves it by least norm, because a least-norm solution moves coefficients between terms that the corners cannot tell apart. The CI sample's six fit corners have two temperatures, t = 0 and t = 1, where t^2 equals t, so nine terms give a matrix of rank 6 there. The sample declares the six terms u^i t^j with j at most 1 (``1``, ``u``, ``u^2``, ``t``, ``u t`` and ``u^2 t``), which pass through its six corners.

Setup and hold are fitted on the middle of the last bracket of each point's search. The search writes the passing end of that bracket into the table and returns the failing end, which the results keep beside the values of every group and of every side state's table (``rise_constraint_failing`` and ``fall_constraint_failing``). A search stops at 0.5 ps, so the passing end can lie up to 0.5 ps late by an amount that changes from corner to corner, and the middle halves that. The written Liberty of a direct corner keeps the passing end. The model refuses results without the failing ends and names the file. Results written before the failing ends were kept are brought up to date by running the same build again on the same cache, because keeping the failing end changes none of the search's trials, so every trial is a cache hit.

Where a table keeps the larger of several side states (the CLK to QN arc of SDFHx1 and its setup and hold, the CLK to GCLK arc of ICGx2), each state's own table is kept in the results under ``state_tables``, each state is fitted on its own, and the larger is taken after prediction. Fitting the larger of two states as one table puts a kink into a smooth model where the states cross. The capacitance of every held state is fitted on its own in the same way, so a range never runs downward. ``python3 -m jig_orbit.model.predict`` writes the predicted corner's results in the same form as a simulated corner, with the worst residual of each kind at every fit corner (``fit_residuals``), the terms of the fit (``terms``), and under ``model`` the entry of each table where the prediction and that of the five terms ``1``, ``u``, ``u^2``, ``t`` and ``u t`` differ most, in ln y for delays, slews and capacitances and in y for constraints.

``python3 -m jig_orbit.model.heldout`` simulates a sample of a predicted corner directly: the first, middle and last points of every delay and constraint table (every side state, both edges), the entry of each table where the prediction and the five terms differ most, and the capacitance of every input in every held state. At a -55 C corner every constraint entry is held out, because the fit set ends at -40 C and a constraint there can bend in ways that three temperatures do not show. Each rise and fall capacitance and both ends of each range are compared with the predicted ones.

A held-out constraint entry is decided by two trials at the written value plus and minus 2 ps, on the margin of the search and with one reference run per slew shared by the points of a table. The later trial must pass and the earlier one must fail. Where a table keeps the larger of several side states, every state must pass the later trial and one state must fail the earlier one. Only an entry that is not decided, including one with a trial that ngspice aborts, is bisected to 0.02 ps from its first-point bracket in every side state, so that its miss is listed with its error. The report's row of a decided entry says so and holds no error, and the row of a missed entry holds the bisected value and its error. Every held-out trial runs on the whole index of its table, as the fit corners were searched, because a flip-flop's hold trials place their relaxed data edge by the largest data slew of the index.

The scaling-model limits of the limits table hold at the held-out sample, and at every fit corner of a fit set that has more corners than terms. In the CI sample a miss stops the build. In the release (``make release``) a cell that misses, or whose held-out run fails in ngspice, is left out of that predicted corner's library and named with its measured error. The worst residual at each fit corner is kept under ``fit_residuals`` in the columns ``delay_pct`` and ``delay_ps`` (delay and slew), ``constraint_ps`` (setup and hold) and ``capacitance_pct`` (pin capacitance).

``python3 -m jig_orbit.figures.report`` prints the worst residual of each kind at every fit corner and the worst held-out error of each kind.

The CI sample fits the six corners of ``sample_fit`` (0.56, 0.70 and 0.77 V at 25 and 125 C) and predicts tt_0p63v_125c (``make sample``). Make runs one ``jig_orbit.tables.corners`` command per cell for all six fit corners, so the cells can run in parallel under ``make -j``. ``make sample-predicted`` writes the predicted library alone, which the planted fault ``tests/faults/b0_sign.patch`` uses. The fault flips the sign of c_01 in the prediction and leaves the fit as it is. With the sample's six terms c_01 is the change of ln y from 25 to 125 C at 0.70 V, and the flip moves ln y at tt_0p63v_125c by twice that change. On the CI sample build of DFFHQNx2 and INVx1 (run "make sample"), computed with ``fit.fit`` on its six results files (a one-off computation, not kept), the flip moves DFFHQNx2 CLK to QN by a median of -4.88 % in ``cell_rise`` (-13.54 to +7.76 % over the table), -7.50 % in ``cell_fall``, -21.89 % in ``rise_transition`` and -23.02 % in ``fall_transition``. Of the 724 delay and slew entries of the two cells, 616 move by more than 5 %. Signoff's arcs check at tt_0p63v_125c must fail on it.

The release (``make release``) builds each cell at the nine direct corners of ``fit`` with one ``jig_orbit.tables.corners --profile release`` command per cell, and judges each cell at each of the seven predicted corners with ``python3 -m jig_orbit.model.judge``. The judge fits the model, writes the predicted table only where the model meets its fit corners, runs the held-out sample, and writes a verdict under ``build/release/verdict/<corner>/<cell>.json``. ``jig_orbit.views.release merge`` writes ``build/release/lib/jig_orbit_<corner>.lib`` from every table of a direct corner and from the cells of a predicted corner whose verdict passed, and beside it a summary that names every cell left out with its stage and measured error. A predicted corner where no cell passed gets no library. ``jig_orbit.views.release rows`` prints the ``signoff/pending`` rows of every cell and corner not written, into ``build/release/pending-rows.txt``. The Verilog views come from the typical corner's tables (``build/release/verilog/``), and ``signoff run signoff/jig-orbit.toml`` judges the libraries. ``RELEASE_CELLS`` narrows the cells that are built, and the rest are then listed as not characterised. A verdict depends on ``config/corners.toml``, so a change of the fit set, its terms or its direct lists judges every predicted corner again. Every file that the release writes for a -55 C corner (predicted table, verdict, held-out report, fragment, library and summary) says that its tables are an extrapolation of the device models.

A cell is simulated directly at a predicted corner only when that corner's direct list in ``config/corners.toml`` names it (``direct`` for the release's fit set, ``sample_direct`` for the CI sample's). Each entry gives the cell, the run of the held-out miss that put it there and that miss's error, and an entry without its run or its error stops the reading of the list. The judge runs a listed cell on the joined indices of its fit corners' results, as ``jig_orbit.tables.run --index`` builds a corner, with its grid checks run once and nothing grown (the grids of ``--profile``, ``release`` unless given), and writes those tables in place of a prediction without held-out runs. Its verdict (stage ``direct run``), its fragment's comment and the library's comment say that its tables are direct. A direct run that fails leaves the cell out and names it with the error. A cell that misses and is not listed is left out and listed with its error, and is never run directly. No list grows by itself, so a fault or a regression of the model is never absorbed by a direct run, and CI's predicted corner lists no cell. ``jig_orbit.model.predict``, which the CI sample uses, only predicts and refuses a listed cell.
