.. ----------------------------------------------------------------------------
.. benches.rst  Function benches of pomx_dfbbp_1 and their results
.. ----------------------------------------------------------------------------

===============================
pomx_dfbbp_1 function benches
===============================

The function of pomx_dfbbp_1 is judged by three ngspice testbenches in
benches/, and its energy is measured by a fourth. ``signoff run
signoff/pomx_core.toml`` runs them on the netlist that it extracts from the
layout, at the five corners of the specification. Each
bench has a post script that reads the written waveforms a second time, by a
separate method. sky130_fd_sc_hd__dfbbp_1 is simulated in the same deck where a
figure is set beside the kit, and signoff supplies it as extracted by Magic.

Except where a section names its own run, the figures below are from
``signoff run signoff/pomx_core.toml`` of 2026-12-20 at commit fa9a2d0 on 8
cores, read from build/signoff/pomx_core/spec/values.csv and the run logs of
that run. Those runs simulated the flop as drawn then, in 60 and 56 sites.
The figures of every bench on the flop as drawn now, in 53 sites, are in
doc/reports/pomx_core_values.csv, which names its run, and the datasheet of
pomx_dfbbp_1 sets them beside the kit flop.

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
   * - energy.sp
     - four flops at 500 MHz, each on its own supply, pomx_dfbbp_1 and the
       kit flop dividing by two and with D held low, loads and clock as in
       divide.sp
     - energy, clock_energy, kit_energy, kit_clock_energy,
       energy_second_method
     - energy_read.py, the dividing energy from the capacitance and the
       transitions of every net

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

4. Energy
=========

energy.sp runs four flops side by side at 500 MHz. Each has its VPWR (and the
kit flop's VPB) on its own source, which therefore carries the flop alone,
while the clock chains, the loads, RESET_B and SET_B are fed from a separate
supply. One pomx_dfbbp_1 and one sky130_fd_sc_hd__dfbbp_1 divide by two with
Q_N tied to D. The other two have D held low after the reset, so that only
the clock moves. Every flop has four pomx_inv_2 on Q and four on Q_N, and its
clock from a source with 100 ps edges through two pomx_inv_2. After the reset
and four cycles, the current of each flop source is integrated over 16 cycles,
and the energy of a cycle is that charge times the supply over 16. It contains
the charge that the output stages put into the inputs of the load inverters,
and the leakage.

The table gives the energy per cycle at each corner. The figures are from
``signoff run signoff/pomx_core.toml`` of 2026-12-21 at 951cf2a, copied into
doc/reports/pomx_core_values.csv. The second method's figures are from
``signoff sim signoff/pomx_core.toml energy --corner CORNER`` on the same
netlists, which gave the same energies.

.. list-table::
   :header-rows: 1
   :widths: 12 15 15 15 15 14 14

   * - Corner
     - pomx_dfbbp_1 dividing, fJ
     - kit dividing, fJ
     - pomx_dfbbp_1 clock alone, fJ
     - kit clock alone, fJ
     - second method, fJ
     - gap, %
   * - tt
     - 239.2
     - 168.4
     - 57.0
     - 43.3
     - 225.5
     - 5.74
   * - ss
     - 187.7
     - 131.5
     - 45.0
     - 34.2
     - 178.1
     - 5.08
   * - ff
     - 281.3
     - 198.7
     - 65.9
     - 50.0
     - 264.7
     - 5.91
   * - sf
     - 236.8
     - 168.1
     - 56.7
     - 42.8
     - 225.5
     - 4.76
   * - fs
     - 241.8
     - 169.0
     - 57.4
     - 43.8
     - 225.4
     - 6.79

pomx_dfbbp_1 draws 1.41 to 1.43 times the kit flop's energy when dividing and
1.31 to 1.33 times with the clock alone.

energy_read.py finds the dividing energy of pomx_dfbbp_1 a second time, as
the sum of C * VDD^2 * n / 2 over the nets that the flop's own supply charges,
where n is the number of level changes of the net in a cycle. It reads every
net of the flop from the written waveform, and the capacitors and devices of
pomx_dfbbp_1 and pomx_inv_2 from cells.spice in the run folder, which is the
netlist that signoff simulated. A level change is counted when a net passes
from below 40% of the supply to above 60%, or back. The stack nodes rise to
about 1.3 V at tt, so they count as full swings. The capacitance of a net is
the sum of the following:

- every extracted capacitor on it, to ground or coupled, where a coupling
  capacitor counts in full on both of its nets, and one between D and Q_N,
  which the bench ties, is left out
- the gate capacitance of every device whose gate it is, as the oxide
  capacitance over the drawn width and the channel length less dlc at each
  end, and the overlap at both sides
- the junction capacitance of every drain and source on it at zero bias, by
  area, field sidewall and gate edge
- on Q and on Q_N, the inputs of the four pomx_inv_2, from the same figures
  (21.6 fF for each output)

The device figures are those of the kit's tt models, given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Parameter
     - nfet_01v8
     - pfet_01v8
   * - oxide capacitance, fF/um2
     - toxe
     - 8.325
     - 8.163
   * - channel length cut at each end, nm
     - dlc
     - 9.88
     - -3.0
   * - overlap at each side, fF/um
     - cgso, cgdo
     - 0.2449
     - 0.0525
   * - junction area, fF/um2
     - cjs
     - 1.350
     - 0.741
   * - junction field sidewall, fF/um
     - cjsws
     - 0.0367
     - 0.0989
   * - junction gate edge, fF/um
     - cjswgs
     - 0.2382
     - 0.2392

The sum leaves out the capacitance of CLK itself, which the clock chain
charges, the short-circuit current of every stage, the current of each keeper
while it is overwritten, and the leakage. It also takes the gate and junction
capacitance at their largest values over the swing, because the oxide
capacitance is used throughout and the junctions are taken at zero bias. The
missing currents make the sum low and the capacitance makes it high. The sum
is 4.8% to 6.8% below the integrated energy at the five corners. Because
the capacitance is the same at every corner, the sum moves only with the
supply and the counted changes, and tt and sf give the same 225.5 fJ. Row
energy_second_method holds the gap to at most 35% at tt alone, because the
device figures are the tt ones.

Each run of ``signoff sim`` took 29 to 42 s on 8 cores, of which ngspice
took 25 to 38 s on one thread and the rest went mostly to the extraction of
the cells.

5. Faults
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
