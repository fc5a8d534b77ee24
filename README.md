# poise-register

poise-register is a SKY130 standard-cell library with the prefix `pomx_`,
made by the Python generator `poise`. Its main cells are positive-edge
master-slave D flip-flops with low-active asynchronous SET_B and RESET_B in
several output drives, drawn on a 16-track row of 5.44 um (site `pomx_tall`,
0.46 x 5.44 um). The tap, fill, tie, inverter, NAND2 and buffer cells make it
usable in a routed block. Every cell ships CDL, LEF, Verilog and Liberty from
the project's own ngspice runs, and a datasheet.

## 1. Cells

The table below gives the state of each cell under `signoff run
signoff/pomx_core.toml` (the central cells) and `signoff run
signoff/pomx_extra.toml` (the others). Every part not built yet stands as a
row in `signoff/pending`.

| Cell         | Function                          | Width um | State                                          |
|--------------|-----------------------------------|----------|------------------------------------------------|
| pomx_tap     | VPWR well tie, VGND substrate tie | 0.46     | drc, abutment, lvs, pex, lef, liberty pass     |
| pomx_fill_1  | fill of one site                  | 0.46     | drc, abutment, lvs, pex, lef, liberty pass     |
| pomx_inv_2   | Y = !A                            | 1.38     | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs pass |
| pomx_buf_16  | X = A                             | 6.44     | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs pass |
| pomx_fill_4  | fill of four sites                | 1.84     | drc, abutment, lvs, pex, lef, liberty pass (pomx_extra); in counter16_core's fills |
| pomx_conb_1  | HI = 1, LO = 0                    | 1.38     | drc, abutment, lvs, pex, lef, original, logic, liberty pass (pomx_extra); the block flow's tie cell |
| pomx_inv_8   | Y = !A                            | 2.30     | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs pass (pomx_extra) |
| pomx_nand2_2 | Y = !(A&B)                        | 1.84     | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs pass (pomx_extra) |
| pomx_dfbbp_1 | flip-flop with SET_B and RESET_B  | 24.38    | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs pass, setup, hold, recovery and removal included; truth_table and divide_by_two pass at five corners; write_margin and hold_margin pass at 20 points |

The logic cells and the flop are generated from their CDL. The placer groups
the devices into inverting stages, NAND stacks and pass gates, places them
on the 0.46 um columns with shared diffusion where the nets allow, and keeps
a strap-free column for each input pin. For the flop it routes up to eight
unit orders with both rows of a unit starting together, the netlist order
first, and then the first two orders with each row placed on its own, and
keeps the narrowest placement that the channel holds. In rows placed on their
own both rows keep the unit order, and a row shares a strip wherever its own
nets allow. An inverter keeps its N
and P gates on one line, a stack's rows take their own gate spans, so the
short P gates of the keeper need not stand under its 2 um nfet, and a pass
gate may be split: its nfet and pfet then share a column with the poly cut in
the channel, each gate contacted from its own row and the npc of both heads
drawn as one shape. A split column needs a channel of 1.25 um, the rule
file's second minimum. A gate between two signal strips inside its run can
only be contacted across the channel, so the other row may hold only a gate of
the same net there, and an arrangement that needs more tracks than the channel
holds at its finger counts is refused with its count. Neighbouring
units of unequal finger width share a strip with a step in the diffusion:
the wider band ends poly.7 past its gate, the two gates move 15 nm apart
within the licon.11 room so that the band stops poly.4 short of the other
gate, and a third step in a row is drawn as a break. Gate contacts of the
flop may also sit over their own gate, beside a supply strap or a stack
node, and neighbouring ones then take the two contact levels in turn. A
cell may ask for outer straps (`outer_straps = true`), and then rail straps
that begin or end its rows sit on the side columns, moved inboard of the
column grid until their diffusion keeps half of difftap.3 from the cell side.
The first input pin then shares column 0 and is drawn in the channel alone. A
pass gate's nfet and pfet take neighbouring columns, so no column needs a
split gate. The channel router puts the gate contacts above the N row, and
in the flop also below the P row, and joins the nets between the rows with
li1 columns and met1 trunks on the block's 0.34 um tracks. The channel is
made as tall as its tracks need, never below 1.15 um, and each row's finger
width follows from the room that the channel leaves. A NAND stack keeps its
series nfets as one finger each, and its parallel pfets take as many fingers
as the P row needs. pomx_inv_2 has outer straps and two fingers in
each row in three sites, pomx_buf_16 has fingers of 1.3 and 2.0 um, and
pomx_dfbbp_1 has its rows placed on their own in 53 sites, with a channel of
3.25 um and six tracks. A cell of stacks and pass gates is written after its
search into build/placements and read back, placed and routed again, by any
later build whose CDL, rules and placing code are unchanged. The flop's device
sizes and their reasons are in doc/sizing.rst. Its truth, divide-by-two and
clock-to-Q benches, with their results beside sky130_fd_sc_hd__dfbbp_1, are in
doc/benches.rst.

