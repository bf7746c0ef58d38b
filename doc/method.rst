Method
======

icy-crossings simulates every timing arc of a cell in ngspice on the kit's own
device models and plain cell netlist, keeps the output waveform of each point as
a set of crossing times, and measures delays and slews from those crossings at
whatever trip points you ask for. The Liberty tables are one such measurement, at
the thresholds of the kit's shipped Liberty header.

Kits
----

A kit is described once in ``kits/<kit>.toml``. It names the model library and
its section per process, the cell netlist, the shipped Liberty file whose header
gives the thresholds, the LEF that gives cell areas, the supply and well pins
with their ``pg_type``, and the cells built so far at each corner. Corners and
the cell list are read from the locked ``signoff/<kit>.limits.toml``. A corner
whose temperature lies outside the temperatures of every shipped header of the
kit's library is marked as extrapolated (the -55 °C corners).

.. list-table::
   :header-rows: 1

   * - kit
     - models
     - netlist
     - ports of an inverter
   * - sky130
     - ``libs.tech/combined/sky130.lib.spice``, sections tt, ss, ff
     - ``sky130_fd_sc_hd.spice``
     - ``A VGND VNB VPB VPWR Y``
   * - sg13g2
     - ``cornerMOSlv.lib``, sections mos_tt, mos_ss, mos_ff, through the kit's
       ``.spiceinit`` with ``PDK=ihp-sg13g2``
     - ``sg13g2_stdcell.spice``
     - ``Y A VDD VSS``

Every deck connects a cell by the port names of its ``.subckt`` line. A wrong
kit name, a missing or garbled kit file, netlist or Liberty header stops the
command with an error that names the file, before anything is written.

Simulation
----------

All decks are templates in ``decks/`` and run in ngspice's batch mode, one
ngspice process with one thread per run folder under ``build/runs/``. Raw files
are read with spicelib. Each cell of a kit
and corner runs in sessions of its own, with only that cell in the deck, because
ngspice solves every instance of a deck at every time step. The sessions of a
cell run one after the other, so a characterisation with one worker never has
more than one ngspice process.

#. ``truth_table.sp`` runs every input vector in DC. Each output must settle
   within 10% of a rail. The ``function`` string, the unateness of each input
   and the sensitised arcs follow from the table. An arc is a related pin, an
   input edge and one side-input state that lets the pin switch the output, so
   a pin has one arc a side state and edge (``sky130_fd_sc_hd__a21oi_1`` pin B1
   has three side states).
#. ``cell_transient.sp`` first ramps each input (50 ps table slew) rising and
   falling, with its side inputs in a sensitising state, and integrates the
   source current. Charge over swing gives ``rise_capacitance`` and
   ``fall_capacitance``, and ``capacitance`` is their mean. These runs go ahead
   of the survey runs in the same session, to save a model load.
#. ``cell_transient.sp`` then runs every grid point of every arc. A stored run
   limits the step to a fortieth of the output's 10%-90% time and cuts the
   straight input ramp into forty equal segments. ngspice places a time point on
   every corner of a PWL source, so the step is at most a fortieth of the ramp
   while the ramp lasts, and the output edge sets it afterwards. The run ends
   half the settling time after the last crossing. The output edge and the last
   crossing come from a survey run with a coarse step over a 20 ns window.
   Where the points of an arc fill a grid of at least 3 by 3, only every other
   slew and every other load (and the last of each axis) are surveyed, and each
   point between them takes the fastest edge and the latest crossing of the
   surveyed corners of its grid cell. A point so planned whose stored run fails,
   or one of whose surveyed corners failed, is surveyed and stored again on its
   own.

Halving the step limit, which also doubles the ramp segments, must move no
stored crossing by more than 0.1 ps or 0.1% of its time from the ramp start.
``python -m crossings step-check`` does this for every arc of a committed grid at
the four corners, the middle, the middle slew at the last load and the last slew
at the middle load, each planned from its own survey, and on a 3 by 3 block
around the middle that is planned from neighbours as the store plans it. It fails
beyond the limit. ``make steps`` runs it on every built grid, and CI runs it on
the grids of the six sample groups (``make steps-sample``). Only the shares above
the higher dip band of the two runs are compared, and the check prints the band
of each point that has one.

An earlier rule held a step of a fortieth of the faster edge, input ramp or
output, over the whole run. It moved the 2% crossing of ``sg13g2_inv_4`` at
``typ_1p20V_25C``, 1.5 ns and 1.497 pF by 1.77 ps, 1.2 times the limit, and
spent most of its steps after short input ramps. With the ramp cut into segments
the worst move of that cell, at slews of 5, 373 and 1500 ps by loads of 0.5, 141
and 1496.7 fF, was 0.38 of the limit. Both figures come from step-halving runs on
this machine, the first at eight points of the cell's earlier 24 by 25 grid and
the second at those nine points.

Two-stage cells such as ``sky130_fd_sc_hd__clkbuf_8`` need no special case.
Their internal node is solved by ngspice with the rest of the netlist, and the
step follows the output edge like any other cell.

A failed ngspice session, a missing raw file or a point whose output does not
give clean crossings is an error for that point. The point is reported, the cell
is left out of the written library, and nothing is filled in.

The input is a straight ramp from rail to rail whose time between the lower and
upper slew thresholds, times ``slew_derate_from_library``, equals the table
slew. It starts 20 ps into the run, after the DC operating point. The ramp is
computed in ``crossings/characterise.py`` from the kit header's values, apart
from the measurement code, so that every simulated ramp is covered by the
hashes that a store records.

Waveform store
--------------

For every point the store keeps the time at which the output completes each
share of its transition,

::

    0.02 0.05 0.10 0.15 ... 0.85 0.90 0.95 0.98

A share is a position along the transition, so a falling output reaches share
0.2 at 80% of VDD. The crossing of a share is the last crossing of its level in
the direction of the transition after the input ramp starts, the time after which
the output stays past it, which is what ``.measure`` with ``RISE=LAST`` or
``FALL=LAST`` finds. Crossing times therefore rise with the share. A Miller bump
moves away from the final rail and crosses nothing. Negative delays are kept as
they are.

An output may move a little along its edge and come back before the edge
proper, but only below share 0.1. Once it has reached share 0.1 (touching the
level counts), a return of more than 1 mV fails the point, so the first and the
last crossing agree at every share from 0.1 up, which holds every Liberty
threshold of both kits. A return is counted up to share 0.98, because an
undershoot past the final rail that settles back crosses no stored level. An
output that is already past a share when the input starts, that never reaches
share 0.98, or that ends short of it fails the point too.

Below share 0.1 each point records its dip band in the store's ``dip_band``: the
deepest share that the output reached before a return, plus 0.01, or 0 where it
never returned. A share inside the band has no stable crossing, because whether a
return just clears its level decides whether the crossing lands on the dip or on
the edge. ``sky130_fd_sc_hd__clkbuf_8`` shows it at every corner. At ss_100C_1v60,
5 ps and 0.5 fF, its falling X reaches share 0.0213 (1.566 V) while A falls, comes
back 160 mV to 126 mV above VDD and then falls, so its band is 0.031. At tt_025C_1v80 the bands of the
same point are 0.029 falling and 0.023 rising. These figures come from one-off
ngspice runs of that point on this machine with a step of a four-hundredth of the
ramp. The solver check, the step-halving check and every later user of the low
shares compare only the shares above a point's band.

The store is one ``.npz`` per kit, corner and cell under ``build/store/``. It
holds the grid axes, the shares, the crossing times and dip band of every arc and
point, the start and rail-to-rail duration of every simulated input ramp, the measured
input capacitances, the functions, the engine that filled it (ngspice), the
ngspice version and the hashes of the decks. It is build output and is never
committed.

Re-measurement
--------------

``crossings.measure.share`` turns a Liberty percentage p of an edge into a share
(p/100 for a rising signal, 1 - p/100 for a falling one), and every part that
reads a threshold calls it. A delay at input threshold x and output threshold y
is ``t_out(share(y)) - t_in(share(x))``. The input time comes from the stored
ramp, never from the header. The output time is interpolated between stored
shares with a monotone cubic (PCHIP). A slew is the time between the shares of
the lower and upper thresholds, divided by ``slew_derate_from_library``. The
thresholds are read from the shipped header with liberty-parser, in
``Thresholds.from_header`` alone.

