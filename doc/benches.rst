.. ----------------------------------------------------------------------------
.. benches.rst  Function benches of pomx_dfbbp_1 and their results
.. ----------------------------------------------------------------------------

===============================
pomx_dfbbp_1 function benches
===============================

The function of pomx_dfbbp_1 is judged by three ngspice testbenches in
benches/, which ``signoff run signoff/pomx_core.toml`` runs on the netlist that
it extracts from the layout, at the five corners of the specification. Each
bench has a post script that reads the written waveforms a second time, by a
separate method. sky130_fd_sc_hd__dfbbp_1 is simulated in the same deck where a
figure is set beside the kit, and signoff supplies it as extracted by Magic.

The figures below are from ``signoff run signoff/pomx_core.toml`` of
2026-12-20 at commit fa9a2d0 on 8 cores, read from
build/signoff/pomx_core/spec/values.csv and the run logs of that run.

1. Benches
==========

The benches, their rows and their second readings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 25 25

   * - Deck
     - Stimulus
     - Rows
     - Second reading
   * - truth.sp
     - 38 rows of 4 ns, every row of the reference truth table at both CLK
       levels, D changing at both levels, falling CLK edges of 1.5 ns
     - truth_table, truth_table_rows
     - truth_levels.py, the levels of row 2 from the waveform
   * - divide.sp
     - Q_N tied to D, four pomx_inv_2 on Q and on Q_N, the clock from a
       source with 100 ps edges through two pomx_inv_2, 500 MHz, 16 cycles
     - divide_by_two, divide_by_two_cycles, divide_fmax, kit_divide_fmax
     - divide_read.py, the dividing cycles from Q's and Q_N's crossings,
       and the highest clock against 1 / (tcq + setup)
   * - tcq.sp
     - RESET_B released, then a rising and a falling Q, CLK and D as 100 ps
       ramps, Q into 50 fF
     - clock_to_q_rise, clock_to_q_fall and both kit rows
     - tcq_read.py, the four delays from the waveform

2. Clock-to-Q
=============

The delay runs from CLK at half the supply to Q at half the supply. The table
gives both flops at each corner.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - pomx_dfbbp_1 rise, ps
     - pomx_dfbbp_1 fall, ps
     - kit rise, ps
     - kit fall, ps
   * - tt
     - 868
     - 795
     - 892
     - 602
   * - ss
     - 1310
     - 1226
     - 1376
     - 974
   * - ff
     - 619
     - 558
     - 698
     - 417
   * - sf
     - 986
     - 819
     - 972
     - 612
   * - fs
     - 813
     - 803
     - 844
     - 612

The rising delay of pomx_dfbbp_1 is within 12% of the kit's at every corner.
Its falling delay is 26% to 34% longer than the kit's. tcq_read.py finds the
same four delays from the written waveform, with a largest difference of
0.000% at every corner (row tcq_reading, at most 5%).

The bench was also set beside the kit's own Liberty. Interpolated at a 60 ps
transition (20% to 80% of the 100 ps ramp) and 50 fF, the CLK to Q arc of
sky130_fd_sc_hd__dfbbp_1 gives the figures below, read from the kit's Liberty
files of each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Liberty rise, ps
     - bench rise, ps
     - Liberty fall, ps
     - bench fall, ps
   * - tt
     - 792
     - 892
     - 601
     - 602
   * - ss
     - 1409
     - 1376
     - 1188
     - 974
   * - ff
     - 544
     - 698
     - 387
     - 417

The bench and the Liberty differ by at most 28% (ff rise), and in both the
rise is the longer delay, so the bench carries no swapped edge or factor of 2.

3. Divide by two
================

A cycle divides when, at its end, Q and Q_N are within 10% of their rails and
Q is high after odd cycles. The end of a cycle is where the clock source
starts its next edge, so the outputs must settle within one period less the
delay of the two clock inverters. The highest clock is found by a bisection of
the period between 2 ns and 0.2 ns on a log scale, in 8 steps (1% of the
period), with 16 cycles at each step. Two more pomx_dfbbp_1 in the same deck
give the setup of D rising and falling, bisected in 8 steps between a lead of
1 ns and -0.5 ns (6 ps).

The table gives both flops at each corner. Every cycle divides at 500 MHz for
both.

.. list-table::
   :header-rows: 1
   :widths: 12 15 15 15 15 14 14

   * - Corner
     - failed cycles of 16
     - highest clock, GHz
     - kit highest clock, GHz
     - CLK to Q_N rise / fall, ps
     - setup rise / fall, ps
     - 1 / (tcq + setup), GHz
   * - tt
     - 0
     - 0.964
     - 1.008
     - 669 / 520
     - 105 / 105
     - 1.292
   * - ss
     - 0
     - 0.649
     - 0.673
     - 1023 / 808
     - 203 / 115
     - 0.816
   * - ff
     - 0
     - 1.333
     - 1.274
     - 477 / 362
     - 74 / 92
     - 1.813
   * - sf
     - 0
     - 0.865
     - 0.938
     - 745 / 540
     - 103 / 150
     - 1.179
   * - fs
     - 0
     - 1.018
     - 1.036
     - 636 / 527
     - 101 / 66
     - 1.358

The estimate takes the larger of CLK to Q_N rising plus the setup of D rising
and CLK to Q_N falling plus the setup of D falling. The highest clock is 0.73
to 0.80 of the estimate (row divide_fmax_estimate, 0.6 to 1.1). It is lower
because the bench asks for rail levels at the end of the cycle, while the
estimate takes both delays at half the supply and the setup at the failure
boundary. divide_read.py counts the same 16 dividing cycles from the
crossings of Q and Q_N at every corner (row divide_cycles_read).

pomx_dfbbp_1 divides up to 0.65 GHz at ss and the kit flop up to 0.67 GHz on
the same bench. The kit's Liberty for ss_100C_1v60 gives CLK to Q_N falling of
0.92 to 1.00 ns at a 60 ps transition and 10 to 20 fF, and a setup of D falling
of 0.40 ns at its smallest transitions. Its 1 / (tcq + setup) is therefore
0.71 to 0.76 GHz, and the bench gives the kit 0.88 to 0.94 of that.

4. Faults
=========

Two planted faults are judged by the truth bench, each in a copy of the
project.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Fault
     - Change
     - Caught by
   * - master_clock_phases
     - T1's clock phases exchanged in the flop template, so the flop becomes
       a latch that is transparent while CLK is high
     - spec truth_table (9 rows at every corner) and logic (12 of 192
       steps at tt)
   * - set_reset_exchanged
     - the label texts of SET_B and RESET_B exchanged in the layout, shapes
       and LEF unchanged, built by ``make layout``
     - lvs, spec truth_table (19 rows at every corner) and logic (137 of
       192 steps at tt)