counter16_core, a 16-bit Johnson counter of pomx_dfbbp_1 with its clock,
SET_B and RESET_B fanned out by pomx_buf_16 and its ports buffered by
pomx_inv_2, is placed and routed on the pomx_tall row by
OpenROAD-flow-scripts and passes `signoff`'s routed check (DRC and LVS of the
block's GDS). A gate-level simulation of the routed netlist with the cells'
Verilog models clears, counts, sets and forces the counter. Its cells, area,
slack and flow time are in doc/reports/counter16_core.rst.

The flop's write and hold margins are bisected to 1 mV on the extracted
netlist, with a DC source in series in the split net dn (at T1) or sf (at
T4), at the five corners, 1.60 and 1.95 V and -40 and 100 C. The worst are
253.5 mV writing a 1 at ss, 1.60 V, -40 C, against the bound of 100 mV, and
581.2 mV holding a 0 at sf, 1.60 V, -40 C, against 150 mV.
doc/reports/margins.rst tables every point, names the devices that set each
margin and gives the keeper sweep behind the fault keeper_pullup_wide.

The Liberty files lib/pomx_core__tt_025C_1v80.lib and
lib/pomx_core__ss_100C_1v60.lib come from the project's own ngspice runs on the
netlists that `signoff extract` writes. They hold the delay, slew and energy
tables of every arc, the pin capacitances and the leakage of every state,
the master keeper's fight included. The flop's setup and hold of D,
recovery and removal of SET_B and RESET_B are searched on 3 by 3 tables by
bisection to 1 ps, each search seeded from its neighbour, and its shortest
CLK, SET_B and RESET_B pulses are given as min_pulse_width attributes. The
Verilog specify blocks take their delays and timing checks ($setuphold,
$recrem, $width) from the tt Liberty. The method and the criterion of each
arc are in doc/characterisation.rst.

pomx_inv_8 has four fingers of 1.3 and 2.0 um in five sites, and
pomx_nand2_2 one finger for each device in four, its series nfets and
parallel pfets at the kit cell's total widths. pomx_conb_1 drives HI from a
pfet whose gate is LO and LO from an nfet whose gate is HI, so no gate is tied
to a rail. Each logic cell's CDL is also simulated switch by switch in Icarus
Verilog against its Verilog model for every input vector
(tests/test_switchsim.py). tie_block (tests/cases/tie_block), whose cell
inputs are tied high and low, is routed by `make tie-block` with the tie
cell that the flow maps, and its routed check passes in
`signoff run signoff/pomx_extra.toml`.

The other cells (pomx_fill_4, pomx_conb_1, pomx_inv_8 and pomx_nand2_2) have
their own Liberty files, lib/pomx_extra__tt_025C_1v80.lib and
lib/pomx_extra__ss_100C_1v60.lib, made in the same way. pomx_conb_1 is the
tie cell. Its outputs HI and LO carry the functions "1" and "0" and no
timing arc, so the block flow maps constants to it. Their datasheets are in
doc/datasheets, and doc/reports/kit_comparison.rst (sections 4 and 5) sets them beside
their kit cells with the cause of every figure where they are behind.

The energy bench runs the extracted pomx_dfbbp_1 and sky130_fd_sc_hd__dfbbp_1
side by side, each on its own supply, dividing by two at 500 MHz and with the
clock alone. In the signoff run at 99c31a1 the flop drew 234.7 fJ a cycle
dividing and 55.6 fJ with the clock alone at tt, against the kit flop's 168.4
and 43.3 fJ. A second reading, the switched capacitance of the extracted nets
over their counted transitions, lies 6.3% from the first at tt
(doc/reports/pomx_core_values.csv, method in doc/benches.rst). Every central
cell has a datasheet in
doc/datasheets, rendered by `make datasheets` from the committed Liberty, the
cell parameters and the committed reports beside the kit's Liberty, and
doc/reports/kit_comparison.rst sets the central cells beside their kit cells
with the cause of every figure where the library is behind.

