Design review
=============

Before design work began, the plan was reviewed by readings that had only the
requirements and the plan. The findings of the first review (the review of the
architecture) were worked as concrete cases with one-point ngspice, OpenSTA and
Yosys runs, and the plan was fixed for each of them without easing any
requirement. A second review of the plan was made by reading only, and
nothing was simulated for it.

Each row of the table below gives a failing case, its severity, the fix or the
reason why there is none, and the test or run that covers it. Rows DR-1 to DR-10
come from the first review and rows R2-1 to R2-4 from the second. Where the part
that covers a row is not built yet, the row says so and gives the name under
which that part stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - With ``sky130_fd_sc_hd__inv_1`` at ``tt_025C_1v80``, a 1.5 ns input
       slew and 0.5 fF, the output passes 50% at 1.287 ns, which is before the
       50% point of the input at 1.350 ns. A rule that looks for the first
       crossing after the 50% point of the input finds none for shares up to 0.8,
       and cell_fall (-63 ps) and fall_transition (118.5 ps) are lost.
     - high
     - The crossing of a level is the first one in the direction of the
       transition after the input ramp starts, which is what ``.measure`` with
       ``RISE=1`` or ``FALL=1`` finds. Negative delays are stored as they are.
       A point whose output crosses a level back against the transition, or
       ends before its last crossing, fails and is reported (the plan, section
       Waveform store). The first-crossing rule was later replaced by the last
       crossing with a dip band (row R6-2), which gives the same times for
       this case.
     - ``tests/test_crossings.py`` uses synthetic waveforms. A Miller bump
       passes, and a waveform that crosses a level back against the transition
       or stops short of its last level must fail.

       ``tests/test_cells.py::test_dr1_negative_cell_fall`` simulates the case
       on the left and expects the store's negative cell_fall within 0.2 ps of
       a direct ``.measure FALL=1`` in a second ngspice run.
   * - DR-2
     - A falling 20% delay threshold lies at 0.36 V on a 1.8 V supply, but the
       first plan read it as share 0.2 (1.44 V), and its linear method kept the
       sign of its shift on a falling edge. For inv_1 driving inv_1 across a
       falling 50%-to-20% net, ngspice gives +52.7 ps where the plan gave
       -59.3 ps. A positive delay would have been folded, and all falling
       tables of the 20% libraries would have been wrong.
     - high
     - A single function turns a Liberty percentage p into a share per edge
       (p/100 for a rising edge, 1 - p/100 for a falling one), and all parts
       that read a threshold call it. The linear method negates its shift on
       a falling edge in the same way as the threshold adjustment of OpenSTA (the
       plan, section Threshold re-measurement and NLDM).
     - ``tests/test_share.py`` checks the conversion per edge with a library
       whose rise and fall thresholds differ.

       ``tests/test_cells.py::test_dr2_falling_20_percent`` compares the
       falling 20% delay and the 20-80 slew from the store with ``.measure``
       at 0.2 and 0.8 of VDD, at one point of each cell.

       The CI step "re-measurement against direct measures"
       (``python -m crossings remeasure``) is described under R2-1.
   * - DR-3
     - Yosys ``abc -liberty`` aborts on the four sky130 cells with an
       assertion in ``Nf_ManCutMatch`` and rejects the two sg13g2 cells
       ("only 2 cell classes"). No written library could be mapped.
     - high
     - The design is mapped to NAND gates (sky130) or NOR gates (sg13g2) with
       ``abc -g`` and then placed on the written cells with ``techmap``. A
       check fails if any other cell remains (the plan, section Mapping and
       timed paths).
     - Not built yet. The mapping run for each written library, with its
       check on the cells used, is listed on the pending list as
       ``crossings:mapping:*/present``.
   * - DR-4
     - OpenSTA links a cell name to the first library read that holds it.
       When a 20% and a 50% library hold the same cells, both instances of a
       chain bind to one library and ``thresholdAdjust`` is not run. The
       OpenSTA column and the SDF path check would then time a chain with
       uniform thresholds.
     - high
     - The 20% libraries carry separate library names. After
       ``link_design`` the chain script moves each instance to its intended
       library with ``replace_cell``, and a check in the same script fails
       unless each instance reports that library (the plan, section
       Mixed-threshold study).
     - Not built yet. The mixed-threshold study and the chain script are
       listed on the pending list as ``crossings:study:.../present`` and
       ``crossings:sdf:*/present``. When they are built, the library check
       runs on each chain, and a chain with swapped libraries must fail it
       in a test.
   * - DR-5
     - ``sky130_fd_sc_hd__nand3_2`` at ``ff_n55C_1v95`` with a 5 ps slew and
       0.5 fF drives Y to 2.40 V and -0.50 V, beyond device tables that ended
       0.3 V past the rails. A clamped charge table loses the capacitance that
       shapes the Miller bump. Deriving negative Vds by swapping source and
       drain also assumed symmetric devices, whereas the pmos of
       ``sg13g2_inv_4`` has ad 0.85 against as 1.19 square micrometres.
     - medium
     - Tables reach 0.6 V past the rails and negative Vds is swept rather
       than derived. The p-type grids are mirrored, and a solver run in which
       any terminal voltage leaves a table fails (the plan, section Device
       sweep and tables).
     - The table part is built. ``tests/test_tables.py``
       (``test_just_past_each_edge_fails``) holds a voltage just past each
       edge, which must fail, and ``tests/test_sweep.py``
       (``test_reversed_bias_with_unequal_junctions``) holds a reversed-bias
       point of the ``sg13g2_inv_4`` pmos against ``.op`` and ``.ac``. Every
       ``solver-check`` runs the fastest-slew, lightest-load grid point of
       every arc, and a run whose node leaves a table fails
       (``tests/test_solver.py``,
       ``test_node_leaving_the_table_fails_with_its_point``). In the ``make -j6
       solver-reports`` run behind ``reports/solver/<kit>.md`` that point
       passed at every ff corner (sky130 ff_100C_1v95, ff_n40C_1v95 and
       ff_n55C_1v95, sg13g2 fast_1p32V_m40C and fast_1p32V_m55C), and the
       fresh-clone CI run of commit 5cf950d passed it at ff_n55C_1v95 and
       fast_1p32V_m55C.
   * - DR-6
     - A step limit of a fiftieth of the input ramp gives 50 ps steps at
       1.5 ns slew, about two steps across a 118.5 ps output edge, and
       fall_transition reads +5.1%, past the bound. The same limit held over
       the whole window made one nand3_2 arc table take 15.8 s instead of
       2.1 s.
     - medium
     - The step limit is a fortieth of the output's 10%-90% time from a coarse
       survey run, and the input ramp is cut into forty segments, so the step
       is at most a fortieth of the ramp while it lasts (row S-4 gives the
       earlier rule of a fortieth of the faster edge). The rule must be fine
       enough that halving the limit moves no stored crossing by more than
       0.1 ps or 0.1% (the plan, section Waveform store).
     - The CI step "step halving at the corners and middle of every grid"
       (``make -j2 steps``, ``python -m crossings step-check``) halves the
       step limit and doubles the ramp segments for every arc of every
       committed grid, at seven points planned from their own surveys and on
       a 3 by 3 block planned from neighbours (row S-3), and fails beyond the
       bound given in the fix.

       ``tests/test_steps.py`` tests the measure of that step: a move just
       inside and just past each side of the bound, the worst share in both
       orders, and missing crossings, which must fail.
   * - DR-7
     - The 10 by 10 starting grid misses sign-off's between-point bound at 3
       of 81 midpoints of inv_1. At a slew of 1148 ps and 2.72 fF, ngspice
       gives 41.80 ps and bilinear interpolation 37.93 ps (-9.3%). Sign-off
       samples one interval per axis, and most misses of this kind would have
       shipped.
     - high
     - The refinement run (``python -m crossings grid``) simulates the
       midpoint of each interval along both axes and the centre of each grid
       cell. It inserts a point wherever bilinear interpolation misses by
       more than half the bound (2.5% or 1 ps), for delays at 50/50, 20/50, 50/20 and 20/20 and
       for slews 20-80 and 10-90. The refined grids are committed with the
       command that made them (the plan, section Threshold re-measurement and
       NLDM).
     - The refinement run of every built cell and corner, whose result line
       for each pass is kept in its entry of ``kits/sky130.grids.toml`` and
       ``kits/sg13g2.grids.toml``.

       Sign-off's ``arcs`` check, which includes one between-point sample per
       table.
   * - DR-8
     - The first budget gave CI 45 minutes, but the items it listed came to about
       42 minutes before installs, tests, the solver check, the study,
       playback, mapping and timed paths were counted.
     - high
     - Each cell of a kit and corner runs in ngspice sessions of its own (row
       R3-1), and the step rule of DR-6 applies. The parts that need tables run on a fixed sample of
       corners in CI and on all corners in ``make all``. Each CI item has a
       budget line, and the total is 30 minutes (the plan, section Budgets).
     - ``.ci/run`` prints the wall time of each step on every landing.
   * - DR-9
     - A solver target of 20 times the speed of ngspice cannot be met in
       NumPy with tricubic tables. One nand3_2 table needs 1,200 device
       evaluations, about 18 ms per Newton iteration, which leaves room for
       about 22 backward-Euler steps against the 2.1 s of ngspice.
     - medium
     - The speed target was removed from the plan. Each run of a batch has
       a separate time axis, and the speed ratio is measured and recorded with
       each solver check (the plan, section Table solver).
     - ``reports/solver/<kit>.md`` gives ngspice's wall time over the
       solver's on the same points for every cell and corner, from the ``make
       -j6 solver-reports`` run of this work (0.36 for ``sg13g2_inv_4`` at fast_1p32V_m55C to 3.32 for
       ``sky130_fd_sc_hd__inv_1`` at ff_n40C_1v95, median 1.13 over the 40 cells
       and corners, six checks at a time on eight cores). CI writes the same
       figures for its sample corners under ``build/reports/solver/`` (0.23 to
       2.44 in the fresh-clone CI run of commit 5cf950d).
   * - DR-10
     - When the input ramp was derived from the slew thresholds, the planted
       10% fault also moved all delays (about -95 ps at 796 ps slew). The
       entry ``fails = "arcs"`` was then met by the delay tables alone and
       could not show that the fault fails the slew tables.
     - medium
     - The store records the simulated input ramp (start time and
       rail-to-rail duration), and ``t_in`` is taken from it. The fault entry
       names the transition items of the ``arcs`` check (the plan, sections
       Waveform store and Sign-off).
     - The ``[[fault]]`` entry in ``signoff/sky130.toml`` and
       ``signoff/sg13g2.toml``. It applies
       ``tests/faults/slew_lower_threshold.patch``, rebuilds the Liberty
       files from the store with no new ngspice run, and expects
       ``fails = "arcs:*/slew/*"``.

       ``tests/test_fault.py::test_slew_fault_moves_transition_tables_only``
       shows that the patched build changes transition tables only.
   * - R2-1
     - No gate compared re-measurement at unequal trip points with ngspice.
       The kits' thresholds are symmetric (50% maps to itself and 20-80 keeps
       its length). A ``share()`` that returned p/100 for falling edges would
       therefore pass all sign-off rows while reading a falling 20% point at
       80% of VDD.
     - high
     - The CI step ``python -m crossings remeasure`` re-measures delays at
       50/50, 20/50, 50/20 and 20/20 and slews 20-80 and 10-90 for both
       edges. The points are drawn off the grid with a fixed seed, and one
       more lies in the last interval of both axes. Each value is compared
       with a direct ngspice ``.measure`` run, and the step fails beyond 5%
       or 2 ps.
     - The CI step "re-measurement against direct measures".

       ``tests/test_remeasure.py`` tests the comparison logic of that step.

       The ``falling_share`` fault in ``signoff/sg13g2.toml`` plants exactly
       this case (``tests/faults/falling_share.patch``) and expects the step
       to print ``FAIL re-measurement``.
   * - R2-2
     - Mapping a 2-input NAND onto ``sky130_fd_sc_hd__nand3_2`` with one
       signal on two pins makes two parallel pMOS switch together (a faster
       rise) or two series nMOS switch together (a slower fall). The arcs were
       characterised with one input switching. A chain of NAND and inverter
       pairs adds these errors on one edge, and the 10% timed-path gate could
       fail on correct tables.
     - medium
     - The rule for the mapping part is that the unused nand3_2 input is tied
       to constant 1 in the techmap and to VPWR in the path deck. This
       replaces the doubled input of the plan, section Mapping and timed
       paths.
     - Not built yet. Listed on the pending list as
       ``crossings:mapping:*/present``.
   * - R2-3
     - On RC nets the linear method and the playback of the plan took the
       waveform at the driver rather than at the load pin. For a pi net of
       1 kohm with 100 fF at the far end, the load pin reaches 50% about
       69 ps after the driver edge, while a wire delay taken at the driver's
       20% point gives about 32 ps.
     - medium
     - The rule for the study and playback is that the RC net is driven with
       the stored driver waveform. The crossing at the load threshold, the
       input slew of the load and the playback waveform are all taken at the load
       pin.
     - Not built yet. Listed on the pending list as
       ``crossings:study:.../present`` and ``crossings:playback:*/present``.
   * - R2-4
     - The Vgs range of the device tables started at -0.6 V. A device written
       with its source on the output (drain on VGND, source on Y) sees
       Vgs = Vds = -1.95 V when the input is at 0 V and Y is at 1.95 V. The
       solver would fail at its initial state, and such cells could end up
       left out.
     - medium
     - The rule for the device tables is that Vgs is swept from
       -(VDDmax + 0.6 V) to VDDmax + 0.6 V for currents and charges, and
       mirrored for p-type devices. This widens the range given in the plan,
       section Device sweep and tables.
     - ``tests/test_sweep.py`` (``test_reversed_device_at_minus_vddmax``): an
       nfet of the cells at ``ff_n55C`` at Vgs = Vds = Vbs = -1.95 V and at an
       off-grid point beside it, against ``.op``.

