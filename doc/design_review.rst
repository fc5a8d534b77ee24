.. ----------------------------------------------------------------------------
.. design_review.rst  Findings of the design reviews and their coverage
.. ----------------------------------------------------------------------------

============================
poise-register design review
============================

The central flop of poise-register is a transmission-gate master-slave D
flip-flop with low-active SET_B and RESET_B. Its master keeper mf drives ma
directly, and its devices are placed in one N row and one P row of the 5.44 um
``pomx_tall`` site, joined by a channel router. The plan of this design, given
in the architecture of poise-register, was examined in two design reviews.
Each finding below is kept with its failing case, its severity, the change to
the design and the test or run that covers it.

Where the last column names a file or a command, that item exists now.
Elsewhere it names the part that will carry the test once that part is built.

1. Findings
===========

The first design review looked for three kinds of fault across the plan:
ordinary operation, limits and mode changes, and budgets (Design review of the
architecture, section 1). A margin is judged at 20 points, which are the five
corners tt, ss, ff, sf and fs, each at 1.60 and 1.95 V and at -40 and 100 C.
Section numbers in the fix column refer to the architecture of poise-register.
The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 33 9 29 25

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - The write margin was taken in clock overlap through the switched
       keeper T2, whose nfet then acts as a source follower. At sf it stayed
       between 445 and 545 mV for any keeper pull-up width, and the planted
       pull-up fault could not fail it.
     - serious
     - mf drives ma directly, and every master write is ratioed and measured
       in the transparent state (sections 5 and 6). A check run gave 545 to
       904 mV over the 20 points, and 67 mV at sf with a 16 um pull-up.
     - The write_margin row, run by the margins bench of
       signoff/pomx_core.toml at 20 points, and the fault entry
       keeper_pullup_wide, whose factor of 16 comes from the sweep at sf in
       doc/reports/margins.rst. The margin study on the extracted netlist
       found 253.5 mV writing a 1 at ss, 1.60 V, -40 C and at least
       584.6 mV writing a 0. Its second method, the open-loop sweep of ma,
       agrees within 3.0%.
   * - 2
     - Two adjacent met1 or li1 tracks merged into one wire make legal
       geometry. DRC passes, and a fault judged by drc alone is not caught.
     - serious
     - The router fault moves one trunk onto its neighbour and leaves its
       vias and li1 in place. LVS then sees the short and DRC the bare mcons
       (section 10).
     - The fault entries router_track_merge_drc and router_track_merge_lvs
       of signoff/pomx_core.toml, whose patch
       tests/faults/router_track_merge.patch moves the met1 of one trunk of
       pomx_buf_16. ``signoff run`` reports the bare mcons under m1.4 and
       the cut net A under lvs.
   * - 3
     - ``signoff extract`` stops on a cell that fails LVS. A fault rebuilt
       through the whole ``make`` ends as a failed build, which is no catch.
     - serious
     - A fault that breaks LVS rebuilds GDS and LEF only. ``signoff run``
       writes its own netlist from the labels and simulates it (section 10).
     - The build of both router merge faults is ``make layout``, which
       writes GDS and LEF alone. The same build serves
       tests/faults/set_reset_exchanged.patch, which exchanges the label
       texts of SET_B and RESET_B in pomx_dfbbp_1. Its three entries in
       signoff/pomx_core.toml fail lvs, spec truth_table and logic.
   * - 4
     - The CI budget ended at the core configuration (57 min on 2 cores). A
       full landing with the other cells, counter16 and a second sign-off
       would need about 120 to 150 min.
     - serious
     - The pomx_extra configuration holds only the cells outside the core,
       ``make`` builds each view once, and the budget totals 50 min on 2
       cores. Measured times replace the estimates as cells are added.
       Drives 2 and 8, the spread report and Monte Carlo stay out of
       per-landing CI (section 10).
     - The stage times printed by ``.ci/run``, and the CI budget table of
       the poise-register README, section 5.
   * - 5
     - Exchanged master clock phases make a latch that is transparent while
       CLK is high. A bench that steps D only before rising edges passes
       every row.
     - serious
     - The truth-table bench also changes D while CLK is high and while it is
       low, and Q and Q_N must hold (section 8).
     - The truth_table row (benches/truth.sp) changes D in both clock
       levels. The fault entries master_clock_phases and
       master_clock_phases_logic, whose patch
       tests/faults/master_clock_phases.patch exchanges the phases of T1 in
       the flop template, fail truth_table (9 of 38 rows at every corner)
       and logic.
   * - 6
     - One Liberty file per corner holding every cell breaks the core-first
       order, because a configuration judges whole Liberty files.
     - moderate
     - The central cells are written to pomx_core Liberty files and the other
       cells to pomx_extra files (section 7).
     - The liberty check of signoff/pomx_core.toml, which reads
       lib/pomx_core__tt_025C_1v80.lib and lib/pomx_core__ss_100C_1v60.lib
       with the five central cells alone. The pomx_extra files come with
       the other cells.
   * - 7
     - With the widest fingers that the nwell edge allows, the channel is
       0.52 um. One gate contact needs about 0.6 um, a split-gate column
       about 1.14 um and the master's seven nets about 2.4 um of trunks.
     - moderate
     - The channel is as tall as the cell's router needs, never below a
       stated minimum, and the finger widths follow from it (section 3).
     - ``channel.min_height = 1.15`` um in rules/sky130_tall.toml. The
       channel of pomx_inv_2 is that minimum and the channel of pomx_buf_16
       is 1.59 um with two tracks, and both pass drc and abutment. The
       track assignment of tests/test_router.py fails with a clear error one
       net past the tracks that a channel holds. pomx_dfbbp_1 routes in a
       channel of 3.25 um with six tracks and a second contact level below
       the P row, passes drc and abutment, and is built by the geometry
       tests of tests/test_router.py.
   * - 8
     - At the contacted gate pitch of 0.46 um the li1 straps on diffusion
       leave 0.29 um, and a pin needs 0.51 um.
     - moderate
     - The placer reserves a strap-free column for each pin, and every pin
       has a stated access point (section 3).
     - The placer puts the first input pin on column 0, which no diffusion
       can use. tests/test_access.py finds an access point on every signal
       pin of every committed LEF and fails a pin 5 nm short of its track.
       counter16_core, routed by OpenROAD-flow-scripts with every input on
       li1, ends detailed routing with no violation and passes ``signoff``'s
       routed check (doc/reports/counter16_core.rst). counter16 is not
       routed yet.
   * - 9
     - A 10% width change of a master device moved the write margin by 3.5
       to 6 mV, less than the 5 mV bisection step. The setting device would
       then be chosen by rounding.
     - moderate
     - Sensitivities are read from a DC sweep interpolated to 0.1 mV
       (section 6).
     - The margin study reads each setting device from the fold of the
       broken loop, a DC sweep interpolated to 0.1 mV
       (doc/reports/margins.rst, section 3). tests/test_folds.py checks the
       fold against a line with a known zero and the choice of device with
       unequal moves in both orders. The spread report over drives 1, 2, 4
       and 8 is not written yet.