## 2. Commands

Two commands cover the project on a fresh machine. Both create the virtual
environment `.venv` with gdstk, numpy, jinja2, liberty-parser, matplotlib
and pytest and install the package into it.

| Command      | Does                                                                 |
|--------------|----------------------------------------------------------------------|
| `make`       | builds every cell's GDS into `build/gds` and its views into `build/views`, characterises and writes Liberty into `build/lib`, and routes counter16_core |
| `make check` | builds, characterises, routes counter16_core and simulates its netlist, runs pytest and runs `signoff run signoff/pomx_core.toml`, timing each stage |
| `make update`| copies the built Liberty, CDL, LEF and Verilog over the committed ones |
| `make layout`| writes GDS and LEF alone, for faults that break LVS                  |
| `make char`  | extracts the cells with `signoff extract` and characterises them at tt and ss into `build/char` (`JOBS=N` ngspice processes, default the core count) |
| `make liberty` | renders `build/lib` from the results in `build/char`, with no simulation |
| `make char-report` | writes doc/reports/characterisation_run.rst from `build/char`: transients, decks, search tries and the chosen side states, beside the run before them |
| `make constraint-check` | sweeps one setup and one removal point in 5 ps steps and runs every pulse width at its width and 30% shorter, reading Q from the waveforms |
| `make platform` | assembles the flow's platform in `build/platform` from `$FLOW_HOME/platforms/sky130hd`, the overlay in `flow/` and the library's LEF, Liberty and GDS |
| `make block` | runs OpenROAD-flow-scripts on counter16_core in `build/block/counter16_core`, printing the time of each flow stage |
| `make gatesim` | simulates the routed netlist of counter16_core with Icarus Verilog |
| `make block-report` | writes doc/reports/counter16_core.rst from the last `make block` |
| `make margins-report` | runs the margin study on the extracted flop into `build/margins` and writes doc/reports/margins.rst |
| `make collect` | copies the spec figures of the last `signoff run signoff/pomx_core.toml` into doc/reports/pomx_core_values.csv, under a line that names the run |
| `make datasheets` | writes the datasheets of the central cells into `build/datasheets` from the committed Liberty, parameters and reports beside the kit's Liberty, with delay pictures |
| `make datasheets-update` | builds the datasheets and copies their text into doc/datasheets |
| `make kit-comparison` | writes doc/reports/kit_comparison.rst, the central cells and then the pomx_extra cells beside their kit cells, from the same committed files |
| `make tie-block` | routes tests/cases/tie_block, whose cell inputs are tied high and low, through the same flow into `build/block/tie_block` |
| `make -C study/sizing -j3` | reruns the flop's sizing sweeps on its schematic into `build/sizing` |
| `make -C study/steps` | reruns the time-step study of the characterisation into `build/steps` |
| `make -C study/leakage` | prints the off current of pomx_inv_2's fingers in the kit's tt models into `build/leakage`, the second reading behind the leakage in doc/reports/kit_comparison.rst |
| `.venv/bin/python -m poise.study.density collect --run NAME --out study/density/STATE.json` | the widths, column accounts, search figures and flop figures of the cells as built, with the spec figures of the last `signoff run` |
| `.venv/bin/python -m poise.study.density report --state LABEL JSON ...` | writes doc/reports/density.rst from the states in study/density, oldest first |

The test command of the project is `make check`. `.ci/run` calls it with an
empty HOME after installing what it needs, and prints `signoff/pending` at
the end.

## 3. Tools

The flow takes these tools from the machine. `.ci/tools` stops CI with the
name of any that is missing.

| Tool      | Used for                                             |
|-----------|------------------------------------------------------|
| signoff   | the project's sign-off                               |
| Magic     | extraction and DRC, run by `signoff`                 |
| Netgen    | LVS, run by `signoff`                                |
| KLayout   | DRC, run by `signoff`                                |
| ngspice   | characterisation and the spec benches                |
| OpenROAD  | the routed block, through OpenROAD-flow-scripts      |
| Yosys     | the block's synthesis step, run by the flow          |
| OpenSTA   | the slack of the routed block (`sta`)                |
| Icarus Verilog | the gate-level simulation of the routed block   |

OpenROAD-flow-scripts is taken from `$FLOW_HOME`, which the machine sets.
Python 3.11 or newer, GNU Make and patch are needed as well. The process kit is
sky130A under `$PDK_ROOT`.

