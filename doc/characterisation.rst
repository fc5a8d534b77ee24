.. ----------------------------------------------------------------------------
.. characterisation.rst  Characterisation method of the pomx_core cells
.. ----------------------------------------------------------------------------

=============================
pomx_core characterisation
=============================

The Liberty files of pomx_core are written from ngspice runs on the netlists
that ``signoff extract`` takes from the layout. ``make char`` runs
``python -m poise characterise`` (poise/characterise), which writes one result
file per cell and corner to build/char/CELL.CORNER.json, and ``make liberty``
renders the Liberty files from those results (poise/views/liberty.py), so a
fault in the Liberty text needs no new simulation. pomx_inv_2, pomx_buf_16
and pomx_dfbbp_1 are characterised. pomx_tap and pomx_fill_1 have no
inputs or outputs, and their Liberty entries hold the area and the supply
pins only.

1. Corners and tables
=====================

The corners carry the kit's names, so the Liberty files end as the kit's do
and the kit's tables can be set beside them. They are listed below.

======  =======  ======  ===========  ==================================
Corner  Supply   Temp.   Models       Liberty file
======  =======  ======  ===========  ==================================
tt      1.80 V   25 C    tt section   lib/pomx_core__tt_025C_1v80.lib
ss      1.60 V   100 C   ss section   lib/pomx_core__ss_100C_1v60.lib
======  =======  ======  ===========  ==================================

Every delay, slew and output energy table has the five by five grid below.
The load is placed on every output of the cell and scales with its drive,
so pomx_buf_16 is loaded with 8 fF to 1.92 pF.

===================  ==========================================
Index                Values
===================  ==========================================
Input transition     0.01, 0.05, 0.15, 0.5, 1.5 ns
Output load          0.5, 5, 20, 50, 120 fF, times the drive
===================  ==========================================

The thresholds are the kit's. Delay runs from the input at half the supply
to the output at half the supply, and slew is the 20% to 80% time. Every
input is a straight ramp whose 20% to 80% time is the table transition, so
the full ramp is the transition divided by 0.6. Inputs that only set a side
state, and the steps that load a flop's stored bit, have a 0.05 ns
transition. The largest transition and load of the grid are the Liberty's
max_transition and max_capacitance.

2. Netlists and models
======================

Each cell is simulated from build/extracted/CELL.spice, the netlist that
``signoff extract signoff/pomx_core.toml`` (``make extract``) writes from
the GDS. The ports of its .subckt line must equal the cell's ports, and a
missing netlist stops the run with its name. The decks load the kit's
combined library (sky130A/libs.tech/combined/sky130.lib.spice) at the
corner's section and set the corner's temperature. The kit's ngspice
initialisation file is copied beside every deck as .spiceinit, so every run
has ngbehavior=hsa and ng_nomodcheck set.

3. Decks and measurements
=========================

A unit is one transient of one cell at one grid point and side state. A deck
holds one cell at one corner, or a part of its units, with the cell placed
once, a supply source, one piecewise-linear source per input and one
capacitor per output. Its single .control block runs the units in turn.
Each unit alters the input sources to its own points and the output
capacitors to its own load, runs one ``tran`` with its time-step cap, makes
its ``meas`` measurements and prints each figure on a line of the form
``poise UNIT KEY VALUE``. The deck ends with ``poise end N``, the number of
units. Every deck sets ``num_threads=1``.

The measurements of a unit are listed below.

==========  ===================================================================
Kind        Measurement
==========  ===================================================================
delay       related pin to output, both at half the supply, the first
            crossings after the edge starts
slew        20% to 80% (or 80% to 20%) of the output, first crossings after
            the edge starts
level       output voltage at the start of the edge and when its window closes
energy      integral of the supply current over the window
current     mean supply current over the last 50 ps of the window
charge      integral of the related pin's source current over the window
==========  ===================================================================

The parser (poise/characterise/measure.py) reads only the lines that start
with ``poise``. It fails on a garbled line, on a unit or key that was not
asked for, on a figure printed twice, on an empty value (a measurement that
ngspice could not make), on a value that is not a finite number, on a
missing figure and on a missing or miscounted end line. A non-zero exit of
ngspice fails the deck before it is read.

4. Windows and time step
========================