pomx_tap, pomx_fill_1, pomx_inv_2, pomx_buf_16 and pomx_dfbbp_1 pass drc,
abutment, lvs, pex and lef under ``signoff run signoff/pomx_core.toml``, and
the three cells with outputs pass original and logic as well. The cells drawn
by the placer and the channel router exercise findings 2, 3, 7 and 8, and
pomx_dfbbp_1 with its truth bench exercises findings 5 and 15.

2. Feasibility trial
====================

After the fixes above, a schematic trial of the flop with the kit's models and
1 fF on each internal node passed the truth table, both asynchronous inputs
low included, and the divide-by-two at every corner. It met both margin bounds
at the 20 points (Design review of the architecture, section 2). The trial
corrected the plan in three places, which are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 33 9 29 25

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 10
     - The hard write is writing a 1, not writing a 0 at sf. At ss, 1.60 V,
       -40 C it gave 116 mV with a 0.42/1.0 um keeper, 16 mV above the
       100 mV bound, which mismatch would erase.
     - serious
     - Section 6 names the case. With the RESET_B nfet placed next to ma at
       L = 2.0 um the trial gave 272 mV.
     - The write_margin row at 20 points. The margin study on the extracted
       netlist found writing a 1 the hard case, 253.5 mV at ss, 1.60 V,
       -40 C, set by the RESET_B nfet next to ma (MNmf0, -27.7 mV for a 10%
       wider device). The Monte Carlo run is not built yet.
   * - 11
     - With CLK high the master is forced only through the weak keeper. A
       1.0 ns RESET_B pulse at ss, 1.60 V, 100 C was lost on release, and Q
       returned to 1.
     - serious
     - Section 5 states the cost. The keeper's RESET_B pull-up is off in
       normal operation and can be sized for speed. The shortest pulse is
       given in Liberty and the datasheet.
     - The minimum pulse widths in both Liberty files, searched with the
       kept-state criterion on the extracted flop: SET_B 518 and RESET_B
       669 ps at tt, 826 and 1002 ps at ss (doc/characterisation.rst,
       section 10). signoff's arcs check does not simulate min_pulse_width,
       so ``make constraint-check`` runs each pulse at its width and 30%
       shorter in its place (pending row tool:arcs:min_pulse_width).
   * - 12
     - With SET_B or RESET_B asserted and CLK low, the fight current is 12 to
       50 uA rather than a few microamperes.
     - moderate
     - Section 5 gives the trial's figures, and Liberty carries the state as
       leakage.
     - The leakage states of pomx_dfbbp_1 in lib/pomx_core__*.lib, three
       of which are the fight (doc/characterisation.rst, section 6); the arcs
       check simulates three states again. On the extracted cell the fight
       drew 24.9 uA (SET_B) and 23.1 uA (RESET_B) at tt and 12.1 and
       14.5 uA at ss, in ``make char`` of 2026-12-20. On the schematic it
       was 10 to 36 uA with RESET_B and 12 to 46 uA with SET_B
       (doc/sizing.rst).