## 4. Sign-off

`signoff run signoff/pomx_core.toml` judges the central cells against the
specification in `signoff/pomx_core.limits.toml`, which is locked and never
edited. The last line of its output is the verdict, and only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, each row with its reason, and no release is cut while the
list holds a row.

`signoff run signoff/pomx_extra.toml` judges the other cells against
`signoff/pomx_extra.limits.toml`, also locked. signoff abuts only cells of its
configuration, so the central cells are named there as cells too and judged
again from their own Liberty files beside the pomx_extra ones. Its routed
check reads tie_block until counter16 is built. CI runs it after pomx_core
and fails when either fails.

## 5. CI budget

CI must end within 60 minutes on a 2-core machine, with 50 minutes as the
budget (architecture section 10). The table gives the planned time of each
stage and the times that `.ci/run` printed on fresh clones on 2026-12-21: with
the five central cells and counter16_core before the characterisation changes
of doc/characterisation.rst, sections 5 and 10 (commit f0fc5a4) and after them
(commit 88f8905), and then with pomx_fill_4, pomx_conb_1, pomx_inv_8 and
pomx_nand2_2, tie_block and `signoff run signoff/pomx_extra.toml` (commits
a376b78 and d6c9e28, which differ only in the kit comparison's layout and
documents). The 2-core runs were limited by `taskset -c 0,1` with no other run
on the machine. The 8-core run at f0fc5a4 is the fresh-clone check made before
the last landing, and the one at 88f8905 had the machine to itself. During the
one at a376b78 a pytest of one module (74 s, one core) ran beside its
characterisation stage. The characterisation stage extracts the cells and
characterises them at tt and ss, the flop's constraint searches included. The
block stage holds the platform assembly and the six stages of the flow. The
sign-off stage holds every check of `signoff run signoff/pomx_core.toml`: the
truth, divide-by-two, clock-to-Q and energy benches at five corners, the
margins bench at 20 points and the nine fault entries among them. The tie_block stage routes tests/cases/tie_block with its platform, and the
pomx_extra sign-off judges the four new cells and, because signoff abuts only
cells of its configuration, the central cells again. The last column projects
the whole library of architecture section 2 on 2 cores from the run at
88f8905, as described below.

| Stage | Plan, 8 cores | Plan, 2 cores | 8 cores, f0fc5a4 | 8 cores, 88f8905 | 8 cores, a376b78 | 2 cores, f0fc5a4 | 2 cores, 88f8905 | 2 cores, d6c9e28 | Whole library, 2 cores |
|---|---|---|---|---|---|---|---|---|---|
| install |  |  | 7 s | 8 s | 9 s | 9 s | 8 s | 5 s | 8 s |
| venv |  |  | 54 s | 58 s | 61 s | 52 s | 54 s | 37 s | 54 s |
| build | 2 min, with the two above | 4 min, with the two above | 44 s | 47 s | 54 s | 33 s | 43 s | 30 s | 258 s |
| characterise | 3 min, and 4 min for the other cells | 8 min, and 10 min for the other cells | 162 s | 147 s | 163 s | 613 s | 470 s | 381 s | 2432 s |
| constraint_check |  |  | 42 s | 42 s | 43 s | 66 s | 73 s | 61 s | 438 s |
| block | 3 min | 6 min | 143 s | 176 s | 152 s | 149 s | 163 s | 125 s | 326 s |
| tie_block |  |  | not built | not built | 138 s | not built | not built | 101 s |  |
| block_checks |  |  | 0 s | 0 s | 1 s | 1 s | 1 s | 0 s | 2 s |
| pytest | 1 min | 2 min | 71 s | 68 s | 78 s | 64 s | 71 s | 53 s | 71 s |
| datasheets |  |  | 31 s | 34 s | 50 s | 30 s | 32 s | 37 s | 90 s |
| signoff_pomx_core | 5 min | 10 min | 439 s | 491 s | 402 s | 999 s | 1068 s | 740 s | 1068 s |
| signoff_pomx_extra | 5 min | 10 min | not built | not built | 26 s | not built | not built | 85 s | 2275 s |
| total | 23 min | 50 min | 993 s | 1072 s | 1178 s | 2016 s | 1983 s | 1655 s | 7022 s (117 min) |