Each measured edge has a window that starts with the edge and holds the
ramp, the cell's own latency and a settle time that grows with the load. The
settle time uses the load at drive 1, because a larger drive carries a
proportionally larger load. The window terms are given below.

=========================================  =====================
Term                                       Value
=========================================  =====================
Latency, pomx_inv_2 and pomx_buf_16        0.4 ns
Latency, pomx_dfbbp_1                      1.2 ns
Settle time                                0.04 ns per fF
Window of a flop input energy edge         ramp and 1.2 ns
Quiet time before the first edge           0.1 ns
Quiet time after a stored bit is loaded    1.0 ns
Run past the last window                   0.05 ns
=========================================  =====================

Before an edge, each output must be within 10% of the supply of its
expected level. When the window closes, it must be within 2% of its new
rail. A point that has not settled stops the characterisation with the
cell, unit, edge, output and voltage, so no result file is written.

The ``tran`` step is the time-step cap of the unit and is set by its load
column. Light loads give the fastest output edges and get the smallest cap.
The caps are checked by the study in study/steps, which runs named units of
the three cells at tt with caps of 20, 10, 5, 3 and 1 ps against a reference
with a 0.5 ps cap, ``reltol=1e-4`` and ``trtol=1``.

For pomx_inv_2 and pomx_buf_16 the units are the edge of 0.01 ns at every load
column, the edge of 0.05 ns at the lightest load and the point of 1.5 ns at
the heaviest. For pomx_dfbbp_1 they are CLK at 0.01 ns with the lightest and
the middle load and at 1.5 ns with the heaviest, and SET_B and RESET_B at 0.01
ns and the lightest load, SET_B with CLK high, D low and Q low, and RESET_B
with CLK low, D high and Q high.

The figures below come from ``make -C study/steps`` of 2026-12-20 at commit
bd9a2bd with local changes (the characteriser and this study among them), on 8
cores with two ngspice processes of one thread, and are read from
build/steps/report.txt. The loads are given at drive 1, and each error is the
largest over the delays or the slews of that load column.

===========  ======  ===============  ===============  ===============
Load column  Cap     Delay error      Slew error       Slew error at
                     at the cap       at the cap       a 20 ps cap
===========  ======  ===============  ===============  ===============
0.5 fF       3 ps    0.05 ps          0.21 ps          8.69 ps
5 fF         5 ps    0.22 ps          0.19 ps          4.15 ps
20 fF        10 ps   0.67 ps          0.34 ps          1.28 ps
50 fF        20 ps   0.44 ps          0.39 ps          0.39 ps
120 fF       20 ps   1.28 ps          0.24 ps          0.24 ps
===========  ======  ===============  ===============  ===============

A single 20 ps cap puts the 16 ps falling slew of pomx_buf_16 at the lightest
load 8.7 ps high. The largest delay error at the chosen caps is 1.28 ps on a
delay of 1.27 ns, CLK to Q falling of pomx_dfbbp_1 at 1.5 ns and 120 fF. The
deck of five pomx_dfbbp_1 units took 9.7 s with a 20 ps cap, 14.4 s with 3 ps
and 37.8 s for the reference, loading the models included. Other ngspice runs
shared the machine during the study, so these times compare the caps only
roughly.

5. Side states and energy
=========================

A logic cell's input is toggled up and then down in one unit, in every state
of its other inputs in which the edge moves the output.

The CLK arc of pomx_dfbbp_1 has no side state. SET_B and RESET_B are high, Q
rises at the first CLK edge with D high, and Q falls at the second with D low.
An asserting edge of SET_B or RESET_B is run in every state of CLK, D, the
other asynchronous input and the stored bit in which it moves the output. The
stored bit is loaded by holding RESET_B (for a 0) or SET_B (for a 1) low from
time 0 and releasing it at 0.1 ns.

An arc that several side states make is run in every state at five points
of its table only: the four corners (input transitions 0.01 and 1.5 ns, loads
0.5 and 120 fF times the drive) and the middle point (0.15 ns, 20 fF times the
drive). The state of the greatest sum of delays over the four corners is
chosen, and the other 20 points are run in that state alone. A sum within
0.1 ps of the greatest counts as a tie, and the lowest state index among the
tied is chosen. The result file records each choice, its rule and every
state's delays. The middle point, run in every state, is the second reading
of the choice, and doc/reports/characterisation_run.rst gives for each arc
the chosen state, its delay there, the slowest state's delay and the spread
between the states. A state whose edge is missing or whose outputs do not
reach their levels at one of these points stops the run with the arc's and
the state's names. The two arcs of one asynchronous input (to Q and to Q_N)
share their units, so a pin runs the whole table in the states chosen for
either output, and the slower of them is kept wherever both ran.