3. Second review
================

A second design review read the plan and the specification again. Its four
findings (13 to 16) come from reading alone, and nothing was simulated for
any of them. Each holds for the plan as written. Each finding sets a rule that
its part must follow. The truth bench now follows the rule of finding 15, and
the parts of the other three are not built yet. Findings 17 to 21 come from
the review of the density limits and 22 to 25 from the review of split gates
and rows placed on their own (Design review of the architecture, sections 6
and 7). The findings and their rules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 33 9 29 25

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - 13
     - In set-only pomx_dfstp_4 (``reset = false``) mf becomes an inverter,
       and ma is pulled down by one nfet instead of the two-nfet series
       stack. The keeper is then stronger than in the 116 mV case, and a
       write against it (CLK low, ma = 0, D falling) may fail. The
       write_margin row covers only the dfbbp cells.
     - serious
     - With ``reset = false`` the keeper pull-down is sized to match the
       series stack of the full flop. write_margin, at least 100 mV, runs on
       pomx_dfstp_4 and pomx_dfrtp_4 at the 20 points.
     - The set-only flop, when pomx_dfstp_4 is drawn.
   * - 14
     - Removal and the asynchronous pulse widths cannot be found by the 10%
       clock-to-Q pushout, because a correct removal gives no Q edge. SET_B
       released just after the rising CLK edge, while the weak keeper is
       still discharging ma, must leave Q = 1. A pushout search finds the
       recovery boundary instead, and Liberty would then allow releases that
       lose the set.
     - serious
     - For removal and for the SET_B and RESET_B minimum pulse widths, Q and
       Q_N must keep the forced state after release until CLK has fallen,
       with D opposing. Setup, hold and recovery keep the pushout criterion.
     - The characteriser's removal and pulse searches use the kept-state
       criterion (poise/characterise/constraints.py), with tests on recorded
       waveforms of a state lost 1 ps before the window ends. Removal of
       SET_B is 191 ps at tt against a recovery of -110 ps, and the arcs
       check passes both at both corners. A plain sweep found the SET_B
       removal within 4 ps of the bisection.
   * - 15
     - The race through T1 and T3 when CLK falls with a 1.5 ns transition is
       never tested. The plan leaves it to the hold constraints, but they
       measure D around the rising edge and only at tt and ss. The
       divide-by-two test at ff uses 100 ps edges.
     - serious
     - The truth_table bench adds falling CLK edges with a 1.5 ns transition
       and D opposite to Q, for both stored values and at every corner. Q
       and Q_N must hold.
     - Rows 11 and 16 of benches/truth.sp, with both stored values. The
       truth_table row passes at all five corners on the extracted
       netlist.
   * - 16
     - Drives 2 and 8 are outside per-landing CI and were missing from the
       pending list. A release could be cut while their views are stale.
     - moderate
     - Each drive is signed off in pomx_extra and in its CI run. Until then
       each drive stands as a pending row, which blocks a release.
     - The drives command, with the pomx_extra sign-off.
   * - 17
     - pomx_inv_2 in three sites puts an outer strap's licon on column 0.23,
       so its diffusion lies 0.105 um from the side, under difftap.3.
     - serious
     - Straps that are not pins may leave the column grid, inboard far
       enough to keep 0.135 um from the side (section 4.1, means 4).
     - pomx_inv_2 is drawn in three sites with outer straps at x = 0.26 and
       1.12 and diffusion 0.135 um from each side, and passes drc and
       abutment in every flip. The goal inv_2_area_to_kit gives 2.00
       against at most 2.01. tests/test_placer.py fails an outer strap 5 nm
       too close to either side.
   * - 18 to 21
     - The flop's bound of 36 sites, unequal-width strip sharing, gate
       contacts over their own gate and the reachable bounds.
     - serious
     - Section 4.1, means 1 to 3, and the goals of pomx_core.
     - Means 1 to 3 are built. tests/test_order.py covers the unit orders,
       whose reordered case saves two columns, and a search refused one
       order past its limit. tests/test_steps.py covers the steps between
       unequal widths: a step 5 nm too close and a third or fourth step
       drawn without a break fail the generator's run check, and the
       placer scores the third step as a break. tests/test_heads.py covers
       the contacts over their own gate: two adjacent ones on one level
       fail the head check. Means 1 to 3 brought pomx_dfbbp_1 from 60 to
       56 sites, and means 6 and 7 (rows 22 to 25) to 53. Its goal stands
       in the pending list with the column account of
       doc/reports/density.rst, section 3.
   * - 22
     - At the 1.15 um channel minimum the two heads of a split column stand
       0.11 um apart against poly.2 and their npc 0.07 um apart against
       npc.2.
     - serious
     - A split column needs a channel of 1.25 um, the rule file's
       split_min_height, and the npc of both heads is one shape (section
       4.1, means 6).
     - tests/test_rows.py: the two heads of a split column pass check_heads
       at the second minimum and fail it 5 nm under, where poly.2 is 5 nm
       short; check_split refuses a split column in a channel 5 nm under
       the second minimum; the npc of the two heads merges at 1.25 um and
       stays apart at 3.25 um. signoff drc passes pomx_dfbbp_1, whose
       keeper stack holds split columns.
   * - 23
     - At the flop's six tracks the P row holds 0.82 um, so the 1.0 um
       pfets are two fingers, and a seventh track leaves 0.48 um, where no
       finger count of the 0.64 um pfets fits.
     - serious
     - The flop's channel holds at most six tracks, and an order that adds
       a trunk pays for it (section 4.1).
     - tests/test_rows.py: the flop's channel holds six tracks at its
       finger counts, a frame of seven leaves the P row under the widest
       pfet finger, and an arrangement of rows of their own that needs
       seven tracks is refused with that count. The density report,
       section 3, names the narrowest arrangement that the search refused
       for its tracks.
   * - 24
     - Nt1, Nmb0, Nt3, Nt4 and Nsf0 lie in the middle of runs with a signal
       strip on each side, so none can be contacted above the N row, and a
       split pass gate cannot put both halves in one column there.
     - serious
     - A gate between two signal strips inside its run has only a gate of
       its own net or none across the channel (section 4.1, means 7).
     - tests/test_rows.py: check_crossings refuses such a gate with a gate
       of another net across it, and passes it with its own net across or
       beside a run end. The check runs on every placement that the
       search routes. signoff drc and lvs pass pomx_dfbbp_1.
   * - 25
     - The run Nd, Nt1, Nmf0 steps in width twice, which the keeper's slack
       cannot absorb, so the N row cannot reach 31 columns.
     - serious
     - The N row counts 32 with the keeper in six columns (section 4.1).
     - tests/test_density.py: the column account gives the columns of a
       keeper gate. The density report, section 3, gives the keeper's
       columns in each row of the built flop beside the count of section
       4.1.
   * - 26
     - The flop's datasheet gave no separation of the SET_B and RESET_B
       releases, and its CLK min_pulse_width_low read as keeping the tabled
       CLK to Q.
     - moderate
     - The datasheet states both (sections 1 and 5).
     - tests/test_datasheet.py

Until its part is built and passes, each rule is carried by a row of the
pending list in signoff/pending. The rows are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - Pending row
     - Finding
     - Cleared when
   * - ``miss:review:dfstp_write_margin``
     - 13
     - write_margin passes on pomx_dfstp_4 and pomx_dfrtp_4 at the 20 points
   * - ``miss:review:pomx_dfbbp_2``
     - 16
     - pomx_dfbbp_2 is signed off in pomx_extra and its CI run
   * - ``miss:review:pomx_dfbbp_8``
     - 16
     - pomx_dfbbp_8 is signed off in pomx_extra and its CI run