Review of the device tables
---------------------------

Before the device tables were built, the changed plan for them (every geometry
in one circuit, the junction currents carried by 1-D curves, the charge
construction and the table check) was given with the requirements to one more
reading, which worked its cases with one-point ngspice runs. Rows T-1 to T-3
come from that reading. Rows T-4 to T-6 were found with ``.op`` and ``.ac`` runs
while the tables were built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T-1
     - Five sky130 geometries at ``ff`` and -55 °C on 25 mV steps in Vds and
       Vbs take about 5.9 minutes a set on one core, against 3 minutes (four
       Vbs slices timed with ngspice's ``rusage`` on one core by the review,
       scaled to 127 slices).
     - high
     - Junction currents are carried by 1-D curves, so Vds runs in 37.5 mV
       steps below 0 V and 50 mV above, with 12.5 mV around 0 V, and Vbs in
       50 mV steps with 25 mV towards forward body bias.
     - The sweep time in ``reports/tables/sky130.md`` and the CI step time.
   * - T-2
     - The 1-D curves are needed over Vbd from -5.1 to 3.15 V and over Vgd
       from -5.1 to 5.1 V at the box corners, and BSIM4's internal voltages
       go about 0.1 V past the terminal ones.
     - medium
     - Each curve covers every grid point of the box with 0.15 V to spare. A
       point inside the junction reach whose internal voltage leaves a curve
       stops the build.
     - The sweep of every set in ``make tables``.
   * - T-3
     - The sky130 charge check rebuilds its reference from BSIM4's charges and
       the same 1-D curves as the table, so it cannot find a fault in that
       construction.
     - medium
     - The test suite holds the gate charge from 0 to 1.8 V at Vds = 1.8 V
       against the integrated gate current of a 100 ns ramp, for an nfet and a
       pfet.
     - ``tests/test_sweep.py`` (``test_gate_charge_against_a_slow_ramp``).
   * - T-4
     - Where Vds < 0, BSIM4 reports qd and qs, and PSP every drain and source
       labelled capacitance, with drain and source exchanged. An off
       ``sg13g2_inv_4`` nmos at Vds = -0.5 V shows a gate current of
       2.14e-15 F under a drain drive against ``cgd + cgdol`` of 1.37e-15 F
       and ``cgs + cgsol`` of 2.14e-15 F (one ``.ac`` run at 100 kHz and one
       ``.op`` at mos_tt, 25 °C, Vgs = 0, Vbs = -0.3 V).
     - high
     - Every such output is relabelled where Vds < 0 in n-type terms.
     - ``tests/test_sweep.py`` (``test_reversed_bias_with_unequal_junctions``,
       the ``.ac`` part) and the table check.
   * - T-5
     - ngspice's BSIM4 charges lack the overlap and junction parts and carry
       the n-type sign for p-type devices.
     - high
     - Overlap and junction charges are integrated from their capacitances in
       1-D sweeps and added at BSIM4's internal voltages; p-type charges take
       the sign -1.
     - ``tests/test_sweep.py`` (``test_gate_charge_against_a_slow_ramp``).
   * - T-6
     - With a junction more than 0.6 V forward (up to 3.15 V in the box
       corners) PSP's junction current has no series resistance to limit it,
       and the reverse-mode channel current sits on top of it. The first
       table check of sg13g2 at ``ff`` and -55 °C (points over the whole box,
       junction currents not yet carried apart) missed 1% by 5.1% in the
       source current and 23.5% in the bulk current, at points where the
       drain junction was 0.96 V and 1.99 V forward.
     - medium
     - A table answers only where the drain junction is at most 0.6 V forward,
       the same reach that the Vbs axis gives the source junction. Points past
       it fail like any point outside an axis.
     - ``tests/test_tables.py`` (``test_junction_past_its_reach_fails``) and
       the table check, which draws its points inside the reach.