At each grid point and output edge, the side state of the greatest delay
among those run there is kept, and its slew and energy go into the tables
with it. The result file records the kept state of every point. signoff's
arcs check judges the Liberty that results, so a state chosen wrongly shows
there.

The internal energy of an edge is the supply energy of its window, less the
static power (the supply times the mean current of the last 50 ps of the
window) over the window's length, and less 0.5 C V\ :sup:`2` for each output
that switches. Outputs that switch together, such as Q and Q_N at a CLK edge,
share the remainder equally.

The flop's input energies come from units in which no output moves. They
are taken at every transition of the grid with 0.5 fF times the drive on
each output, and both outputs must hold their levels. The edges used are
given below.

===========  ==================================================================
Pin          Edges
===========  ==================================================================
CLK          mean of two edges, with D equal to Q, at both stored bits
D            with CLK low and with CLK high, as two when states (!CLK and CLK)
SET_B        low and back high with D high, the flop already set
RESET_B      low and back high with D low, the flop already reset
===========  ==================================================================

D agrees with the forced state at each SET_B and RESET_B edge, because with
CLK low an asserted input opposed by D holds the master keeper against T1
and the energy would include the fight current.

6. Pin capacitance and leakage
==============================

The capacitance of an input is the charge that its source delivers over the
window of an edge, divided by the supply. The rising and falling values are
taken at the 0.15 ns transition, and the Liberty capacitance is their mean.
A logic cell's capacitance comes from its first side state at 20 fF times
the drive. The flop's comes from the first rising and falling edge of each
pin in its input energy units, at 0.5 fF times the drive, where the load
does not enter because no output moves. A charge against the edge fails the
cell.

Leakage is one DC operating point per corner for all cells together. Each
state is an instance of its own, on its own supply source, with its inputs
tied to the supply or to ground. A logic cell has one state per input vector.
The flop has every vector of CLK, D, SET_B and RESET_B, with both stored bits
where neither asynchronous input is asserted, which gives 20 states. Its latch
nodes ma, mb and sa get node guesses at the state's levels, so the solver
settles in the named bit. Each output must be within 10% of the supply of the
level the state names, or the cell fails. Three of the states have CLK low
and T1 writing ma against the master keeper: SET_B asserted alone with D low,
and RESET_B asserted with D high, with SET_B high or low. The Liberty gives
each state with its when condition, and the cell figure is the mean of all
the states, as the kit's Liberty does.

7. Pool, results and views
==========================

``make char`` runs as many ngspice processes at once as the machine has
cores (``--jobs``), each with one thread, in its own folder under
build/char/runs. One transient deck is planned per cell and corner, and one
leakage deck per corner. The cost of a deck is estimated as 9 s for loading
the models, 1 s more, and 35 ms per simulated ns for a cell of 40 devices,
scaled by the number of device lines in the cell's netlist. The largest
deck is split into two of about equal simulated time while it costs at least
two model loads and the estimated run does not grow by more than 0.5 s. The
estimate gives each deck, largest first, to the least loaded process. The
decks are planned for 8 processes whatever the number of cores, because a
unit's figures can move with the units that share its deck: one energy of
pomx_dfbbp_1 moved by 2% between a plan for 6 processes and one for 8, which
the rebuilt check of the Liberty caught.

The units that wait for a side-state choice (section 5) are left out of the
plan. When the last first deck of a cell and corner is done, the states are
chosen and the waiting units of the chosen states run in one deck for each
toggled pin (each arc of a logic cell). The first decks of such cells are
started before the others, so these decks can run beside the long
constraint decks.

Each result file holds the corner, the drive, the grid, the delay, slew,
energy and side-state tables of every arc, the pin capacitances and input
energies, the leakage states, and the number of units, decks and ngspice
seconds. The Liberty writer checks that every file holds its own cell and
corner on the grid above.

The path delays of the Verilog specify blocks are read from the committed tt
Liberty at 0.15 ns and 20 fF times the drive, a grid point of every table.
A combinational arc gives its rise and fall delays, a CLK arc gives the
delays of Q or Q_N rising and falling, and a SET_B or RESET_B arc gives its
one edge.