``python -m crossings remeasure`` holds this to direct measurements. For every
stored arc it draws six points between grid lines (seed 20261219) and adds one in
the last interval of both axes, interpolates the re-measured delays at 50/50,
20/50, 50/20 and 20/20 and the 20-80 and 10-90 slews bilinearly from the grid,
and compares them with ngspice ``.measure`` statements in a separate run whose
step limit is a hundredth of the faster edge. The output levels of those
statements are taken at their last crossing, as the store takes them. A value that misses by more than
5% or 2 ps fails the command, and so does a value missing on either side. The
report of every cell built at a corner is
``build/reports/remeasure/<kit>_<corner>.md``. A report of fewer cells is named
after them, as in ``sg13g2_typ_1p20V_25C+sg13g2_inv_4.md``, and its text says
how many of the corner's cells it holds, so it never takes the corner's name.
``make remeasure`` runs the check on the six sample groups of CI, which writes
reports of this kind, and ``make remeasure-kit KIT=K CORNER=C CELLS=a,b`` on any
stored cells.

Grids
-----

``python -m crossings grid`` refines the grid of one cell at one corner. It
starts from 10 geometric input slews from 5 ps to 1.5 ns and 10 geometric loads
from 0.5 fF to the load at which the slowest output slew reaches 1.5 ns with the
fastest input. It then simulates the midpoint of every interval along both axes
and every cell centre, and compares each with bilinear interpolation, which is
what OpenSTA and sign-off use between points. For every side state, the kit's
own delay and slew must agree within half of 5% or 2 ps, and the other trip
points of the re-measurement within 0.8 of it. Each side state has Liberty
tables of its own, so each is judged alone and no table of the slowest state is
formed. A missed midpoint is inserted into its axis (both axes for a
missed centre), and the pass is repeated, at most six times.

``kits/<kit>.grids.toml`` holds one entry for every built cell and corner,
``[<cell>.<corner>]``, with the command that made it, the slews in ns, the loads
in pF and one line per pass. Each entry is written under a lock on the file, so
``make -j grids`` can refine several cells at once. A cell and corner with no
entry stops the characterisation with an error that names the command to run.
Every slew and load must be a finite positive number that stays above zero in
seconds and farads, and each axis must rise. A ``nan``, ``inf``, zero, negative
number, ``true`` or quoted value stops every command that reads the file before
any run, with the file and the entry, such as ``<cell>.<corner>.slews_ns[1]``.
``python -m crossings grid`` refines only the cells that ``--cells`` names, and
refuses to run without them. CI uses the grids as they are.

The grids below come from ``python -m crossings grid`` on this machine, with the
workers that the table gives. The grids of the four sample corners and those of
``sky130_fd_sc_hd__inv_1`` and ``sg13g2_inv_4`` at every corner were refined with
seven ngspice processes at a time on eight cores, and the other 18 with eight at a
time, while the test suite also ran for some minutes. The grids of
``sky130_fd_sc_hd__clkbuf_8`` at ``ss_100C_1v60`` and ``sky130_fd_sc_hd__a21oi_1``
at ``ff_100C_1v95`` were refined later, under the last-crossing rule and with each
side state judged alone, the two at once with seven ngspice processes on eight
cores beside some tests. Under the earlier rules neither could be refined: the
first had a point without clean crossings at 5 ps and 0.5 fF, and the second a
step in the slowest state's transition, which the refinement still missed after
six passes on a 27 by 63 grid. The other grids were refined with the slowest
state judged too, and every side state on its own, so they also pass the
refinement as it now stands, which judges each state alone. Their pass lines are
in the grids files.

.. list-table:: Committed grids
   :header-rows: 1

   * - cell
     - corner
     - grid (slews by loads)
     - largest load
     - refinement wall time
   * - sg13g2_inv_4
     - fast_1p32V_m40C
     - 25 by 27, 4 passes
     - 2336.6 fF
     - 375 s, 1 worker
   * - sg13g2_inv_4
     - fast_1p32V_m55C
     - 25 by 27, 4 passes
     - 2379.7 fF
     - 370 s, 1 worker
   * - sg13g2_inv_4
     - slow_1p08V_125C
     - 23 by 26, 4 passes
     - 966.2 fF
     - 315 s, 1 worker
   * - sg13g2_inv_4
     - typ_1p20V_25C
     - 24 by 25, 4 passes
     - 1495.9 fF
     - 325 s, 1 worker
   * - sg13g2_nor2_1
     - fast_1p32V_m40C
     - 18 by 24, 3 passes
     - 291.2 fF
     - 648 s, 1 worker
   * - sg13g2_nor2_1
     - fast_1p32V_m55C
     - 18 by 24, 3 passes
     - 296.3 fF
     - 845 s, 1 worker
   * - sg13g2_nor2_1
     - slow_1p08V_125C
     - 19 by 28, 3 passes
     - 118.0 fF
     - 784 s, 1 worker
   * - sg13g2_nor2_1
     - typ_1p20V_25C
     - 19 by 25, 3 passes
     - 184.6 fF
     - 910 s, 1 worker
   * - sky130_fd_sc_hd__a21oi_1
     - ff_100C_1v95
     - 20 by 28, 3 passes
     - 93.5 fF
     - 541 s, 4 workers
   * - sky130_fd_sc_hd__a21oi_1
     - ff_n40C_1v95
     - 19 by 28, 3 passes
     - 85.3 fF
     - 1554 s, 1 worker
   * - sky130_fd_sc_hd__a21oi_1
     - ff_n55C_1v95
     - 19 by 28, 3 passes
     - 83.4 fF
     - 920 s, 2 workers
   * - sky130_fd_sc_hd__a21oi_1
     - ss_100C_1v60
     - 18 by 31, 3 passes
     - 48.8 fF
     - 1597 s, 1 worker
   * - sky130_fd_sc_hd__a21oi_1
     - ss_n40C_1v60
     - 14 by 18, 3 passes
     - 35.5 fF
     - 807 s, 1 worker
   * - sky130_fd_sc_hd__a21oi_1
     - ss_n55C_1v60
     - 12 by 17, 2 passes
     - 33.9 fF
     - 643 s, 1 worker
   * - sky130_fd_sc_hd__a21oi_1
     - tt_025C_1v80
     - 19 by 28, 3 passes
     - 70.4 fF
     - 865 s, 2 workers
   * - sky130_fd_sc_hd__a21oi_1
     - tt_100C_1v80
     - 19 by 27, 3 passes
     - 76.1 fF
     - 1468 s, 1 worker
   * - sky130_fd_sc_hd__clkbuf_8
     - ff_100C_1v95
     - 13 by 16, 2 passes
     - 1322.0 fF
     - 437 s, 1 worker
   * - sky130_fd_sc_hd__clkbuf_8
     - ff_n40C_1v95
     - 13 by 18, 2 passes
     - 1269.0 fF
     - 552 s, 1 worker
   * - sky130_fd_sc_hd__clkbuf_8
     - ff_n55C_1v95
     - 14 by 19, 3 passes
     - 1249.3 fF
     - 710 s, 1 worker
   * - sky130_fd_sc_hd__clkbuf_8
     - ss_100C_1v60
     - 15 by 28, 3 passes
     - 830.0 fF
     - 376 s, 3 workers
   * - sky130_fd_sc_hd__clkbuf_8
     - ss_n40C_1v60
     - 11 by 14, 2 passes
     - 624.3 fF
     - 360 s, 1 worker
   * - sky130_fd_sc_hd__clkbuf_8
     - ss_n55C_1v60
     - 11 by 14, 2 passes
     - 599.2 fF
     - 407 s, 1 worker
   * - sky130_fd_sc_hd__clkbuf_8
     - tt_025C_1v80
     - 14 by 25, 3 passes
     - 1137.6 fF
     - 745 s, 1 worker
   * - sky130_fd_sc_hd__clkbuf_8
     - tt_100C_1v80
     - 14 by 20, 3 passes
     - 1222.7 fF
     - 612 s, 1 worker
   * - sky130_fd_sc_hd__inv_1
     - ff_100C_1v95
     - 19 by 24, 3 passes
     - 165.4 fF
     - 225 s, 1 worker
   * - sky130_fd_sc_hd__inv_1
     - ff_n40C_1v95
     - 19 by 27, 3 passes
     - 158.7 fF
     - 240 s, 1 worker
   * - sky130_fd_sc_hd__inv_1
     - ff_n55C_1v95
     - 19 by 27, 3 passes
     - 156.2 fF
     - 275 s, 1 worker
   * - sky130_fd_sc_hd__inv_1
     - ss_100C_1v60
     - 18 by 27, 3 passes
     - 104.1 fF
     - 260 s, 1 worker
   * - sky130_fd_sc_hd__inv_1
     - ss_n40C_1v60
     - 15 by 20, 3 passes
     - 78.2 fF
     - 210 s, 1 worker
   * - sky130_fd_sc_hd__inv_1
     - ss_n55C_1v60
     - 15 by 19, 3 passes
     - 75.1 fF
     - 185 s, 1 worker
   * - sky130_fd_sc_hd__inv_1
     - tt_025C_1v80
     - 18 by 27, 3 passes
     - 142.4 fF
     - 220 s, 1 worker
   * - sky130_fd_sc_hd__inv_1
     - tt_100C_1v80
     - 19 by 28, 3 passes
     - 153.1 fF
     - 280 s, 1 worker
   * - sky130_fd_sc_hd__nand3_2
     - ff_100C_1v95
     - 18 by 26, 3 passes
     - 326.2 fF
     - 1314 s, 1 worker
   * - sky130_fd_sc_hd__nand3_2
     - ff_n40C_1v95
     - 18 by 26, 3 passes
     - 313.1 fF
     - 1246 s, 1 worker
   * - sky130_fd_sc_hd__nand3_2
     - ff_n55C_1v95
     - 18 by 28, 3 passes
     - 308.2 fF
     - 900 s, 2 workers
   * - sky130_fd_sc_hd__nand3_2
     - ss_100C_1v60
     - 19 by 27, 3 passes
     - 169.7 fF
     - 1469 s, 1 worker
   * - sky130_fd_sc_hd__nand3_2
     - ss_n40C_1v60
     - 16 by 21, 3 passes
     - 153.0 fF
     - 1020 s, 1 worker
   * - sky130_fd_sc_hd__nand3_2
     - ss_n55C_1v60
     - 13 by 18, 3 passes
     - 146.7 fF
     - 753 s, 1 worker
   * - sky130_fd_sc_hd__nand3_2
     - tt_025C_1v80
     - 18 by 27, 3 passes
     - 280.7 fF
     - 780 s, 2 workers
   * - sky130_fd_sc_hd__nand3_2
     - tt_100C_1v80
     - 19 by 27, 3 passes
     - 247.9 fF
     - 1520 s, 1 worker