The whole library's column comes from `.venv/bin/python -m poise.study.budget`
on the 2-core run at 88f8905 (its stage times, the check times of its
`signoff run` report and the ngspice seconds of its characterisation). Each
stage is scaled by what it repeats for the other cells: the build by the six
flops' placement searches, the characterisation by the ngspice seconds of
the nine further cells (a flop of another drive as pomx_dfbbp_1, pomx_dfrtp_4
and pomx_dfstp_4 by their fewer side states and searches, pomx_inv_8 as
pomx_inv_2 and pomx_nand2_2 as two of it), the second readings by the six
flops, the block stage by counter16 as long again, and the datasheets by the
cell count. `signoff run signoff/pomx_extra.toml` is taken from the checks of
pomx_core: drc, lvs, pex, lef, original, rebuilt and liberty by the cell
count, abutment by the 171 pairs that hold a new cell against 25, logic and
arcs by the five new flops, the spec stage by the margins bench on those five
flops, and no fault entries. The projection is over the budget, so the
pending row miss:budget:library_characterisation stays with it.

The changes cut the characterisation stage by 23% on 2 cores and 9% on 8,
but the stage totals moved little, because the sign-off stage, which holds
most of the time and is mostly signoff's own checks and the faults' rebuilds,
varied by more between runs (999 s and 1068 s on 2 cores) than the cut. The
2-core run at d6c9e28 was faster in every stage than the two before it on
the same machine (sign-off 740 s, the characterisation of both libraries
381 s), so runs of one commit differ by a fifth or more here, and a figure of
the table is one run. The pomx_extra sign-off took 85 s on 2 cores with the
four new cells and the central cells judged again, against the 2275 s that
the projection gives it for five more flops.

The benches that `signoff run` runs are timed from the times of their command
and log files in build/signoff/pomx_core/spec, summed over their corners
(five) or points (20), on the same 2-core runs.

| Bench   | Runs at each corner or point                                      | Before | After |
|---------|-------------------------------------------------------------------|--------|-------|
| truth   | one 152 ns run of every truth-table row                           | 73 s   | 95 s  |
| divide  | ten runs: 500 MHz, the failing bracket and eight bisection steps  | 446 s  | 455 s |
| tcq     | one 9 ns run beside the kit flop                                  | 20 s   | 25 s  |
| energy  | one 41 ns run of four flops                                       | 189 s  | 195 s |
| margins | four cases of 14 transients at each of 20 points                  | 129 s  | 140 s |

No bench was cut. Half the ngspice time is the divide bench, whose ten
transients each simulate both dividers and both setup flops over 16 cycles of
the slower period; its judged figures (16 dividing cycles at each bisection
step, eight steps of both brackets) fix that work, and splitting the setup
flops into a circuit of their own would load the models a second time. The
energy bench is one 41 ns run of four flops, the truth and clock-to-Q benches
are single runs, and a margins point spends about half its time loading the
models.

The flop's search, over shared orders and rows placed on their own, routed
1856 placements in 34.8 s on an idle 8-core machine (doc/reports/density.rst,
section 4). `make views` writes the chosen placement into build/placements,
and every later build whose netlist, rules and placing code are unchanged,
pytest's among them, reads it back, so pytest places the flop once at most.
After `make views` at 110fce8, pytest took 68 s on 8 cores.

The flow of counter16_core spends most of its time in the detailed router's
pin access (about 40 s in each of the global and detailed routing steps,
nearly the same on 2 and 8 cores), so the block stage hardly grows on two
cores. The stage times of each flow step are in doc/reports/counter16_core.rst.

## 6. Repository

The folders follow the flow.

| Path            | Contents                                                   |
|-----------------|------------------------------------------------------------|
| rules/          | `sky130_tall.toml`, the row template and design rules      |
| poise/          | the generator, the characteriser, templates and view writers |
| cells/CELL/     | generator parameters and the committed CDL, LEF and Verilog |
| lib/            | the Liberty files of pomx_core and pomx_extra at tt and ss, and a .run file of each naming the run that made them |
| lef/            | the site LEF                                               |
| block/NAME/     | the block's netlist, testbench, flow configuration and SDC |
| flow/           | the platform overlay of the block flow                     |
| signoff/        | sign-off configuration, locked limits, pending list        |
| benches/        | spec testbenches run by `signoff`, with their scripts      |
| study/          | design studies: the flop's sizing sweeps, the characterisation time step, the density figures and the off current at tt |
| tests/          | pytest; tests/faults holds the planted faults              |
| doc/            | the datasheets, the design review table, the flop's sizing, its benches, the characterisation method and reports |