8. Run time
===========

One transient of pomx_dfbbp_1 was timed as the difference between a deck of
21 copies of a unit and a deck of one, which also gives the time to load the
models. The figures are from ``.venv/bin/python`` runs of
poise.characterise.deck on 2026-12-20 at commit bd9a2bd with local changes,
one ngspice thread each, on a machine of 8 cores with no other run.

===================================  ===========  =========  =========
Unit                                 Window       tt         ss
===================================  ===========  =========  =========
CLK, 0.15 ns, 20 fF (two CLK edges)  6.85 ns      0.30 s     0.51 s
SET_B asserted, 0.15 ns, 20 fF       3.40 ns      0.13 s     0.18 s
Loading the models, per process                   6 to 8 s   8 to 9 s
===================================  ===========  =========  =========

The characterisation stage of two ``.ci/run`` runs on fresh clones, each
limited to two cores by ``taskset -c 0,1`` with no other run on the machine,
is compared below per corner. The run at f0fc5a4 ran every side state at every
table point and started each search 50 ps beyond its neighbours. The run at
88f8905 chose the side states on the subset points (section 5), started the
searches from the additive guesses on the 1 ps grid and placed the searched
edges a fixed gap after the start state (section 10). The ngspice seconds
include loading the models once per deck. doc/reports/characterisation_run.rst
holds the same figures for every cell and the side states that were chosen.

=================================  ==============  ==============
pomx_dfbbp_1, tt and ss            f0fc5a4         88f8905
=================================  ==============  ==============
delay transients a corner          430             190
transient seconds, tt and ss       162 s, 162 s    128 s, 124 s
search tries a corner              884, 936        653, 698
reference runs a corner            54              54
search seconds, tt and ss          399 s, 423 s    280 s, 314 s
characterisation stage, 2 cores    613 s           470 s
=================================  ==============  ==============

Each search took 11.6 and 12.3 tries on average before and 8.6 and 9.2 after.
A try now simulates 27% to 37% less time, but its ngspice time, the model
loads of the nine decks aside, fell only from 0.35 s to 0.29 s at tt, because
the quiet lead that was cut takes few iterations a step. The transients of the asynchronous
edges fell from 400 to 160 a corner, but their decks also hold the 25 clock
units and the five pin units, which take the longest windows, and the models
are loaded once per deck. The timing figures of the Liberty files moved by at
most 2.5 ps (the hold of D rising at 1.5 ns and 1.5 ns at ss), inside the
arcs check's 5% or 2 ps, and ``signoff run signoff/pomx_core.toml`` passed
the arcs check on them (142 of 142). The internal power of the asynchronous
arcs moved more at 31 table points, because it now comes from one chosen
side state where it came from the slowest state at each point (pending row
miss:liberty:side_state_energy).

The whole library of architecture section 2 is projected from these measured
stages in the README's budget table by poise/study/budget.py. Its
characterisation stays the largest stage after the changes, because each flop
of another drive repeats the searches of pomx_dfbbp_1.

9. Hand calculation
===================

One delay point of pomx_inv_2 is held against a hand calculation by
tests/test_hand_delay.py, at tt, 0.01 ns and 0.24 pF. The capacitance at Y is
the load, the extracted wiring on Y (0.313 fF to the rails, and the 0.122 fF
A to Y capacitor counted twice), the gate-drain overlap of both devices
counted twice (0.847 fF, from cgdo) and the drain junctions averaged by
charge over the swing (from cjd, cjswd and cjswgd with their grading and
built-in potentials). Both fingers of each device are summed, taking the
area and perimeter of the side on Y. The device currents come from a DC
sweep of the extracted transistors in ngspice, and each is averaged over the
swing from the rail to half the supply as the swing over the integral of
dV/I. The figures are listed below.

=================  ==================  ==================
Figure             Y falling (nfet)    Y rising (pfet)
=================  ==================  ==================
Capacitance        242.338 fF          242.304 fF
Current at 1.8 V   0.5923 mA           0.3659 mA
Current at 0.9 V   0.5260 mA           0.2856 mA
Average current    0.5605 mA           0.3271 mA
C x 0.9 V / I      0.3891 ns           0.6666 ns
Liberty            0.3965 ns           0.6760 ns
=================  ==================  ==================