Review of the cell coverage
---------------------------

Before every cell was built at the sample corners, the changed plan for it (one
cell a session, stored runs planned from neighbouring surveys, grids per cell
and corner, cell groups with hashes and the corner assembly) was given with the
requirements to one more reading. That reading measured per-point costs on the
raw files of the grid refinement and ran one-point ngspice runs. Rows S-1 to S-3
come from it. Row S-4 was found with step-halving runs while the grids were
refined. Rows R3-1, R3-3 and R3-4 are the findings of the review of the changed
plan that this work builds.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - All cells of a kit and corner ran in one ngspice session, so every
       transient also solved the idle cells: 203 ms of CPU a point for the four
       sky130 cells against 22 ms for inv_1 alone.
     - high
     - Each cell runs in sessions of its own, one cell a make task and one
       ngspice process a task.
     - The wall time a point that every characterisation prints, the table of
       ``python -m crossings summary`` in the CI step "characterisation", and
       the CI step times.
   * - R3-3
     - With only the sample corners rebuilt, a change to a simulator option,
       the kit file or the measurement code would leave the committed
       libraries of the other corners stale while their deck and grid hashes
       still matched.
     - medium
     - Every built cell group is committed as
       ``liberty/<kit>/<corner>/<cell>.lib``. Each group records the hashes of
       its deck templates and settings, its kit entries, its grid, the PDK files
       it was simulated with and, since rows R4-3 and C-1, the package modules
       from netlist reading to Liberty writing. CI rebuilds a fixed sample of
       six groups, which sign-off's ``rebuilt`` compares with the committed
       copies, and the assembly refuses any other group whose hashes differ
       from the current files.
     - ``tests/test_groups.py``: every committed group against the current
       files, a copy with a changed deck, kit entry, grid entry or measurement
       module, which must be found, and the ``[[rebuilt]]`` entries of
       ``signoff/sky130.toml`` and ``signoff/sg13g2.toml`` against the sample
       that ``make cells-sample`` characterises.
   * - R3-4
     - Sign-off used every core by default, and the characterisation ran an
       input-capacitance ngspice beside its transient sessions, so the CI times
       stood for an 8-core machine.
     - medium
     - CI runs ``make -j2`` with one worker a task and ``signoff run -j 2``.
       The input-capacitance runs go ahead of the survey runs in the same
       session, never beside it.
     - The CI step times, and ``tests/test_failures.py``
       (``test_workers_are_the_ngspice_count``), which reads the peak count of
       live ngspice processes at one and two workers.
   * - S-1
     - The budget line of 12 minutes for the characterisation cannot hold.
       From per-point costs measured on the refinement's raw files, the two
       sky130 sample corners alone need at least 13.2 minutes on two jobs,
       before sg13g2 and the eight inverter corners. Planning stored runs from
       neighbours makes each point dearer, not cheaper (+9% to +25%), because
       a neighbour's faster edge gives a finer step. The new step check has
       no budget line.
     - high
     - The step rule of S-4 spends its fine steps only while the input ramp
       lasts, and the input-capacitance runs go ahead of the survey runs, which
       saves one model load a cell. In the fresh-clone CI run of commit
       58e1c72 the characterisation still took 1053 s on two jobs (its 20 cell
       tasks 2029 s together), so the 12-minute line is not met, and the step
       check took 261 s with no line of its own. Both are written in the
       README beside the other step times.
     - The CI step times.
   * - S-2
     - The hashes of a cell group were taken from the deck and kit files
       present when the group was written. Editing a deck or the kit file and
       then running ``make liberty-from-store`` and ``make samples`` gave
       committed groups with the new hashes over waveforms simulated with the
       old files, and the hash test passed. A group left from an earlier run
       could also be assembled beside a newer store.
     - medium
     - The hashes (decks and settings, kit entries, grid axes, and the PDK's
       netlist, header, LEF, start-up file and model file where the kit names
       it by path) are taken when the cell is simulated and kept in its store.
       The group copies them and adds a hash of the store's waveforms, and the
       assembly stops when a built group does not match its store. The
       measurement and Liberty code was not hashed at first (row R4-3 gives
       how it is now).
     - ``tests/test_groups.py`` (``test_assembly_without_a_source_fails``, the
       group left from an earlier run, and the committed groups against the
       current files).
   * - S-3
     - The step check ran at the four grid corners and the middle only, each
       planned from its own survey. The worst point of the earlier
       ``sg13g2_inv_4`` grid (middle slew, last load: 0.62 of the limit) was
       not among them, and no point planned from neighbours was checked.
     - low
     - The check adds the middle slew at the last load and the last slew at
       the middle load, and a 3 by 3 block around the middle that is planned
       from neighbours as the store plans it.
     - The CI step "step halving at the corners and middle of every grid", and
       ``tests/test_steps.py`` (``test_step_points_plan_a_block_from_neighbours``).
   * - S-4
     - A step limit of a fortieth of the faster edge, input ramp or output,
       held over the whole run, moved the 2% crossing of ``sg13g2_inv_4`` at
       ``typ_1p20V_25C``, 1.5 ns and 1.497 pF by 1.77 ps when it was halved,
       1.2 times the limit of DR-6. The rule also spent most of the steps of a
       fast-input, heavy-load point after its input ramp (27,176 steps at 5 ps
       and 1138 fF on ``sky130_fd_sc_hd__clkbuf_8``, against a median of 840,
       computed by the reading above).
     - medium
     - The step limit is a fortieth of the output's 10%-90% time, and the
       input ramp is cut into forty segments whose corners ngspice steps onto
       (section Simulation of the method). The worst move at the same point
       fell to 0.38 of the limit.
     - The CI step "step halving at the corners and middle of every grid".