Liberty
-------

Each cell at each corner is written as a cell group,
``build/cells/<kit>/<corner>/<cell>.lib``, from the store alone. A cell group is
a small library of its own: the library header, the cell's
``lu_table_template`` and the cell. The header holds the units (ns, pF, V, mA,
kohm, nW), the thresholds and ``slew_derate_from_library`` copied from the kit's
header, ``nom_process``, ``nom_voltage``, ``nom_temperature``, one
``operating_conditions`` group that is also the default, and the
``voltage_map`` of every supply pin. The cell has its LEF area, its supply and
well pins as ``pg_pin`` groups, and its signal pins with direction and measured
capacitance. Each output has its ``function`` and one ``timing`` group per input
with ``related_pin``, ``timing_sense`` (from the function), ``timing_type :
combinational``, the four tables, and ``max_capacitance``, the last load of the
cell's grid. An input that more than one side state sensitises, such as B1 of
``sky130_fd_sc_hd__a21oi_1`` (A1,A2 = 00, 01, 10), gets one ``timing`` group per
side state instead, each with ``when : "!A1&!A2"`` and
``sdf_cond : "A1 == 1'b0 && A2 == 1'b0"`` (pins in input order) and that state's
own four tables, and no unconditional group. No table mixes two states, because
where two states' delays cross their transitions can differ, and a table of the
slowest state point by point then steps between grid points. OpenSTA takes the worst of the ``when`` groups
of a pin pair unless case analysis sets the side inputs.

Reading a group, the assembly refuses a pin pair with an unconditional group
beside ``when`` groups, two ``when`` groups that allow one side state (compared
as the sets of states each allows, not as text), a ``when`` without an
``sdf_cond`` of the same state, a ``when`` it can't parse or that names a pin
other than the pair's side inputs, and ``when`` groups that together miss a side
state that the function sensitises or allow one it does not.

``python -m crossings assemble --kit K --corner C`` writes the corner's library,
``build/liberty/<kit>/<corner>/icy_<kit library>__<corner>.lib``, with a fresh
header, all templates and then all cells. The header's ``default_max_transition``
is the least of the cells' last input slews, the largest slew that every grid
holds, so OpenSTA's limit checks keep each cell inside its tables. A cell group
is a library of its own and carries its own grid's last slew. The assembly
refuses a group whose ``max_capacitance`` differs from the last load of its own
template. For each cell it takes the group built here when a store of that
cell is in ``build/``, and the committed group otherwise. A cell whose store
holds failed points is left out and is never replaced by its committed group.
``make`` assembles each corner once all of its cells are done, and ``python -m
crossings liberty`` writes the groups of a corner from the store again and
assembles it, with no ngspice run.

Only cells that are every cell built at the corner, in any order, give the
corner's library. When ``--cells`` names fewer, ``assemble`` and ``liberty``
write a library of those cells alone,
``build/liberty/<kit>/<corner>/subsets/icy_<kit library>__<corner>+<cell>+<cell>.lib``,
where sign-off's ``lib`` patterns do not reach. Its first line gives the command
with its ``--cells``, and a comment in its header says that it is not the
corner's library.
``liberty --cells`` also removes each library of the corner that holds other
tables of a cell whose group it has just written, so that no library disagrees
with the groups. Run ``make corner/<kit>/<corner>`` afterwards to write the
corner's library again.

Every built cell group is committed as ``liberty/<kit>/<corner>/<cell>.lib``
(``make samples``). Each group carries a line of five hashes and a line of
module hashes. All but the store hash and the measurement and Liberty modules
are taken when the cell is simulated and kept in its store:

.. list-table:: Cell group hashes
   :header-rows: 1

   * - hash
     - taken over
   * - ``decks``
     - the transient and truth-table deck templates, the simulator settings
       (options, ramp start, survey window, steps per edge, idle load,
       capacitance slew and shares) and the ngspice version
   * - ``kit``
     - the kit file's entries other than ``[built]``, ``[sweep]`` and
       ``[devices]``, and the corner's process, VDD and temperature
   * - ``grid``
     - the slews and loads of the grid, as the grids file writes them
   * - ``pdk``
     - the contents of the kit's cell netlist, Liberty header, LEF and ngspice
       start-up file, of every model file reached from the kit's model file
       through ``.include`` and ``.lib`` lines (looked up beside the including
       file and on the start-up file's source path), and of the OSDI files
       that the start-up file loads
   * - ``store``
     - the stored crossings, ramps and capacitances the group was written from
   * - ``code``, simulation
     - each of ``crossings/kit.py``, ``netlist.py``, ``logic.py``,
       ``characterise.py``, ``ngspice.py`` and ``store.py``, taken when the cell
       is simulated
   * - ``code``, writer
     - each of ``crossings/measure.py`` and ``liberty.py``, taken when the group
       is written

A last comment line, ``/* body: <hash> */``, holds the hash of all the text
below it. Every read of a group, the assembly's included, refuses a group whose
text does not match that hash, as after a deleted row or a changed capacitance.
It also refuses a table that lacks a row for each slew of the template's
``index_1`` or a value in each row for each load of ``index_2``, a table that
holds text besides its quoted rows, and a table entry, capacitance or area that
is not a finite number. Each message names the file, and the line where it can.

``provenance.py``, ``files.py`` and ``grid.py`` are not hashed, because they
move no number into a store or a table (``grid.py`` is read for the grid's axes,
which have their own hash), and a test fails when a hashed module imports any
other module of the package. ``tests/test_groups.py`` fails when a committed
group's hashes differ from the current files, when a built cell has no
committed group, and when a committed group belongs to a cell that is not
built. The assembly stops when a group built here was not written from the
store beside it, and when a group's hashes differ from the current files, naming
the group and each changed input. For a committed group it tells you to run
``make all`` and then ``make samples``, which simulates every group again
(roughly 100 CPU minutes) and commits them. Any edit to a hashed module, a
comment included, makes every committed group stale in this way.

``liberty`` and ``remeasure`` check a store against everything but the
measurement and Liberty modules. The planted faults patch ``measure.py``, and
their builds must still read the stores that CI has just made.

Failed, stale, damaged and concurrent runs
------------------------------------------

A characterisation first writes a failure marker,
``build/store/<kit>/<corner>/<cell>.failed``, and then removes what an earlier
run left for the cell: its store, its cell group and the corner's assembled
library when that library holds the cell. A removal is printed. The marker is
removed only once the store and the cell group are written, so a run that ends
at any point, even on SIGKILL, leaves the cell marked. A run that ends on an
ngspice, crossing or measurement error writes its reason into the marker and
goes on with the next cell. A run whose points fail writes the store, with the
failures listed, but no cell group. The assembly leaves out a cell with failed
points or a marker, never takes its committed group instead, and writes no
library at all when no cell is left. ``characterise``, ``liberty`` and
``assemble`` then exit with 1 unless a row of ``signoff/pending`` covers every
cell left out, as ``<kit>:liberty:<cell>/<corner>/present`` or a row with ``*``
in its name or item, which is how sign-off reads it.

``python -m crossings liberty`` and ``python -m crossings remeasure`` compare
the hashes that a store recorded with those of the current decks, settings and
ngspice version, kit entries, grids file and PDK files, and stop on a
difference with the store's path and each changed hash. You then characterise
the cell again. The assembly checks every group it takes, built or committed,
in the same way, and an assembly that stops removes the corner's earlier
library. ``--grids`` names another grids file for every command that
takes a cell, and ``liberty``, ``remeasure`` and the assembly must be given the
grids file that the characterisation used.

Every read of a store checks the shape of each array against the axes and the
arc and pin counts, that the axes and shares increase, that the crossings of a
point do not fall back along the shares, and that the points without crossings
are exactly as many as the listed failures. A truncated, empty, garbled or
bit-flipped file, or one lacking an array or meta entry, stops the command with
``damaged store`` and the file's path. Stores, Liberty files and the grids file
are written to a temporary file in the same folder and renamed, so a reader
never sees part of one.

Every ngspice process that a command starts is recorded by its process id. On
SIGTERM, SIGINT or SIGHUP the command kills all of them, starts no more, writes
the failure marker of the cell it was characterising and exits with 128 plus the
signal number. A SIGKILL of the command cannot be caught, so each ngspice is
started through ``setpriv --pdeathsig KILL`` (util-linux), and the kernel kills
it when the command ends. A run stops with a message that names ``setpriv`` when
it is not on the path. Should an ngspice of a killed run still be alive, the next
command that takes its cell or set stops with its process id and folder until
you end it, so it never writes into that command's run folders.

``characterise``, ``liberty``, ``assemble``, ``grid``, ``step-check`` and
``remeasure`` lock ``build/runs/<kit>/<corner>/<cell>.lock`` for each cell they
name before any run. A second command on a locked cell stops at once with the
lock's path and the process id and command line of the run that holds it. Wait
for that run to end, or stop it. Device sweeps and table checks lock their set
the same way. The kernel drops a lock when its holder ends, however it ends.
Once its locks are held, a command looks for a live ngspice in every run folder
of its cells (``build/runs/<kit>/<corner>/<cell>``, ``grid_<cell>`` and
``remeasure/<cell>``) or of its set (``build/runs/<kit>/<command>_<set>``).
The solver check locks ``solver_<cell>.lock`` and looks in ``solver_<cell>``
alone, and the cell commands leave that folder to it, so a cell can be
characterised and its corner assembled while the solver check of the corner
runs, as ``make all`` does. Before this was so, ``make -j7 all`` stopped at the
assembly of ``ff_100C_1v95``, which found the live ngspice of that corner's
solver check and took it for one left by a killed run.

The workers of a command are its ngspice processes. With ``--workers N`` at
most N run at once, because the input-capacitance runs go at the head of the
first survey session rather than in a session of their own. Only
``characterise`` and ``grid`` take ``--workers``, and a count below 1 is refused.
Each command takes only the options it uses, so ``step-check`` refuses
``--workers`` and ``--pending``, and ``--cells`` with no name or with a name
twice is refused.

A kit file is checked when it is loaded. Each ``[supplies]`` entry needs a
``level`` and a ``pg_type`` that agree (``vdd`` for power and n-well, ``0`` for
ground and p-well), and exactly one pin must be ``primary_power`` and one
``primary_ground``. Before a cell's first run, every pin of the cell that the
LEF marks ``USE POWER`` or ``USE GROUND`` must be in ``[supplies]``, so a
missing well pin is never taken for a signal input.

Sign-off and the pending list
-----------------------------

``signoff/<kit>.toml`` includes the locked limits, gives ``lib`` for every
corner, a ``[[rebuilt]]`` entry for each cell group of the CI sample, and the
planted faults.

CI characterises six cell groups afresh and takes every other group as
committed, after the assembly has checked its hashes:

.. list-table:: CI sample
   :header-rows: 1

   * - kit
     - corner
     - cells
   * - sky130
     - ``tt_025C_1v80``
     - ``sky130_fd_sc_hd__inv_1``, ``sky130_fd_sc_hd__clkbuf_8``
   * - sky130
     - ``ff_n55C_1v95``
     - ``sky130_fd_sc_hd__nand3_2``, ``sky130_fd_sc_hd__a21oi_1``
   * - sg13g2
     - ``typ_1p20V_25C``
     - ``sg13g2_inv_4``
   * - sg13g2
     - ``fast_1p32V_m55C``
     - ``sg13g2_nor2_1``

The sample is listed once, in ``crossings/tasks.py``, most points first.
``make cells-sample`` characterises it, two cells at a time under ``make -j2``,
and then assembles the library of every corner. ``make all`` characterises every
cell at every corner. A test compares the cells that ``make -n cells-sample``
characterises with the ``[[rebuilt]]`` entries.

The fault ``tests/faults/slew_lower_threshold.patch`` makes the re-measurement
read the lower slew threshold as 10% while the header that the writer copies
stays at 20%. Its build writes Liberty again from the stores of the sample cells
at the corner (``make liberty-from-store ... CELLS=...``), which gives a library
of those cells alone under ``subsets/``, so no committed group is read under the
patch and only transition tables can move. The build then copies that library
over the corner's library, which sign-off reads, because the committed groups
of the other cells are stale under the patch and the corner can't be assembled
whole. The entry names ``arcs:*/slew/*``, and a test holds each copy to the
library that its ``liberty`` command writes.

A second fault, ``tests/faults/falling_share.patch``, makes ``share`` read a
falling threshold as it reads a rising one. The kits' 50% delay and 20-80 slew
thresholds hide it from every sign-off table, so its entry in
``signoff/sg13g2.toml`` runs the re-measurement check instead and expects it to
fail. Its command names ``sg13g2_inv_4``, the sample cell at that corner. A test
reads what ``make -n`` runs for each fault's build and command and fails on any
cell outside the CI sample, and on a command that names no cell.

``signoff/pending`` lists every cell, corner and part of the requirements that
is not built yet. ``python -m crossings pending signoff/pending`` prints it and
fails on any row that names the ``arcs`` or ``reference`` check, whatever its
case, and on any own row that does not end in ``/present``. A pending list that
is not UTF-8 text stops the check with its path, and so does a line holding an
invisible control or format character, such as a byte-order mark ahead of a
key, with the path and line number.

Device tables
-------------

``python -m crossings sweep --kit K --process P --temp T`` sweeps every device
geometry of a kit at one process and temperature in one ngspice process, which
loads the models once. A geometry is a device model with its instance
parameters exactly as a cell of the specification writes them, plus one
reference geometry a device type (W = 1 um at the cell channel length) for the
alpha-power fit. The device types and their reference parameters are listed
under ``[devices]`` in the kit file, and a cell that uses any other model stops
the sweep. The sets are the processes and temperatures of the locked corners:
8 for sky130 and 4 for sg13g2.

All geometries sit in one circuit and are swept together. Each has its own
zero-volt sources on drain, gate and bulk and its source on ground. n-type
devices hang on the bias nodes ``d``, ``g`` and ``b``, and p-type devices on
mirror nodes that E sources hold at the negated voltages. Each body bias is one
nested ``.dc`` with Vds inner and Vgs outer. The axes are written in n-type
terms in ``[sweep]`` of the kit file as ``[start, step, stop, step, stop ...]``.

.. list-table:: Axes (n-type terms, negated for p-type devices)
   :header-rows: 1

   * - kit
     - Vgs (V)
     - Vds (V)
     - Vbs (V)
   * - sky130
     - -2.55 to 2.55 in 75 mV
     - -2.55 to -0.15 in 37.5 mV, to 0.15 in 12.5 mV, to 2.55 in 50 mV
     - -2.55 to 0.6 in 50 mV, 25 mV from 0.2 to 0.6
   * - sg13g2
     - -1.92 to 1.92 in 48 mV
     - -1.92 to 1.92 in 48 mV
     - -1.92 to 0 in 48 mV, 0 to 0.6 in 50 mV

Each axis reaches VDDmax + 0.6 V past both rails (Vbs to 0.6 V of forward body
bias), where VDDmax is the highest corner supply of the kit. The sweep fails if
an axis falls short of that, or if 0 V is not a grid value. The finer Vds steps
around 0 V follow the kink that BSIM4's drain and source charges have there, the
finer steps below 0 V follow the drain junction under reverse conduction, and
the finer Vbs steps near forward bias follow the source junction.

Currents
~~~~~~~~

A table holds the drain, gate, bulk and source currents as swept. The forward
junction currents rise exponentially along Vbs and along Vbs - Vds, which a
tensor grid can't follow, so they are carried apart. A 1-D sweep with
Vgs = Vds = 0 and Vbs in 2 mV steps gives the junction current of drain and
source over the junction voltage, and the junction voltage over the terminal
voltage when no channel current flows. At each grid point the table keeps how
far the junction voltages differ from that, which the channel and substrate
currents set through the series and body resistances. An answer is the cubic
spline of the remainder plus the junction curves at the junction voltage of the
point. BSIM4 gives its junction voltages through its internal vbs and vds and
the body nodes ``#sbody``, ``#dbody`` and ``#body``. PSP places its junctions at
the terminals.

Charges
~~~~~~~

ngspice's BSIM4 (sky130) reports its intrinsic charges ``qg qd qs qb``, without
the overlap and junction parts (two ``.op`` runs 1 mV apart of the cells' nfet at
tt, 27 °C, Vgs = Vds = 2 V and Vbs = 0.3 V give dqg/dVgs = 5.45e-16 F against
``cgg`` 5.64e-16 F and ``cgso + cgdo`` 3.2e-16 F), and reports the charges of a
p-type device with the n-type sign. PSP through OSDI (sg13g2) reports
capacitances only, in the convention cxx = dQx/dVx and cxy = -dQx/dVy. Where
Vds < 0 in n-type terms, both models report their drain and source labelled
outputs with drain and source exchanged (found with ``.ac`` runs of an off
device). The tables therefore hold:

* sky130: the reported intrinsic charges, relabelled and signed, plus the
  overlap charges (from ``cgso``, ``cgdo``, ``cgbo`` integrated over a 1-D gate
  sweep) and the junction charges (from ``capbs``, ``capbd`` over the junction
  sweep), each taken at BSIM4's own internal voltages of the point;
* sg13g2: the intrinsic capacitances, relabelled, integrated from the origin
  (0, 0, 0) along Vbs, then Vds, then Vgs, plus the overlap (``cgsol``,
  ``cgdol``, and the gate-bulk ``lp_cgbov``) and junction (``cjs``, ``cjd``)
  charges at the terminal voltages. PSP gives ``lp_cgbov`` for one finger
  (2.30 aF for sg13_lv_pmos and next to nothing for sg13_lv_nmos in an ngspice
  ``show`` of both at mos_tt), so it is taken
  times the device's finger count, which ``[sweep] fingers`` names as the ``ng``
  of the device lines, and times its ``mult``. The charge ramps below found this
  part missing from tables swept without it: in charge-check runs of the two
  sg13g2 sample sets the
  pmos gate charge differences of those tables were 10.6% to 12.4% off the
  ramps, and their body charge differences 3.6% to 4.1%.

``build/tables/<kit>/<set>/sweep.json`` gives, for each geometry, how far the
intrinsic charges integrated along a second path from the origin to the far
corner disagree with the table: for sky130 the intrinsic capacitances along two
paths against the reported charge difference, and for sg13g2 the path through
Vgs, Vds and Vbs against the table's own path. BSIM4's capacitances are taken at
its internal nodes, behind the series resistances, so they disagree where
current flows.

Range and reach
~~~~~~~~~~~~~~~

An answer outside an axis fails, and so does a point whose drain junction is
more than 0.6 V forward (Vbs - Vds > 0.6 V in n-type terms). That is the reach
that the Vbs axis gives the source junction, and the box corners past it (a
junction forward by up to 3 V) are swept but never answered. Nothing is clamped.
Values and first derivatives are continuous across the whole table.

Files and check
~~~~~~~~~~~~~~~

Tables are NumPy files ``build/tables/<kit>/<set>/<model>-<hash>.npz`` with
their axes, the ngspice version, kit, process, temperature, model, polarity,
parameters, a deck hash and a checksum that covers the arrays and all of these.
The deck hash covers the sweep deck template, the model line of the set's
process, the model files it reaches and the modules that build the tables
(``sweep`` and ``tables``). Reading a table checks all of these, its axes
against the kit's ``[sweep]`` and every array shape against its axes, and a
damaged, foreign or missing file stops with an error that names it.

``python -m crossings table-check`` compares every table of a set with direct
ngspice runs at 300 points between grid lines in all three axes (four of them
in last intervals) and along 45 segments with off-grid ends, drawn with the
seed 20261219 inside the reach. You may ask for fewer with ``--points`` and
``--segments``, down to 4 points and 3 segments, and the report quotes the
counts each check took. A current counts where the ``.op`` value or the table's
exceeds 1% of the device's on-current (|Vgs| = |Vds| = VDD, Vbs = 0), and it
must lie within 1% of the ``.op`` value, or of that floor where the ``.op``
value lies below it. A charge difference counts and is bounded in the same way,
with a floor of 1% of the gate charge swing from 0 to VDD and a bound of 2%. For sg13g2 the direct
difference is the integral of the ``.op`` capacitances along a 200-step sweep of
the segment. For sky130 it is BSIM4's own charges at the two ends plus the
overlap and junction parts at its internal voltages, so the test suite also
holds the sky130 gate charge against the integrated gate current of a 100 ns
ramp. The check fails when any table misses.

Interrupted, damaged and partial sets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sweep removes the set's ``sweep.json``, ``check.json`` and ``charge.json``
before it writes its first table, and it writes ``sweep.json`` last. If a sweep
stops part-way, every later command refuses the set with an error that names
the missing ``sweep.json`` until you sweep the set again. The summary holds the
full axes and the name of every table. Every command that reads a set compares
the summary, each table's metadata and axes, and the check records with what the
kit's ``[sweep]``, its devices and your ngspice give now. A damaged table, a
table copied from another device or one swept with another ngspice, deck, model
section or table code stops the command with an error that names the file and
the entry that differs.

``python -m crossings report`` reads every set of the kit, with its summary, its
tables and a table check made on those very tables, before it fits or writes
anything. It writes the alpha-power and table reports of a kit together or not
at all. When a set is missing or incomplete, it stops with an error that names
the file and leaves your earlier reports as they were. To report some sets only,
name them with ``--sets``. Such a report says so in its text and is written
under a name that lists its sets (``reports/tables/sky130+ff_n55C+tt_25C.md``),
never over the kit's own report. CI reports its four sample sets this way, with
``make reports-sample``, into ``build/reports``.

Charge ramps
~~~~~~~~~~~~

``python -m crossings charge-check --kit K --process P --temp T`` holds the
tables' charge differences against a second calculation that shares nothing
with the table construction. It ramps every geometry of the set in ngspice
transients along 13 straight links between bias points where no DC channel
current flows. With Vds = 0 the gate and the body move, and while the drain
moves apart from the source the gate stays 0.4 V below the lower of the two
(n-type terms). The integral of each terminal's current over a ramp is the
charge difference plus the ramp time times the mean DC current, so each link is
ramped in 2 ns and in 8 ns, and the two integrals give the charge difference
with the DC part removed. The source charge is minus the sum of the other three.
ngspice integrates with the trapezoidal method, whose terminal currents sum to
the charge difference exactly, at reltol 1e-7.

A difference counts where the table's or the transient's exceeds 1% of the gate
charge swing from 0 to VDD, and it must agree with the table within 2%. Ramping
with 100 instead of 200 steps a link must move it by no more than 0.2%, and the
DC part removed must not exceed it. Junctions go to 0.3 V forward, not the
tables' 0.6 V: at 0.6 V a sky130 junction passes up to 0.17 mA (ff, -55 °C, in
ngspice runs made while the check was built),
which no difference of two ramps can take apart from the charge. You find the
result in ``build/tables/<kit>/<set>/charge.json``, with every difference past
its bound, its figures and its cause. Where one constant capacitance between two
terminals accounts for every miss of a device, the cause names it. The command
exits 1 when any counted difference misses or the check can't run.

Alpha-power fits
~~~~~~~~~~~~~~~~

``python -m crossings report`` fits the alpha-power law of Sakurai and Newton, in
its n-th power form with a channel-length modulation factor, to the Vbs = 0 drain
current of each reference geometry. It takes
Id,sat = Pc (Vgs - Vth)^alpha (1 + lambda Vds) and Vd,sat = Pv (Vgs - Vth)^m, with
Id = Id,sat (2 - Vds/Vd,sat) Vds/Vd,sat below Vd,sat. The six parameters are fitted with
``scipy.optimize.least_squares`` on relative residuals, over the grid points in
strong inversion (Vth + 0.2 V <= |Vgs| <= VDD, 0 < |Vds| <= VDD). That Vth is
extracted from the table apart from the fit, in the linear region: the drain
current at the grid's drain voltage nearest 50 mV is extrapolated from its steepest
slope to zero, and half that drain voltage is taken off. The report gives the same
fit's residuals over every point from Vth + 0.1 V beside them, where the law, which
has no subthreshold region, is not meant to hold. It also runs ngspice operating
points of each reference device at |Vgs| = VDD and Vbs = 0, at |Vds| = VDD (the
on-current) and at |Vds| = 0.1 V, and gives the fit's error at both. A fit aims at
an RMS of at most 5% and an on-current within 5%, and the summary line at the top
of the report names each device and set that misses.

In the ``make reports`` run behind the committed reports, every sg13g2 fit met
the aim, and 20 of the 24 sky130 fits missed it, with on-currents 5.2% to 9.6%
above ngspice. Along |Vgs| = VDD of the tt_25C and ff_100C sets their residuals
reach -2.5% to -4.6% at mid drain voltages and rise to the on-current error at
VDD (read from the same fits of those tables): the sky130 saturation current
bends over with Vds, which the straight factor (1 + lambda Vds) can't follow, and
the relative residuals of the many low-current points outweigh the one
on-current point. The test suite keeps this miss as a listed one: the test
``test_fitted_on_current_against_direct_run`` holds the fit of the cells' nfet to
5% of ngspice, misses by 6.8% and is marked as an expected failure, so that it
fails CI once the fit meets the aim and the mark must go.
``report`` writes ``reports/alpha/<kit>.md`` and ``reports/tables/<kit>.md``.

Table solver
------------

The table solver is the project's second engine for the waveform store. It
simulates a cell from the device tables of its corner's process and
temperature, with no ngspice run, and ``python -m crossings solver-check`` holds
it to ngspice on points that no table and no grid saw.

Circuit
~~~~~~~

The solver reads the cell's ``.subckt`` from the kit's netlist with the same
reader as the ngspice decks. Supply and well pins are held at the corner's
levels from ``[supplies]``, each input is a voltage source, each output carries
its load capacitor, and every other node is an unknown. Each device line takes
the table of its geometry (model and instance parameters exactly as the line
writes them). The tables must come from a whole set whose table check and charge
check passed on these very tables (``sweep.json``, ``check.json`` and
``charge.json``). A missing table, one built for another kit, process,
temperature, geometry, deck or ngspice version, and a set whose check failed
each stop the command with the file's path.

A device's terminal currents (into drain, gate, source and bulk) and terminal
charges are evaluated at its (Vgs, Vds, Vbs) with their slopes, and added into
the node equations. The evaluation gives exactly what the tables' own
interpolation gives (a not-a-knot cubic spline in each axis, and the junction
curves for the junction currents), from one gather of the spline coefficients
for every device of one geometry and every run at once. A point outside a
table's axes, or with its drain junction forward-biased past the table's 0.6 V
reach, is marked and fails its run with the device, the voltage and the time. It
is never clamped.

Method
~~~~~~

Each step solves Kirchhoff's current law at the unknown nodes with backward
Euler,

.. code-block:: text

   I(v[n+1]) + (Q(v[n+1]) - Q(v[n])) / h + C_load (v[n+1] - v[n]) / h = 0,

by Newton iteration with the Jacobian from the tables' slopes. A Newton update
moves no node by more than VDD/8, and Newton has converged when its last update
moves no node by more than 10 uV. The currents and charges kept are those of the
last evaluation. The charges of successive steps are differences of evaluated
charges, so the 10 uV a step may leave does not build up over a run.

The operating point before the ramp comes from the tables too. Backward-Euler
steps with the inputs held, from mid-supply and 1 ps long, each four times longer
than the last over 30 steps, carry the nodes close to their DC levels, and then
Newton solves DC itself. Plain Newton from mid-supply cycles between two levels
on a node that only leakage holds: at ff_n55C_1v95 the node between the nfets of
``sky130_fd_sc_hd__a21oi_1`` with A1 high and A2 and B1 low keeps a residual of
3.6 pA to 3.9 pA between 1.70 V and 1.95 V, and Newton's updates from those two
levels (+0.45 V and -1.92 V, each cut to VDD/8) send it back and forth for as
many iterations as it is given. The capacitance of the steps keeps it from
cycling, and it settles at 1.496 V. These figures come from one-off runs of
``solver.evaluate`` and ``solver.operating_point`` on that cell and vector on this
machine.

Every limit is a count:

.. list-table::
   :header-rows: 1

   * - limit
     - value
   * - steps across the input ramp, at least
     - 800
   * - largest node move in one step
     - VDD/200
   * - growth of the step from one step to the next
     - at most 2 times
   * - Newton iterations in one step
     - 25
   * - cuts of one step before the run fails
     - 12
   * - step attempts of one batch, cut ones included
     - 20000
   * - steps towards the operating point, and Newton iterations after them
     - 30 and 100

A step that fails Newton is cut to a quarter, and one that moves a node too far
is cut in proportion. The next step starts from a linear prediction along the
last step. A run ends once its output has passed share 0.98 after the ramp has
ended, and then half the time from the ramp's start again, which is the stop
rule of the stored ngspice runs. A run that does not finish within its steps,
whose step is cut past its count, or whose node leaves a table fails with the
time and the reason, and the point is stored as a failure, exactly as a failed
ngspice point.

Backward Euler is of first order, so its error follows the step. The step counts
were chosen on the worst points of the first checks. With 50 steps across the
ramp and VDD/400 a step, the 20/20 delays of the slow-slew, heavy-load points
were 3.1 ps to 3.5 ps short of ngspice (``sg13g2_inv_4`` at typ_1p20V_25C,
751.8 ps and 438 fF: 16.55 ps against 19.84 ps), and they moved to ngspice's
value as the steps were shortened. Those figures come from runs of
``solver-check`` and of the solver alone on those points on this machine. With
the counts above, the worst value of any cell and corner in the ``make -j6
solver-reports`` run behind ``reports/solver/<kit>.md`` used 0.59 of the bound
(share 0.02 of ``sky130_fd_sc_hd__nand3_2`` at ff_n40C_1v95).

Batches
~~~~~~~

Every point of every arc of a cell is one run of one batch, and the batch is
advanced as NumPy arrays, one step index for all. Each run has its own time axis
and its own step. A run that has ended drops out of the batch, and the batch ends
with its last run. A test advances a fast and a slow run together and alone and
finds the same waveforms.

Check against ngspice
~~~~~~~~~~~~~~~~~~~~~

``python -m crossings solver-check --kit K --corner C`` runs every arc of every
cell of the specification at 13 points: 11 drawn at random in the logarithm of
slew and load across the cell's grid (seed 20261221), one in the last interval of
both axes, and the fastest-slew, lightest-load grid point, where the overshoot
past the rails is largest. Cells whose grid is not refined at the corner take
the starting grid of the refinement. The arcs come from the solver's own truth
table. The ngspice side is an ordinary characterisation of the same points, in
the survey and stored sessions of that cell alone, and its survey session first
runs the operating point of every input vector, so that the functions of both
engines are compared without a model load of their own. Delays are compared at
the kit's thresholds, at 20%/20% and at both mixed pairs, slews at the kit's slew
thresholds, and the crossing of every stored share (0.02 to 0.98) above the
point's dip band as a delay from the input's own threshold, so the tail of the
edge that playback will read is held too. The bound is the unseen-point bound of
the specification: every value within 5% of ngspice or 2 ps, whichever is larger.

A point that fails in either engine fails the cell. The shares compared are those
above the higher dip band of the two engines at that point, and the report lists
every point whose band left shares out. ``sky130_fd_sc_hd__clkbuf_8`` has such
points at every corner at 5 ps and 0.5 fF, where share 0.02 lies inside the band.
A function of
the solver that differs from ngspice's fails the cell, and a cell whose check stops
on an error gets an entry that names the error, so the other cells keep their
figures.

The record of each corner goes to ``build/solver/check/<kit>/<corner>.json``
(a record of some cells is named after them). It carries the seed, the counts, the
bound, the solver's limits and a solver hash over the solver module, its limits and
the checksums of the set's tables. ``python -m crossings solver-report --kit K``
writes ``reports/solver/<kit>.md`` from the records of every corner (``--corners``
names some of them, and the report is then named after them). A record is taken
only whole: every cell of the specification once each, today's seed, counts, bound
and limits, and a verdict and worst share of the bound that follow from its own
figures. A cell or corner that misses must stand on the pending list as
``crossings:solver:<cell>/<corner>/present`` with its error. The check exits 1
when a miss is not listed, and also when a row lists a cell and corner that now
meets the bound.

The wall times of both engines are measured on the same points, each in one
process. ngspice's cover its survey and stored sessions, each of which loads the
models, and the solver's exclude the loading of its tables, which the report gives
once per corner with the ``OMP_NUM_THREADS`` the check ran with (``make`` sets it
to 1, so NumPy runs on one core). The ratio is ngspice's time over the solver's.
``make solver/<kit>/<corner>`` sweeps and checks the corner's table set first when
its ``charge.json`` is missing.

Store
~~~~~

``python -m crossings characterise --engine solver --kit K --corner C`` fills
the store of each cell on its grid in the same layout as ngspice, marked with the
engine ``solver``, and writes its cell groups. It needs the corner's current check
record (or one of exactly the cells named), and only a cell that passed it is
simulated. A cell that missed is left out with a marker that gives the miss, and
the command exits 1 unless its ``crossings:solver`` row is listed. A cell whose
grid holds a failed point is left out as an ngspice cell is, under its ``liberty``
row. The solver's build folder is ``<build>/solver``: stores go under
``build/solver/store/``, groups under ``build/solver/cells/`` and libraries under
``build/solver/liberty/``. The committed library paths are never written, and an
assembly in the solver's folder never takes a committed group, because those are
ngspice's. The function of each output comes from the solver's own operating point
at every input vector, and the input capacitance from the charge that the input's
source delivers over the same 50 ps ramps as the ngspice runs. A cell group and a
library name the engine of their stores, and a library of both engines is refused.
The store records the hashes of an ngspice store, which ``liberty`` checks as it
does for ngspice, and the solver hash, which ``liberty`` and ``assemble`` in the
solver's folder compare with the tables in the folder above it.

Tests
~~~~~

``tests/test_solver.py`` runs on synthetic tables and needs no sweep. A linear
conductance discharging a capacitor must give V0 (1 + hG/C)^-n after n steps of
h, a constant current must give V0 - I t / C, a charge table Q = C V must give the
same waveform as a capacitor of that C, and a run of the solver's own step rule
must follow the backward-Euler product of its steps. A node driven off a table
and a step whose Newton count runs out each fail with their time.
``tests/tables/test_solver_cells.py`` needs the sample sets swept and checked,
so CI runs it after the sweeps with ``make check-tables``. It holds
``sky130_fd_sc_hd__inv_1`` at tt_025C_1v80 at 137 ps and 7.3 fF against a
``.measure`` deck written in the test, for both edges and at 50/50, 20/50, 50/20,
20/20, 20-80 and 10-90. It names a missing table and a table of another corner.
It runs ``solver-check`` on that cell, fills the solver's store of a 2 by 2 grid,
holds its input capacitance against the committed ngspice group, and finds a
solver store with another solver hash refused by ``liberty``.

Receiver curves and the current-source driver
---------------------------------------------

The mixed-threshold study reads a load pin's crossings from the driver's stored
waveforms. A load pin is no linear capacitor, because most of its Miller charge
flows after the load's output starts to move, and an RC net shields its driver.
The study therefore drives the net from a current source built from the
driver's stored waveforms and ends the net in the load pin's receiver charge
curve. Both are built from the project's own ngspice runs.

Receiver curves
~~~~~~~~~~~~~~~

``python -m crossings receiver --kit K --corner C`` measures, for every input pin
of every cell, each of its own edges and each side state that sensitises an arc,
the charge that flows into the pin along its transition. An ideal source ramps
the pin in 40 straight segments from 20 ps while the cell's output carries a
load and the other inputs are held. The receiver grid is 6 slews and 4 loads,
the values of the cell's own NLDM axes nearest to a geometric spread with both
ends kept, and one more slew of 1 ps below them, because a strong driver on a
light net gives its load pin a faster edge than any NLDM slew
(``sg13g2_inv_4`` into 0.8 fF gives 4.1 ps). Each run lasts 10 ns past the end of the ramp with a step of at most
20 ps, and the segment corners are breakpoints that ngspice never steps over.
The charge is the negated integral of the source current, counted along the
transition so that it rises for both edges. It is read when the ramp passes each
stored share and at the end of the run, which is level 1 of the curve. A run
fails unless the last tenth of its time adds at most 0.1% of the total, so the
curve's last value is the pin's settled charge over swing. With a 5 ps ramp
into ``sky130_fd_sc_hd__inv_1`` at tt_025C_1v80 about 20% of that charge arrives
after the ramp has ended.

``receiver_capacitance1`` is the charge up to the pin's input delay threshold over
that share of the swing, and ``receiver_capacitance2`` the rest over the rest.
Both are kept beside the curve for every grid point. They are not yet written
into the Liberty files.

The same command runs, for every arc of the cell and every slew of its NLDM
grid, the output with no external load. These unloaded runs are surveyed and
then stored with the store's own step rule, and they close the light side of the
current source. It also measures the own capacitance of each arc's output. The
inputs are held at the arc's end state, and a source behind 1 mohm ramps the
output from its start rail to its end rail in 2 ps and in 6 ps. The charge of
each ramp is the own capacitance times VDD less the driver's mean current times
the duration, so the two ramps give both. The source hangs on the output
through 1 Tohm in every other run of the session. Everything goes into
``build/store/<kit>/<corner>/<cell>.receiver.npz`` with the hashes of the decks,
settings, kit entries, grid, PDK files and modules that made it. The file does
not depend on the cell's store, so CI can measure the pins of a cell that it
does not characterise. A curve is read bilinearly in the log of the pin's slew
and of the cell's output load, and a point outside the receiver grid fails. The
charge follows the logs far more closely than the axes themselves: at level 0.8
of ``sky130_fd_sc_hd__inv_1`` A at 159 ps and 1.4 fF a linear reading gave 2.4%
more charge than a direct ngspice run.

Current source
~~~~~~~~~~~~~~

At the chain's input slew the driver's stored crossings, and its unloaded
crossings, are taken linearly between the two neighbouring grid slews. Each
stored load C then gives a trajectory, the time against the share by monotone
cubic through the shares above the highest dip band, and the driver's current
(C + C_own) dv/dt along it, where C_own is the output's own capacitance. The
unloaded trajectory carries C_own dv/dt. The net carries C_own at the driver
pin. Without it, the current between two trajectories is that of a pin that moves
as fast as on them, and a pin shielded by a pi net moves slower. On the
clkbuf_8 pi case of review case R5-1 with a falling net, the driver pin then ran
1.5 to 7.7 ps late over shares 0.6 to 0.95 and the 20%-to-50% net delay missed
by 2.88 ps against 26.28 ps. With C_own (3.15 fF for that arc) the case passes.

.. list-table::
   :header-rows: 1

   * - region
     - current
   * - from the lowest used share (0.02 unless a dip band is higher) to 0.98
     - linear in time between the two trajectories that reach the level just
       before and just after the point
   * - below the lowest used share
     - a current of time alone, the slope of a delivered charge that is
       (C + C_own) times that share when the trajectory of load C reaches it
       (C is 0 for the unloaded one), by monotone cubic in time, and 0 where
       the unloaded trajectory's slope there, drawn back, meets the start rail
   * - above 0.98
     - a conductance G(t)(1 - v), where G is each load's current at 0.98 over
       0.02, linear in time between the loads and held beyond the lightest and
       the heaviest
   * - later than the heaviest trajectory, or earlier than the unloaded one by
       more than 0.05 ps
     - none: the point fails with its time, level and the neighbouring
       trajectories' times

The band rule holds the band below 0.02 exactly on a lumped net of any of the
stored loads. It matters at the start of a pi net, where the driver sees its
near capacitor alone (0.3 fF against a first grid load of 0.5 fF in review case
R5-2). The conductance lets a pi net's driver pin pass 0.98 while its far node
catches up (review case R5-1).

Net and rounds
~~~~~~~~~~~~~~

On a lumped net the pin solves d/dt [(C_net + C_own) v + q(v)] = I(t, v), and on
a pi net (C_near + C_own) dVd/dt = I(t, Vd) - (Vd - Vl)/R and
d/dt [C_far Vl + q(Vl)] = (Vd - Vl)/R,
where q is the receiver charge, linear between its levels. The equations are
integrated with Gear's second-order formula and Newton iteration at a fixed step,
the 10-90 time of the trajectory at the lightest load that the driver sees (the
whole net on a lumped net, the near capacitor on a pi net) over 200. The
integration fails past 100000 steps. The receiver curve is read at the load pin's
table slew of the round before, three rounds in all, the first at the slew of
the plain read-out below. The driver pin's and the load pin's last crossing of
every stored share are then read from the solution.

``python -m crossings predict --case NAME`` prints a review case predicted three
ways beside a full ngspice run of the same chain. ``curve`` is the method above.
``two-value`` uses the same source into only the two Liberty capacitances, as a
charge that is linear on each side of the delay threshold. ``plain`` reads the
stored waveform out at the net plus the pin's charge over swing, with the load
pin taken as the driver pin even on a pi net. Chains run in ngspice one session
a driver, load and pair of net pins, with ``alter`` between runs
(``decks/chain.sp``). A session that holds a pi net is wired as one, and its
lumped chains run with 1 ohm between the pins and no far capacitor, a few
femtoseconds with the load pin's charge. Each chain's step is the fastest
predicted edge over 40, among the driver pin, the load pin and the load output
read out of the load cell's store, and the run lasts twice the time to the
predicted end of the last of them plus 0.3 ns.

Review cases and report
~~~~~~~~~~~~~~~~~~~~~~~

The chains of the design review's cases R4-2, R5-1, R5-2 and R5-4 are committed
in ``tests/cases/receiver_cases.toml`` with the crossings of their full ngspice
runs, written by ``python -m crossings predict --all --write``. Where the review
names no edge both input edges are run, and where it names no output load the
load is 1 fF. A test holds the curve prediction of each case within 5% or 2 ps
of its committed figures. With the code that wrote the file, every figure of
eight of the nine cases lies inside. The rising Miller case of R5-4 (inv_1 at
5 ps through 0.5 fF, 2 kohm and 0.5 fF into nand3_2 A) reaches 80% of VDD at
the load pin 4.75 ps early against 4.58 ps allowed, and its 20-80 time is 4.63 ps
short against 3.33 ps. The charge curve, measured with a straight ramp, places
the Miller charge otherwise than the net's RC tail does, which is the review's
case for a source-resistance index of the curve. That index is not built, and
the case stands in the test as a listed miss.

``python -m crossings receiver-report --kit K`` (``make receiver-report``) draws
12 chains for every ordered pair of the kit's cells and both net kinds at each
sample corner, predicts each by the three methods and runs it in ngspice, and
writes ``reports/receiver/<kit>.md``. The figures are the load pin's 20%, 50%
and 80% crossings, its 20-80 time and the 20%-to-50% and 50%-to-20% net delays
from the driver pin. A figure misses where its error passes 5% of its span or
2 ps, whichever is larger. The span of a crossing runs from the driver input's
50% point, and that of a slew or a net delay is the figure itself.

The chains are drawn with seed 20261221 folded with the kit, corner, pair and net
kind. The driver switches on its first input and the input edges alternate. The
load pin is drawn once for each pair, the same for both net kinds, because the
chains of one session share their net pins, and side states are drawn for each
chain. Slews are
log-uniform inside the driver's grid and never within 0.5% of a grid line. A
lumped net lies between the first grid load and half the heaviest, a pi net's
two capacitors each between half the first load and a quarter of the heaviest,
with 100 ohm to 2 kohm between them, and the output load lies inside the load
cell's grid. The first chain of each pair and net kind lies in the top fifth of
the slew range and has a net of at most twice the first grid load.

Parts not built yet
-------------------

These parts stand on the pending list. The rules below were found in the second
review of the plan and must hold when each part is built.

.. list-table::
   :header-rows: 1

   * - part
     - rule
   * - mixed-threshold study and playback
     - On an RC net the stored driver waveform drives the net, and the
       load-threshold crossing, the load's input slew and the playback waveform
       are all taken at the load pin.
   * - mapping and timed paths
     - A 2-input NAND is mapped onto ``sky130_fd_sc_hd__nand3_2`` with its unused
       input tied to constant 1 in the techmap and to VPWR in the path deck. A
       signal is never put on two pins, because the characterised arcs switch one
       input at a time.

       Whole timed paths are not compared with ngspice yet, and the written
       libraries already miss the 10% path bound on short paths where a cell
       with a fast input edge drives several real input pins: each pin
       capacitance counts Miller charge that flows after the driving cell's 50%
       point, so OpenSTA's delay of that cell comes out too long, which is
       optimistic for hold checks.