The test requires each hand delay within 10% of its own Liberty value and
outside 10% of the other edge's, so a factor of 2 or exchanged edges fail.
The figures are from ``.venv/bin/python -m pytest -q -s
tests/test_hand_delay.py`` of 2026-12-21 on pomx_inv_2 in three sites (commit
3771a33 with the three-site inverter applied), on 8 cores.

10. Constraint arcs
===================

Setup and hold of D (rising and falling), recovery and removal of SET_B and
RESET_B are searched on 3 by 3 tables of constrained and CLK transition
(0.01, 0.15 and 1.5 ns), and the shortest pulses of CLK high and low and of
SET_B and RESET_B low as one figure each. A constraint is measured from the
related pin at half the supply to the constrained pin at half the supply, as
Liberty defines it, and a pulse between its two half-supply points. Each
value is the least that meets its criterion, found by bisection to 1 ps.

The criterion of each arc is given below.

===================  ==============================================================
Arc                  Criterion
===================  ==============================================================
setup, hold          CLK to Q within 10% of its value with D far from the edge, and
                     Q and Q_N within 10% of their rails at the end of the window.
                     Setup must capture the new D, hold the old one.
recovery             The same, with SET_B (or RESET_B) released before CLK and D
                     opposing the forced state, so Q must take D.
removal              SET_B (or RESET_B) released after CLK rises, D opposing the
                     forced state. Q and Q_N must stay on their forced sides from
                     the release until CLK falls 3 ns after it rose, and be within
                     10% of their rails there.
SET_B, RESET_B low   The same kept-state test, for a pulse applied 0.5 ns after CLK
                     rises, with CLK falling 1 ns after the release.
CLK high, CLK low    The flop must capture a D that opposes Q and hold it: Q and Q_N
                     within 10% of their rails 2.5 ns after the pulse.
===================  ==============================================================

The 10% clock-to-Q pushout is kept for setup, hold and recovery, because
signoff's arcs check, which runs each of these at one grid point at its
value and 30% short of it, passed all eight arcs at both corners with it
(``signoff run signoff/pomx_core.toml --only liberty,arcs``, 142 of 142
items). The failure boundary would lie closer to the edge and leave no
room for the check's shortened run to be disturbed. Removal and the
asynchronous pulses cannot use a pushout, because a correct release makes no
Q edge, and while CLK is high the master is forced only through its keeper.
A release that comes before the keeper has flipped ma lets the master's old
value through T3, so they use the kept-state test. Recovery comes out
negative, because D is still captured when SET_B or RESET_B is released
shortly after CLK rises, until the keeper has flipped ma. The window between
the recovery and the removal is the span in which a release may lose the
forced state and the capture alike.

Pulses are searched with edges of 0.01 ns, because a pulse can be no
shorter than its own two ramps, 0.5 ns at the middle transition of 0.15 ns.
signoff's arcs check does not simulate min_pulse_width, so ``make
constraint-check`` runs every pulse of both corners at its width and 30%
shorter, reading Q and Q_N from the written waveforms. Every pulse works at
its width and fails shorter.

Each table is one deck, whose searches run in an order in which each point
follows a solved neighbour (a snake through the table). Offsets are whole
picoseconds, so every search ends on the least passing offset of a 1 ps grid
whatever its first bracket. The first search of a table brackets -0.25 to
0.75 ns (a pulse from its two ramps to 1 ns). Four later points have a
solved neighbour above or below, one beside and the point on their diagonal,
and start 8 ps either side of the additive guess (above plus beside less the
diagonal). The others start 32 ps beyond the least and the greatest of their
solved neighbours. A bracket end that gives the wrong result is moved out by
the width, which then doubles, at most eight times, and the try that was
wrong becomes the other end. A bracket that still does not hold stops the
search with the search's name, as does a bracket that would pass the
shortest offset that the edges allow. Every search prints its count of
tries, and the result file holds them. Each try prints its offset, its figures and its decision,
and the reader replays the whole search from the figures with the same
rules, so a decision or a bracket that the deck got wrong fails the run. A
measurement that ngspice cannot make, such as a Q that never crosses half
the supply, reads as a failed try and never as a zero.