Review of failures, damage and concurrent runs
----------------------------------------------

Before the failure handling was built, the changed plan for it (failure
markers, hash checks when Liberty is written, store checks on every read,
writes by rename, ngspice children ended on signals, cell locks, kit checks
and exit codes tied to the pending list) was given with the requirements to one
more reading. That reading ran small Python experiments against the project's
own functions and read the code. It ran no ngspice. Rows F-1 to F-7 are its
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F-1
     - ``python -m crossings liberty`` takes the cell locks and then assembles,
       and the assembly takes the same locks. A second lock of the same file in
       one process is refused, so the command would always stop.
     - high
     - None needed. The case was tried on nested locks. The command releases
       its locks before the assembly takes its own.
     - ``tests/test_fault.py``, whose two ``liberty`` runs must exit 0.
   * - F-2
     - A characterisation killed with SIGKILL after it removed the cell's old
       store and group left neither a store nor a marker, so the assembly took
       the committed group again.
     - high
     - The marker is written before anything is removed and is removed only
       after the store and the group are written.
     - ``tests/test_failures.py``
       (``test_killed_command_leaves_its_marker_and_blocks_the_next_run``).
   * - F-3
     - The PDK hash missed the model files. The sg13g2 model file is named
       relative to the start-up file's source path and was never hashed, nor
       were the files that either kit's model file includes, nor the OSDI
       files. The ngspice version was stored but never compared.
     - high
     - The PDK hash follows every ``.include`` and ``.lib`` line from the
       model file and adds the OSDI files of the start-up file. The deck hash
       takes the ngspice version. Every committed group was simulated again.
     - ``tests/test_failures.py`` (``test_model_files_reach_includes_and_osdi``,
       ``test_changed_included_model_changes_the_pdk_hash``) and
       ``tests/test_groups.py``.
   * - F-4
     - Worker threads blocked the ending signals, and every ngspice started
       from them inherited that mask, so an ngspice left by a killed command
       ignored Ctrl-C and SIGTERM. The next run of the cell reused its run
       folders while such a process could still write into them.
     - medium
     - No thread blocks a signal. The main thread waits on the sessions in
       half-second waits so that it runs the handler, and a handler that
       arrives during a start takes effect once the start is recorded. A
       characterisation stops when an ngspice process still runs in the
       cell's run folder. SIGKILL of the command still leaves its ngspice
       processes running until they are ended by hand.
     - ``tests/test_failures.py`` (``test_signal_ends_every_ngspice`` reads
       each child's blocked mask, and the SIGKILL test above).
   * - F-5
     - A pending row with ``*``, such as
       ``sky130:liberty:sky130_fd_sc_hd__inv_1/*/present``, covers the cell
       for sign-off but not for the exit code, so CI would stop at
       ``make all``.
     - medium
     - Rows are matched as sign-off reads them: ``*`` in the name and item,
       and a row without an item covers every item of its check.
     - ``tests/test_failures.py`` (``test_unlisted_cells_with_wildcards``).
   * - F-6
     - A cell on the pending list whose session fails with an ngspice error
       stopped the command with exit 1, so make never assembled the corner's
       other cells.
     - medium
     - An ngspice, crossing, measurement, logic or store error leaves the cell
       out with its marker, and the command goes on with the next cell. The
       exit code then follows the pending list. ``liberty`` skips a marked
       cell.
     - ``tests/test_failures.py`` (``test_broken_deck_leaves_a_marker``).
   * - F-7
     - Text slews and ``failures: null`` gave tracebacks, ``failures: "x"``
       was taken for a list, an arc of a pin that is not an input was
       accepted and its timing silently dropped, and a store whose functions
       lack an output failed late in the Liberty writer.
     - low
     - Every check error is a store error with the file's path. The meta
       lists must be lists of names, the capacitance pins must be the inputs,
       the arcs' pins must be inputs and outputs and the functions must name
       exactly the outputs.
     - ``tests/test_failures.py`` (``test_store_with_wrong_contents_fails``).

Review of every cell at every corner and the CI sample
------------------------------------------------------

Before every cell was built at every corner and CI moved to a fixed sample of
six cell groups, the plan for it (the sample, code hashes in the cell groups,
faults built from the sample alone, output limits and the budget) was given
with the requirements to one more reading. That reading read the code, ran
``make -n`` on the fault and README commands, one ``liberty`` command on an
empty build and small Python experiments in a copy of the project. It ran no
ngspice, no test and no sign-off. Rows C-1 to C-5 are its findings. Rows R4-3
and R4-4 are the findings of the review of the plan for the study and the CI
sample that this work builds.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4-3
     - With only six groups rebuilt in CI and the measurement module in the
       group hash, the slew fault's ``make liberty-from-store`` at
       ``tt_025C_1v80`` stops on the missing nand3_2 store, or the assembly
       refuses the committed groups whose hash no longer matches the patched
       module. The falling-share command fails on the clean copy, because the
       ``sg13g2_nor2_1`` store at ``typ_1p20V_25C`` is not built in CI.
     - high
     - Every fault names the cells that CI rebuilt at its corner
       (``CELLS=sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__clkbuf_8`` at
       ``tt_025C_1v80``, ``CELLS=sg13g2_inv_4`` at ``typ_1p20V_25C``), writes
       their groups from their stores alone and assembles a corner library of
       those cells. A store is checked against the simulation modules only, and
       the measurement and Liberty modules are checked with the cell group.
     - ``tests/test_groups.py`` (``test_faults_name_only_sample_cells``, which
       reads what ``make -n`` runs for every fault, and
       ``test_cells_outside_the_sample_are_refused``),
       ``tests/test_failures.py``
       (``test_store_check_takes_simulation_modules_not_the_writer``) and the
       fault runs of both sign-offs in CI.
   * - R4-4
     - The budget lines for tests (4 minutes) and sweeps with fits (7
       minutes) lay below the plan's own measurements (317 s and 428 s).
     - low
     - The README gives every line of the plan's budget beside the step time
       of a named fresh-clone run, and names each line that is missed with
       its reason. The slowest tests share ngspice sessions, and the suite
       took 200 s in the fresh-clone CI run of commit 93bb4e2.
     - The CI step times printed by ``.ci/run`` on every landing.
   * - C-1
     - The cell transients took their input ramp from ``measure.py``
       (``Thresholds.from_header`` and ``ramp_duration``), which the store
       hash did not cover. With the slew patch applied, a 100 ps rising ramp
       ran 142.86 ps rail to rail instead of 166.67 ps while every store hash
       stayed the same, so a changed ramp rule followed by
       ``make liberty-from-store`` would have given groups that pass the
       assembly over waveforms of the old ramp.
     - medium
     - The ramp is computed in ``characterise.py`` from the kit header's slew
       thresholds and derating, and ``characterise.py`` no longer imports
       ``measure.py``. ``kit.py``, which reads the header, is hashed with the
       simulation modules.
     - ``tests/test_groups.py`` (``test_hashed_modules_import_only_hashed_ones``)
       and ``tests/test_share.py``
       (``test_ramp_reads_the_header_apart_from_the_measurement``).
   * - C-2
     - A text hash of the modules makes every committed group stale on any
       edit of them, a comment or an error message included, and CI then
       fails until ``make all`` has run and every group is committed again.
     - medium
     - None in the code. The plan asks for a hash of the module files, because
       a fingerprint of their behaviour on a few points could miss a change
       that moves other points. The cost is one ``make all`` after such an
       edit (850 s for ``make -j7 all`` of the 38 committed groups on eight
       cores in this work), and the assembly's message
       names the modules and the two commands to run.
     - ``tests/test_groups.py``
       (``test_changed_measurement_module_refuses_every_group``).
   * - C-3
     - The Makefile named its list of every cell task ``CELLS``, the same
       name as the variable that picks cells on the command line. Without it,
       ``make liberty-from-store KIT=sky130 CORNER=tt_025C_1v80`` passed all
       20 task names as cells and stopped on a store path that does not
       exist, and a given ``CELLS`` replaced the task list.
     - medium
     - The task list is ``CELL_TASKS``. ``CELLS=a,b`` picks cells, and
       without it a command takes every built cell of the corner.
     - ``tests/test_groups.py``
       (``test_cells_outside_the_sample_are_refused``, which expects no
       ``--cells`` where no ``CELLS`` is given).
   * - C-4
     - The plan's own items added up to 31 minutes, the sample
       characterisation needs about 8 to 9 minutes on two jobs from the
       per-point costs of earlier runs, and the lines for the solver, the
       study with playback, and the SDF, mapping and paths were left out.
     - medium
     - The sample is started with its most points first
       (``sky130_fd_sc_hd__a21oi_1`` at ``ff_n55C_1v95``). The README gives
       the measured step times beside the plan's lines, and the lines of parts
       not built yet stay in it marked as such. In the fresh-clone CI run of
       commit 93bb4e2 the characterisation took 492 s against its 6-minute
       line, and the whole run 1363 s.
     - The CI step times printed by ``.ci/run`` on every landing.
   * - C-5
     - ``default_max_transition`` taken as the largest last slew of the
       cells' grids would let OpenSTA use a cell beyond its own grid wherever
       grids end at different slews, and with every grid ending at 1.5 ns no
       test could tell the largest from the least.
     - low
     - The library takes the least of its cells' last slews, which every grid
       holds, and a test gives two grids ending at 1.2 ns and 1.5 ns in both
       orders.
     - ``tests/test_groups.py``
       (``test_max_transition_is_the_least_last_slew_in_both_orders``).

Review of the device tables under damage and partial runs
---------------------------------------------------------

Before the device tables and reports were made to refuse interrupted, damaged
and partial sets, and before the charge ramps and the new alpha-power fits were
built, the plan for them was given with the requirements to one more reading.
That reading read the code and ran small Python checks of the table check's
counting and of the fit on a synthetic table. It ran no ngspice, no test and no
sign-off. Rows T-1 to T-11 are its findings. Row T-12 is what the charge ramps
found in the tables themselves.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T-1
     - The slew fault patches ``measure.py`` and builds with
       ``make liberty-from-store ... CELLS=...``. If ``liberty --cells``
       assembled the whole corner, the committed groups of the other cells,
       which record the hash of ``measure.py``, would be refused, the build
       would fail and sign-off would count no catch.
     - high
     - ``liberty --cells`` and ``assemble --cells`` with fewer than every
       built cell write a library of those cells alone under
       ``build/liberty/<kit>/<corner>/subsets/``, which sign-off's patterns do
       not reach and whose header names the cells. Each fault's build copies
       its subset library over the corner's library, so sign-off reads the
       library of the faulted cells alone.
     - ``tests/test_commands.py``
       (``test_signoff_reads_no_subset_and_each_fault_copies_its_own``) and
       the planted faults of both sign-off runs in CI.
   * - T-2
     - A point counted only where ngspice exceeded the floor, so a table that
       gives 50 uA of body current where ngspice gives 0.1 uA passed with a
       5 uA floor.
     - high
     - A point counts where ngspice or the table exceeds the floor, and its
       error is taken against the ngspice value or the floor, whichever is
       larger. The charge ramps count the same way. A quantity below the floor
       on both sides at every point is held to the floor alone, which the
       tables report says.
     - ``tests/test_tablecheck.py``
       (``test_table_far_above_a_small_direct_value_is_counted``) and
       ``tests/test_chargecheck.py`` (``test_floor_edge``).
   * - T-3
     - A ramp of an n-type device at Vgs = -0.4 V with Vds from 2.4 V to
       -2.3 V is not off: at Vds = -2.3 V, Vgd = 1.9 V and the drain junction
       is 2.3 V forward.
     - high
     - While the drain moves, the gate stays 0.4 V below the lower of source
       and drain, and no junction goes past 0.3 V forward. The tour is checked
       against the table box and the drain junction reach before any run.
     - ``tests/test_chargecheck.py`` (``test_tour_outside_the_axes_fails``).
   * - T-4
     - Two ramp durations remove a DC part only if the whole window scales
       with the duration and both runs integrate alike. A fixed settle time,
       unequal time steps or a DC part far larger than the charge leave errors.
     - medium
     - Each duration runs its own transient, with the ramps retimed and the
       step capped at the link time over a fixed count. The trapezoidal
       method makes the summed currents telescope to the charge difference.
       Doubling the steps must move a counted difference by no more than
       0.2%, and the DC part removed must not exceed the difference. A lag
       through the series resistances, estimated at about 0.04% at 2 ns and
       not measured, is not removed.
     - ``tests/test_chargecheck.py``
       (``test_two_speeds_remove_a_dc_part``,
       ``test_step_halving_and_dc_part_are_held``).
   * - T-5
     - Ramps with Vds = 0 or the device off never test the on-state with the
       drain apart from the source, where the partition of qd and qs matters.
     - medium
     - None: DC channel current flows there, which a ramp can't take apart
       from the charge. The tables report says that the ramps leave out that
       region and junctions past 0.3 V forward, which only the table check
       holds.
     - The text of ``reports/tables/<kit>.md``.
   * - T-6
     - A charge record made on earlier tables, or left from a run that was
       stopped, would be read as current.
     - medium
     - ``charge-check`` runs after ``table-check``, removes the old
       ``charge.json`` first and records each table's checksum. A sweep
       removes ``charge.json`` with the other records, and ``report`` refuses
       a set whose ``charge.json`` is missing, damaged, made with other
       settings or on other tables.
     - ``tests/test_chargecheck.py`` (``test_damaged_charge_records_fail``)
       and ``tests/test_tableset.py``
       (``test_report_refuses_a_set_without_its_charge_check``).
   * - T-7
     - The deck hash of a table covered the template alone, so a table from
       another model section, PDK release or table code was accepted.
     - medium
     - The deck hash covers the template, the set's ``.lib`` line, the model
       files it reaches and the ``sweep`` and ``tables`` modules.
     - ``tests/test_tableset.py``
       (``test_table_of_another_model_section_is_refused``).
   * - T-8
     - A report of the sample sets would overwrite the committed report of
       the whole kit.
     - medium
     - A report of some sets is named after them
       (``sky130+ff_n55C+tt_25C.md``), and ``make reports-sample`` writes
       under ``build/reports``.
     - ``tests/test_tableset.py`` (``test_report_of_sample_sets``).
   * - T-9
     - A fit region set by the fitted threshold moves with the fit: on a
       synthetic table it settled 47 mV above the true threshold and dropped
       a row of gate voltages, which lowered its RMS from 3.01% to 2.55%. A
       selection that kept changing for 10 rounds stopped the whole report.
     - medium
     - The region is set by a threshold extracted from the table in the
       linear region, apart from the fit, and the report gives both. A fit
       needs at least 4 gate voltages and 10 points. There are no rounds.
     - ``tests/test_tablecheck.py``
       (``test_threshold_by_linear_extrapolation_by_hand``,
       ``test_fit_with_too_few_gate_voltages_fails``,
       ``test_fit_takes_strong_inversion_only``).
   * - T-10
     - The on-current comparison ran through the same device lines as the
       sweep, and at |Vds| = VDD it says nothing of the saturation voltage,
       so a wrong Pv or m passes.
     - medium
     - The report also compares the fit with ngspice at |Vgs| = VDD and
       |Vds| = 0.1 V. A test holds the report's ngspice currents against an
       ``.op`` of the devices written by hand on their own sources, and the
       fit's currents against the formula by hand. The fitted Vth is not
       compared with a threshold of ngspice.
     - ``tests/test_sweep.py``
       (``test_reported_currents_against_a_deck_written_by_hand``,
       ``test_fitted_current_by_hand``).
   * - T-11
     - The alpha and tables reports of a kit were written by two renames, so
       a SIGTERM or a full disk between them left one new and one old.
     - low
     - Both files are written and synced beside their targets first, and the
       two renames run with SIGTERM, SIGINT and SIGHUP blocked.
     - ``tests/test_tableset.py``
       (``test_reports_are_written_both_or_neither``).
   * - T-12
     - The first charge-check runs of the sg13g2 sample sets missed on every
       pmos table: gate charge differences 10.6% to 12.4% and body charge
       differences 3.6% to 4.1% off the ramps. PSP gives its gate-bulk
       overlap ``lp_cgbov`` (2.30 aF a finger for sg13_lv_pmos) apart from
       ``cgsol`` and ``cgdol``, and the tables had left it out.
     - high
     - The tables take ``lp_cgbov`` times the finger count (``[sweep]
       fingers``, the ``ng`` of the device lines) and ``mult`` as the
       gate-bulk overlap, in the sweep and in the table check alike. Every
       sg13g2 set then passed its ramps in ``make -j6 tables``, with the worst
       difference 0.09%.
     - ``tests/test_tableset.py``
       (``test_gate_bulk_overlap_of_a_four_finger_device_by_hand``) and
       ``charge-check`` on every set in ``make tables``.

Review of the table solver
--------------------------

Once the table solver, its check and its store were built, the plan for them
(the section Table solver of ``doc/method.rst``) was given with the requirements
and the code to one more reading. That reading compared the solver with ngspice
at a few points of sky130 ff_n55C_1v95, tt_025C_1v80, ss_n55C_1v60 and
ss_100C_1v60, fed doctored check records to the report, assembled one library in
a scratch solver folder, and read the rest. It found every value it measured
within 0.1 of the bound, ``DeviceModel`` equal to the tables' own interpolation
within 1e-14 at 4000 random points of real tables of both kits, batched runs equal
to the same runs alone within 2e-10 ps, and the solver's truth tables equal to
ngspice's. Rows S-1 to S-8 are its findings. Row S-9 was found while the cell
groups were simulated again for this work, and row S-10 in a later ``make all``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S-1
     - A cell that missed the check was not left out of the solver's results:
       ``characterise --engine solver`` never read the check, wrote the store
       and group of a missed cell, and a listed pending row then let CI pass
       with nothing left out. Its exit rule (a row for failed grid points) and
       the check's (no row for a passing cell) could also ask for opposite lists.
     - high
     - ``characterise --engine solver`` needs the corner's current check record
       and simulates only cells that passed it. A missed cell gets a marker with
       its miss and needs its ``crossings:solver`` row. Failed grid points leave
       a cell out under its ``liberty`` row, as for ngspice, so each row kind has
       one verdict behind it.
     - ``tests/test_solver.py``
       (``test_solver_characterisation_needs_a_check_record``) and
       ``tests/tables/test_solver_cells.py``
       (``test_solver_store_reads_like_the_ngspice_one``, which plants a miss
       in a real record and finds the cell left out and its marker written).
   * - S-2
     - The store's ``solver`` hash was never compared, so a solver store of
       other limits (50 ramp steps) or of re-swept tables passed ``liberty``
       and ``assemble``.
     - medium
     - ``liberty`` and ``assemble`` in the solver's folder compare the store's
       solver hash with the solver module, its limits and the checksums of the
       tables in the folder above, and refuse a store that differs.
     - ``tests/tables/test_solver_cells.py``
       (``test_solver_store_reads_like_the_ngspice_one`` alters the hash and
       finds ``liberty`` exit 1).
   * - S-3
     - ``solver-report`` took doctored records: a cell missing, a cell twice,
       a bound of 50%, old limits, another seed, ``pass`` false with no failure,
       and a worst share of the bound of 0.90 beside values that give 0.28.
     - medium
     - A record is read only whole: every cell of the specification once each,
       today's seed, counts, bound and limits, a worst share of the bound that its
       values give, and a verdict that its failures and worst give. Commands that
       act on it also compare its solver hash.
     - ``tests/test_solver.py`` (``test_damaged_or_stale_record_fails``, one case
       a field, and ``test_garbled_record_fails``).
   * - S-4
     - ``sky130_fd_sc_hd__clkbuf_8`` at ss_100C_1v60, A falling, 5 ps and 0.5 fF:
       the solver's output crosses share 0.02 back at 27.80 ps and ngspice's at
       28.17 ps. The check failed the solver's cell for a point where both
       engines agree, so the cell could never pass there.
     - medium
     - At first, a point where both engines found the same back-crossing of a
       share, within the bound in time, agreed and gave no values. Under the
       last-crossing rule neither engine fails that point, and the check
       compares every share above the higher of the two dip bands instead
       (row R6-4). Any failure of either engine fails the cell.
     - ``tests/test_solver.py``
       (``test_shares_inside_the_higher_band_are_left_out_in_both_orders`` and
       ``test_a_failure_of_either_engine_fails_the_cell``) and the
       ss_100C_1v60 record of ``make -j7 all``.
   * - S-5
     - ``solver/<kit>/<corner>`` did not depend on its table set, so ``make
       all`` on a fresh build failed at every corner's check.
     - medium
     - The rule sweeps and checks the corner's set first when its
       ``charge.json`` is missing.
     - The rule in ``Makefile``. No test runs ``make all`` from an empty build.
   * - S-6
     - ``assemble --build build/solver`` with no solver stores wrote a library of
       committed ngspice groups under the solver's folder, with the ngspice
       library's name.
     - medium
     - An assembly in the solver's folder never takes a committed group and
       names the cell that has no solver store, and a library of both engines
       is refused. The solver path writes a failure marker as ngspice's does.
     - ``tests/test_solver.py``
       (``test_solver_build_never_takes_committed_groups`` and
       ``test_library_never_mixes_engines``).
   * - S-7
     - The check compared shares 0.2, 0.5 and 0.8 only, while the store keeps
       0.02 to 0.98 for playback. At ``sky130_fd_sc_hd__nand3_2``, ff_n55C_1v95,
       A falling, 5 ps and 300 fF, the solver's share 0.98 came 59.4 ps (1.9%)
       late, with the move limit at VDD/200.
     - low
     - Every stored share is compared as a delay from the input's own threshold,
       against the same bound.
     - Every ``solver-check`` run. In ``make -j6 solver-reports`` the worst
       value of any cell and corner used 0.59 of the bound (share 0.02 of
       ``sky130_fd_sc_hd__nand3_2`` at ff_n40C_1v95).
   * - S-8
     - An error in one cell's check lost the record of the whole corner, and the
       plan said "steps of one run" for a count of batch step attempts, "one
       session" for the survey and stored sessions, and "one core" where only
       ``OMP_NUM_THREADS=1`` makes it so.
     - low
     - A cell whose check stops gets an entry that names its error. The texts
       were corrected, and the record and report give ``OMP_NUM_THREADS``.
     - ``tests/test_solver.py``
       (``test_record_with_a_cell_that_did_not_run_is_read``).
   * - S-9
     - In ``make -j7`` of every corner, two cell tasks of ff_n55C_1v95 removed
       the corner's library at the same time. The second found the file
       present, lost it before its own removal, and
       ``cell/sky130/ff_n55C_1v95/sky130_fd_sc_hd__clkbuf_8`` stopped on
       ``FileNotFoundError``. CI's ``make -j2 cells-sample`` runs two cells of
       that corner together, so it could stop the same way.
     - medium
     - Withdrawing a cell takes a library that is already gone, and a library
       that vanishes while it is read holds no cell.
     - ``tests/test_failures.py``
       (``test_withdraw_takes_a_library_that_another_task_removed``, which
       fails on the code before the fix, and
       ``test_library_that_vanished_holds_no_cell``).
   * - S-10
     - In ``make -j7 all``, which runs the corners' cell tasks and the solver
       checks at once, ``corner/sky130/ff_100C_1v95`` stopped: its assembly held
       the cell locks, found the live ngspice of the corner's solver check in
       ``solver_sky130_fd_sc_hd__clkbuf_8`` and took it for one that a killed
       run had left. The solver check guards that folder with a lock of its own,
       which the cell commands never take.
     - medium
     - The cell commands no longer look in the solver check's folder, which its
       own lock and folder check cover.
     - ``tests/test_commands.py``
       (``test_assembly_runs_beside_a_live_solver_check``) and the ``make -j7
       all`` run behind the committed groups.

Review of the crossing rule and the side-state arcs
---------------------------------------------------

Two cell-corners could not be built under two rules of the plan: the crossing of
a share was its first crossing, which a falling ``sky130_fd_sc_hd__clkbuf_8``
output at ss_100C_1v60 breaks by dipping 2 mV past share 0.02 before its edge,
and an arc with several side states took the slowest state point by point,
which makes the B1 transition table of ``sky130_fd_sc_hd__a21oi_1`` at
ff_100C_1v95 step. The plan changed both rules, and the changed plan was given
with the requirements to one more reading, which read the code and the sources
of Icarus Verilog and OpenSTA. Rows R6-1 to R6-4 are its findings. R6-2 and R6-4
are built with the new rules. R6-1 and R6-3 are rules for the study and the SDF,
which are not built yet and stand on the pending list as ``crossings:study`` and
``crossings:sdf``. Row DR-1 of the first review and row S-4 of the review of
the table solver describe the rules that these replace.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R6-1
     - An SDF that carries the side state as ``COND`` fails in both tools.
       Icarus Verilog 13 drops a conditional IOPATH without a word unless vvp
       runs with ``-sdf-warn``, and reads no Liberty-style condition. OpenSTA
       matches a ``COND`` only to an arc whose ``sdf_cond`` has the same text,
       so the unconditional arcs of nand3_2 and nor2_1 would get no annotation,
       and a chain into a21oi_1 B1 would lose the load's IOPATH with any delay
       folded into it.
     - high
     - The SDF writes every IOPATH without ``COND``, with the figure of the
       chain's recorded side state. Chains tie side inputs to constants, the
       chain script checks that exactly one arc of each pin pair is enabled,
       and vvp runs with ``-sdf-warn``.
     - Not built yet (``crossings:sdf``). The SDF work must run a chain into
       a21oi_1 B1 through the writer, OpenSTA and Icarus Verilog with the totals
       within 0.5 ps.
   * - R6-2
     - A return against the edge that stays above share 0.1 (a falling output
       at 1.8 V that passes 1.44 V, comes back to 1.53 V and then falls) was
       kept under a rule that failed only returns across 0.1, so the store's
       80% crossing came after the return while a first-crossing ``.measure``
       came before it. A dip that lands on share 0.1 exactly is read
       differently by ngspice and by the store.
     - medium
     - The crossing of a share is its last crossing in the direction of the
       transition. Once the output has reached share 0.1 (touching counts), a
       return of more than 1 mV fails the point, and an output that ends short
       of share 0.98 fails too. A return is counted up to share 0.98, because
       an overshoot past the last stored share that settles back crosses no
       stored level. The direct runs of the re-measurement check take the last
       crossing (``RISE=LAST``, ``FALL=LAST``).
     - ``tests/test_crossings.py``: dips to shares 0.0999 (kept, band 0.1099),
       0.1 and 0.1001 (both fail); a return that straddles share 0.2 fails;
       returns of 0.99 mV and 1.01 mV after share 0.5; an undershoot that
       settles back passes; a 3% dip stored with last crossings that agree with
       ngspice ``.measure ... FALL=LAST`` on the same PWL within 0.05 ps
       (``test_last_crossings_against_ngspice_fall_last``).
       ``tests/test_remeasure.py`` checks the ``LAST`` targets.
   * - R6-3
     - A load entered at a21oi_1 B1 has three side states, and the plan put the
       load's other inputs at the slowest state, which changes across the grid.
       The chain, the ``when`` table that the methods read and a single B1
       receiver curve could then belong to different states.
     - medium
     - Each chain draws the state of a stage with several side states with its
       seed and records it, receiver curves are measured per side state, and
       every figure of the stage is of that state. The Liberty side is built:
       the B1 arcs are written as one ``when`` group per state with that
       state's own tables.
     - The Liberty side: ``tests/test_conditions.py`` and
       ``tests/test_cells.py`` (``test_a21oi_b1_tables_hold_each_side_state``).
       The chains and receiver curves are not built yet (``crossings:study``).
   * - R6-4
     - At clkbuf_8, ss_100C_1v60, 5 ps and 0.5 fF the return barely clears the
       share-0.02 level (1.566 V against 1.568 V), so the last crossing of 0.02
       lands on the dip or on the edge, more than 20 ps apart, with a fraction
       of a millivolt. The solver check, the step-halving check and the
       current-source driver would each break on share 0.02 alone.
     - medium
     - Each point records its dip band, the deepest share reached before a
       return plus 0.01, in the store's ``dip_band``. The solver check and the
       step-halving check compare only the shares above the higher band of
       their two runs and list the shares they leave out.
     - ``tests/test_steps.py``
       (``test_clkbuf_8_dip_band_in_the_step_check``, the case on the left in
       ngspice, and ``test_halving_move_leaves_out_the_higher_dip_band_in_both_orders``),
       ``tests/test_solver.py``
       (``test_shares_inside_the_higher_band_are_left_out_in_both_orders``) and
       ``tests/tables/test_solver_cells.py``
       (``test_clkbuf_8_dip_band_in_the_solver_check``, the same point at
       tt_025C_1v80, whose table set CI sweeps). The case itself goes through
       the solver check of ``make all`` at ss_100C_1v60, whose report lists it.

Review of the receiver curves and the current-source driver
-----------------------------------------------------------

The plan's review of the study method (rows R4-2 and R5-1 to R5-4 of the
shared review) asked for a current source built from the stored waveforms and a
receiver charge curve of every load pin. Once both were built, the rules that
the plan left open (the receiver grid and its reading, the band below share
0.02, the conductance before the lightest load, the integration step, the draws)
were given with the requirements and the plan to one more reading. It ran the
review cases, about twelve chains of its own, the curve prediction of all 960
drawn chains of the report without ngspice, and one direct receiver run off the
grid. Rows RV-1 to RV-5 are its findings, and each is fixed or answered below.
The report that covers them is ``reports/receiver/<kit>.md``, written by
``make receiver-report``, and the review cases are
``tests/cases/receiver_cases.toml``, checked by ``tests/study/test_predict.py``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4-2
     - ``sky130_fd_sc_hd__inv_1`` into inv_1 at tt_025C_1v80, 1.5 ns input,
       0.5 fF net, 0.5 fF out: the stored waveform read out at a linear 2.556 fF
       puts the load pin's 50% point 12.7 ps late against a chain path of
       71.2 ps, because the pin's Miller charge flows late in its edge.
     - high
     - The current source drives the net into the load pin's receiver charge
       curve, measured per pin, edge and side state over slew and load and
       recorded until the charge settles.
     - The cases ``R4-2 lumped rise`` and ``R4-2 lumped fall`` in
       ``tests/study/test_predict.py`` (``test_review_case_against_its_chain_run``),
       with the plain read-out and the two-value receiver printed beside them.
   * - R5-1
     - On a pi net the far node lags the near one (clkbuf_8 at 100 ps into
       20 fF, 1 kohm, 80 fF and inv_1), so the driver pin passes share 0.98
       while the load pin is far below it, where the store has no trajectory.
     - high
     - Above share 0.98 the driver is a conductance G(t)(1 - v), G from each
       load's current at 0.98, linear in time between loads and held beyond the
       lightest and the heaviest.
     - The cases ``R5-1 pi rise`` and ``R5-1 pi fall`` and
       ``test_pi_tail_crossings_at_both_pins`` (shares 0.95 and 0.98 at both
       pins against the chain); ``test_conductance_rule_by_hand`` in
       ``tests/study/test_driver.py``.
   * - R5-2
     - At the start of a pi net the driver sees its near capacitor alone, which
       can be lighter than the first grid load, and the band below share 0.02
       has no stored point.
     - high
     - An unloaded trajectory of every arc and grid slew closes the light side.
       Below the lowest used share the driver is a current of time alone whose
       charge passes through each trajectory's charge at that share, and zero
       where the unloaded trajectory's slope, drawn back, meets the rail.
     - The cases ``R5-2 light near rise`` and ``R5-2 light near fall`` (0.3 fF
       near) and ``R5-2 falling net`` (1.2 ns into 1 fF, 500 ohm, 1 fF);
       ``test_band_rule_by_hand`` and
       ``test_own_capacitance_band_starts_from_zero_on_the_unloaded_slope``.
   * - R5-4
     - A receiver curve from a straight ramp misplaces the Miller charge of a
       pin whose own edge has an RC tail (inv_1 at 5 ps through 0.5 fF, 2 kohm,
       0.5 fF into nand3_2 A).
     - medium
     - Receiver runs last until the charge settles (the last tenth of a run adds
       at most 0.1%), so the curve's total is the charge over swing. The case
       is committed. Its rising case misses the load pin's 20-80 time by
       4.63 ps against 3.33 ps allowed and its 80% crossing by 4.75 ps against
       4.58 ps, so the source-resistance index that the
       plan names for such a miss is the next part of the receiver. It is not
       built, and the study stands on the pending list.
     - The cases ``R5-4 Miller rise`` (a listed miss with its figures) and
       ``R5-4 Miller fall`` (inside its bound).
   * - RV-1
     - The current C_j dv/dt of each trajectory leaves out the driver's own
       output capacitance, so a driver pin shielded by a pi net, which moves
       slower than on any trajectory at its time, gets too little current.
       R5-1 with a falling net missed its 20%-to-50% net delay by 2.88 ps
       against 2 ps allowed, and sg13g2_inv_4 into nor2_1 through 5 fF,
       800 ohm, 150 fF by 5.07 ps against 2.37 ps.
     - high
     - The receiver session measures each arc's own output capacitance with
       the driver held at its end state and the output ramped from a source in
       2 ps and in 6 ps. Trajectory currents become (C_j + C_own) dv/dt and the
       driver pin carries C_own.
     - ``test_linear_capacitor_gives_a_straight_curve_and_its_own_capacitance``
       (1 fF of a test cell measured within 0.2%), ``test_own_capacitance_by_hand``,
       ``test_lumped_follows_a_stored_straight_trajectory`` with and without
       C_own, and the case ``R5-1 pi fall``, which now lies inside its bound.
   * - RV-2
     - The first round read the receiver at the driver's slew into the bare
       net, below the receiver grid's 5 ps for a strong driver on a light net
       (inv_1 at 5.2 ps into 0.6 fF read at 4.89 ps), and some real load-pin
       slews lie below 5 ps too (sg13g2_inv_4 into nor2_1 at 0.6 fF: 4.13 ps).
     - medium
     - The receiver grid gains a slew of 1 ps below the cell's NLDM slews.
     - The report's draws, none of which fails on the receiver grid.
   * - RV-3
     - With a step of the near node's edge over 200 and a limit of 20000
       steps, a pi net with a light near capacitor and a slow far node stops
       before the load pin finishes (inv_4 into 1.79 fF, 1679 ohm, 337 fF at
       fast_1p32V_m55C).
     - medium
     - The limit is 100000 steps. The proposed step from the far node's time
       constant once the driver pin is in the conductance band is not built,
       because the raised limit covers every drawn chain (the largest
       prediction of the report took 1.7 s of Python).
     - ``test_step_limit`` in ``tests/study/test_circuit.py``, and the report's
       draws.
   * - RV-4
     - The pi draws allowed a far node slower than the load's receiver grid
       (inv_4 into 5 fF, 1900 ohm, 560 fF gives a load-pin slew of 1689 ps).
     - medium
     - A pi net is drawn again until 2.2 R C_far is at most half the load
       cell's largest slew.
     - ``test_draws_are_fixed_off_the_grid_and_start_slow_and_light`` and
       ``test_pi_draw_that_cannot_keep_its_far_node_inside_the_load_grid_fails``.
   * - RV-5
     - Bilinear reading in linear axes on the 7 by 4 receiver grid gave 2.4%
       too much charge at level 0.8 of inv_1 A at 159 ps and 1.4 fF, and the
       chain's 20%-to-50% net delay missed by 3.99 ps against 3.56 ps.
     - medium
     - The curve is read bilinearly in the log of slew and load (2.6899 fC
       against 2.6729 fC from the direct run).
     - ``test_curve_read_off_the_grid_in_both_axes_and_the_last_interval``.
   * - P-1
     - Short paths where a fast-edged cell drives several real input pins miss
       the 10% path bound: pin capacitance counts Miller charge flowing after
       the driver's 50% point.
     - high
     - None yet.
     - Pending: ``crossings:paths:*/present``.