One setup point (D rising, 0.15 and 0.15 ns) and one removal point (SET_B,
0.15 and 0.15 ns) are found again at tt by a plain sweep of the data or
release time in steps of 5 ps on a grid of whole steps, with Q read from the
written waveforms by poise/characterise/sweepread.py (``make
constraint-check``). On 2026-12-21, on the flop of 58 sites, the sweep gave
240.0 ps against the bisection's 237.7 ps for the setup, and 195.0 ps against
191.2 ps for the removal, each within the sweep's step.

11. The pomx_extra cells
========================

pomx_fill_4, pomx_conb_1, pomx_inv_8 and pomx_nand2_2 form the library
pomx_extra, whose Liberty files are lib/pomx_extra__tt_025C_1v80.lib and
lib/pomx_extra__ss_100C_1v60.lib. They are made by the same commands, grid,
thresholds and decks as pomx_core, and lib/pomx_extra.run names the run.

Each cell kind is characterised as listed below.

=============  ==========  ============================================  ============
Cell           Kind        Units and states                              Leakage
=============  ==========  ============================================  ============
pomx_fill_4    supply      none, the Liberty holds the area and the      none
                           supply pins only
pomx_conb_1    tie         none, it has no input and no timing arc       one state
pomx_inv_8     logic       A to Y, 25 units                              two states
pomx_nand2_2   logic       A to Y with B high, B to Y with A high, 25    four states
                           units each
=============  ==========  ============================================  ============

A logic cell with no input is a tie cell. Its outputs carry the functions
"1" and "0" and no timing group, which is how yosys (hilomap), OpenROAD
(repair_tie_fanout and its tie cell search) and OpenSTA recognise the
constant outputs. The cell must not be marked dont_use or dont_touch, and it
is neither. Its one leakage state has no when condition, so the Liberty
gives it as a leakage_power group without one, equal to the cell figure.
Both devices are on in that state and no path joins the rails, so the figure
(below 1e-7 nW) is the residue of the DC solution and moves between runs
with the other states of the deck. It is not a measured leakage.
Each output must show its level within 10% of the supply in that state, or
the cell fails. The max_capacitance of HI and LO is the largest load of the
grid at drive 1 (0.12 pF), although the cell is not loaded in any run.

A NAND2 input has one side state, the other input high, so the side-state
choice of section 5 does not run, and each arc's 25 units go into the
cell's first deck. The Liberty writer checks every result file against the
cell: its arcs, their timing type, sense and edges, its input pins and its
leakage states must be exactly the cell's, in the cell's order, so a result
that lost or exchanged an arc or a state stops the run with the cell's name.

``make char`` characterises them after the central cells, in a run of their
own on the netlists that ``signoff extract signoff/pomx_extra.toml`` writes,
so the decks of the central cells do not change with them. A run on
2026-12-21 took 20 s on four processes for both corners: 25 transients of
pomx_inv_8 in 10 s of ngspice, 50 of pomx_nand2_2 in 10 to 11 s and one
leakage deck of seven states in about 10 s, at each corner.

The kit's cells use the high-Vt pfet (sky130_fd_pr__pfet_01v8_hvt), and the
library's cells the standard one. A second run at tt, on copies of the
extracted netlists of pomx_inv_8 and pomx_nand2_2 with every pfet changed
to the high-Vt device (``--netlists`` and ``--out`` naming the copies), gives
the part of each figure that the threshold causes. It is compared below at
the middle point of the tables, 0.15 ns and 20 fF times the drive.

===============================  ==========  ==========  ==========
Figure at tt                     Standard    High-Vt     Kit
===============================  ==========  ==========  ==========
pomx_inv_8 A to Y rise delay     179.4 ps    229.3 ps    245.6 ps
pomx_inv_8 rising edge energy    309.5 fJ    306.8 fJ    308.4 fJ
pomx_inv_8 leakage               1.348 nW    0.0188 nW   0.00605 nW
pomx_nand2_2 B to Y rise delay   190.1 ps    244.0 ps    233.3 ps
pomx_nand2_2 B to Y rise energy  84.5 fJ     83.9 fJ     75.9 fJ
pomx_nand2_2 leakage             0.339 nW    0.0068 nW   0.00246 nW
===============================  ==========  ==========  ==========

The threshold gives the leakage and most of the rising delay, and hardly
moves the energy of the NAND2. The kit comparison of these cells, with the
cause of every figure behind the kit, is in doc/reports/kit_comparison.rst, sections 4 and 5
(``make kit-comparison``).
