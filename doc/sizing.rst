.. ----------------------------------------------------------------------------
.. sizing.rst  Device sizes of the flop and the support cells
.. ----------------------------------------------------------------------------

=======================
pomx_dfbbp_1 sizing
=======================

pomx_dfbbp_1 is the transmission-gate master-slave flop of the architecture of
poise-register, section 5. Its master keeper mf = NAND(mb, RESET_B) drives ma
directly, so every write of the master is ratioed against mf, and SET_B and
RESET_B reach the master only through mf while CLK is high. The sizes below
trade these two effects. They are the ``[size]`` values of
cells/pomx_dfbbp_1/pomx_dfbbp_1.toml and appear in the rendered CDL.

Every figure in this document was simulated on the schematic, not on an
extracted netlist, with ngspice 45 and the kit's combined models, and with
1 fF from each internal net to VGND (the stack nodes xmf, xmb, xsb and xsf
included). They guide the sizing and are not the library's sign-off results.

1. Device sizes
===============

The sizes were chosen for one finger per device, with nfets of 0.42 to
0.65 um and pfets of 0.42 to 1.0 um, on the 5 nm grid. The two series nfets of
each NAND share one width, and so do its two pfets. The layout generator may
still split an inverter or a pass gate into fingers (section 4). Each device
is listed below by its CDL name, with total widths and lengths in um.

============  =====  =====  ============================================================
Device        W      L      Reason
============  =====  =====  ============================================================
Nck, Ncp      0.42   0.15   Clock inverters, not studied here.
Pck, Pcp      0.64   0.15   Clock inverters, not studied here.
Nd            0.64   0.15   Input inverter, writes a 0 through T1.
Pd            1.0    0.15   Widest pfet, because it supplies the hard write of a 1.
Nt1           0.65   0.15   T1 nfet, widest nfet, for the write of a 0.
Pt1           1.0    0.15   T1 pfet, widest pfet, for the write of a 1.
Nmf0          0.42   2.0    Keeper RESET_B nfet next to ma. Its length keeps the keeper's
                            pull-down weak, which sets the write margin of a 1 and the
                            SET_B fight current, against the SET_B pulse.
Nmf1          0.42   0.15   Keeper mb nfet to ground, in series with Nmf0.
Pmf0          0.42   0.5    Keeper RESET_B pfet, off in normal operation. Its length
                            sets the RESET_B pulse against the RESET_B fight current
                            and puts the two pulse widths level at ss.
Pmf1          0.42   1.0    Keeper mb pfet. It fights the write of a 0, which keeps more
                            than 560 mV of margin at this length.
Nmb0, Nmb1    0.65   0.15   Master gate mb, widest nfets, so that its switching point
                            is low and the write of a 1 flips the master sooner.
Pmb0, Pmb1    0.42   0.15   Master gate mb, smallest pfets, for the same reason.
Nt3, Pt3      0.42   0.15   Slave write, not studied here.
Nt4, Pt4      0.42   0.15   Slave feedback, holds more than 600 mV of hold margin.
Nsb0, Nsb1    0.64   0.15   Slave gate sb, not studied here.
Psb0, Psb1    0.42   0.15   Slave gate sb, not studied here.
Nsf0, Nsf1    0.64   0.15   Slave gate sf, not studied here.
Psf0, Psf1    0.42   0.15   Slave gate sf, not studied here.
Nqn0, Nq0     0.42   0.15   First output inverters, smallest load on sb and sf.
Pqn0, Pq0     0.64   0.15   First output inverters.
Nqn1, Nq1     0.65   0.15   Output inverters at drive 1.
Pqn1, Pq1     1.0    0.15   Output inverters at drive 1.
============  =====  =====  ============================================================

Against the first netlist, Pd and Pt1 were widened from 0.84 um, Nt1 and the
mb nfets from 0.64 um, and Pmf0 was lengthened from 0.15 um. The wider pull-up
raised the worst write margin of a 1 from 221 to 267 mV without slowing
SET_B, because T1 is off while CLK is high. The longer Pmf0 cut the RESET_B
fight current from 32 to 115 uA to 10 to 36 uA and lengthened the RESET_B
pulse at ss, 1.60 V, 100 C from 264 to 547 ps.

2. Measured figures
===================

The margins are DC sweeps with a 1 mV step, the pulses are searches by
halving to 10 ps, and the fight currents are operating points. The points
are the corners tt, ss, ff, sf and fs, each at the supplies and temperatures
named in the table. The figures below come from ``make -C study/sizing -j3``,
which writes one table a bench to build/sizing.

=====================================  ========  ======================  ===============
Figure                                 Value     Point                   Bench
=====================================  ========  ======================  ===============
Write margin, writing 1, worst         267 mV    ss, 1.60 V, -40 C       write_margin.sp
Write margin, writing 1, next          300 mV    tt, 1.60 V, -40 C       write_margin.sp
Write margin, writing 1, next          344 mV    ff, 1.60 V, -40 C       write_margin.sp
Write margin, writing 1, next          370 mV    fs, 1.60 V, -40 C       write_margin.sp
Write margin, writing 0, worst         564 mV    fs, 1.60 V, -40 C       write_margin.sp
Write margin, writing 0, next          593 mV    ss, 1.60 V, -40 C       write_margin.sp
Hold margin, worst                     608 mV    sf, 1.60 V, -40 C       hold_margin.sp
Shortest RESET_B pulse                 547 ps    ss, 1.60 V, 100 C       pulse_width.sp
Shortest SET_B pulse                   518 ps    ss, 1.60 V, 100 C       pulse_width.sp
Shortest RESET_B pulse                 332 ps    tt, 1.80 V, 25 C        pulse_width.sp
Shortest SET_B pulse                   322 ps    tt, 1.80 V, 25 C        pulse_width.sp
RESET_B fight current                  23 uA     tt, 1.80 V, 25 C        fight_current.sp
SET_B fight current                    25 uA     tt, 1.80 V, 25 C        fight_current.sp
RESET_B fight current, range           10-36 uA  every point             fight_current.sp
SET_B fight current, range             12-46 uA  every point             fight_current.sp
Capture and hold, failed samples       0 of 150  every point             function.sp
=====================================  ========  ======================  ===============

The margins cover all 20 points (five corners, 1.60 and 1.95 V, -40 and
100 C). The pulses and the function check cover each corner at 1.60 V and
100 C, 1.80 V and 25 C, and 1.95 V and -40 C. The fight currents cover the
four margin points of each corner and 1.80 V at 25 C. The highest RESET_B
current is at fs, 1.95 V, 100 C and the highest SET_B current at ff, 1.95 V,
-40 C.

3. Benches
==========

Each bench in study/sizing/ includes corner.lib, sizes.sp and the simulation
netlist from its working folder, and the Makefile runs it in one folder a
corner, at most three at a time. The simulation netlist is made from the
rendered CDL by netlist.awk. It drops the unit of W and L, because the kit
models set a scale of 1 um, and it brings out T1's dn side as dt1 and T4's
sf side as st4, so that a bench can place a source in series there.

The benches are listed below.

================  ===============================================================
Bench             Method
================  ===============================================================
write_margin.sp   CLK low. The source between dn and dt1 starts at the full
                  supply against the write, where T1 forces the old value, and
                  is swept towards 0 V. The margin is the source voltage at
                  which mb crosses half the supply.
hold_margin.sp    CLK low, D opposite to the stored value. The stored value is
                  loaded by a SET_B or RESET_B pulse, then the source between
                  sf and st4 ramps by 1 mV/ns. The margin is the source voltage
                  at which sb crosses half the supply.
pulse_width.sp    CLK rises, then a SET_B or RESET_B pulse with edges of 20 ps
                  is applied, with D opposing the forced state. A pulse passes
                  when Q and Q_N keep the forced state from the release until
                  0.5 ns after CLK falls. The width is taken at the 50% points.
fight_current.sp  CLK low, SET_B or RESET_B asserted, D opposing. The figure is
                  the current from VPWR.
function.sp       Five rising edges. D changes once while CLK is high and once
                  while it is low, and Q and Q_N are sampled in both levels.
================  ===============================================================

4. Layout
=========

The layout generator placed the devices in netlist order and routed them in
a channel from y = 1.095 to 4.345 um, with six met1 tracks and gate contacts
both above the N row and below the P row. The rows left room for one finger
of every nfet and of each pfet up to 0.64 um. The pfets of 1.0 um were split
as listed below. The figures come from ``make views`` and from
``signoff run signoff/pomx_core.toml``.

=======================  =================================
Item                     Value
=======================  =================================
Width                    27.60 um (60 sites)
Area                     150.14 um2
Area to the kit flop     4.62 (sky130_fd_sc_hd__dfbbp_1, 32.53 um2)
Pd, Pt1, Pqn1, Pq1       two fingers of 0.5 um
Other devices            one finger
=======================  =================================

The area is set by the gate contacts. Each contact needs a column whose
strip on its own side carries no signal and whose neighbouring gates are of
its own net or end at the other contact level, so most units are separated
by an empty column, and the long keeper gates take nine sites.

The density work since then has brought the flop to 56 sites with the same
device sizes, by a search over unit orders, strips shared between unequal
finger widths and gate contacts over their own gates, and then to 53 sites
by split gates and rows placed on their own, with the keeper's short P
gates no longer standing under its 2 um nfet. Its widths, columns and wire
loads in each state are in doc/reports/density.rst.

5. Limits of this study
========================

The figures above were taken on the schematic with 1 fF loads. The margins
were read from a sweep with a 1 mV step rather than bisected. The margin
study on the extracted netlist, with its bisection, setting devices and
second methods, is in doc/reports/margins.rst. It found 253.5 mV writing a 1
and 581.2 mV of hold margin at the worst points, both above their bounds, so
no device was re-sized for it. No Monte Carlo run was made. The falling CLK edge of 1.5 ns with D opposite
to Q, the clock-to-Q delays and pomx_dfrtp_4 and pomx_dfstp_4 were not
simulated. The slave and output devices keep the sizes of the first netlist.

6. Support cells
================

The support cells take the total widths of their kit cells where the kit
has transistors, and the layout generator splits the totals into fingers
that fit the rows. None of these sizes was simulated for this document.
The devices of each cell are listed below by their CDL names, with total
widths and lengths in um.

=============  ==========  =====  =====  ===================================================
Cell           Device      W      L      Reason
=============  ==========  =====  =====  ===================================================
pomx_inv_8     MN0         5.2    0.15   Total of sky130_fd_sc_hd__inv_8 (8 x 0.65 um),
                                         drawn as four fingers of 1.3 um.
pomx_inv_8     MP0         8.0    0.15   Total of the kit cell (8 x 1.0 um), drawn as four
                                         fingers of 2.0 um.
pomx_nand2_2   MN0, MN1    1.3    0.15   Total of each series nfet of
                                         sky130_fd_sc_hd__nand2_2 (2 x 0.65 um). Each is
                                         one finger, which the N row holds when the channel
                                         is at its minimum of 1.15 um.
pomx_nand2_2   MP0, MP1    2.0    0.15   Total of each kit pfet (2 x 1.0 um), one finger
                                         each.
pomx_conb_1    MN0         0.42   0.15   Least width of the library. It only holds LO at
                                         VGND.
pomx_conb_1    MP0         0.64   0.15   At 0.55 um the strap of HI reaches only the met1
                                         track next to the channel trunk, so the pin has
                                         no access point. 0.64 um is the next pfet model
                                         bin.
=============  ==========  =====  =====  ===================================================

pomx_fill_4 holds no devices. sky130_fd_sc_hd__conb_1 ties HI and LO to the
rails through poly resistors. pomx_conb_1 uses two transistors instead, and
each gate is driven by the other device's drain, so no gate is tied to a
rail. With HI high and LO low both devices are on and hold the outputs.
With HI low and LO high both would be off, and the off current of MP0 and
the leakage of the two drain junctions then pull HI up and LO down, so HI =
1 and LO = 0 is the only state that holds. How long the cell takes to leave
the other state at power-up was not simulated.

The cells were drawn in the widths below. The areas are set beside the kit
cells, whose row of 2.72 um is half as tall.

=============  =====  ========  ========  ========================  ========  ===========
Cell           Sites  Width um  Area um2  Kit cell                  Kit um2   Area to kit
=============  =====  ========  ========  ========================  ========  ===========
pomx_fill_4    4      1.84      10.010    sky130_fd_sc_hd__fill_4   5.005     2.00
pomx_inv_8     5      2.30      12.512    sky130_fd_sc_hd__inv_8    11.261    1.11
pomx_nand2_2   4      1.84      10.010    sky130_fd_sc_hd__nand2_2  6.256     1.60
pomx_conb_1    3      1.38      7.507     sky130_fd_sc_hd__conb_1   3.754     2.00
=============  =====  ========  ========  ========================  ========  ===========

pomx_inv_8 and pomx_nand2_2 reach their widths with outer straps
(``outer_straps = true``). pomx_inv_8 places its four fingers between rail
straps on both side columns. pomx_nand2_2 is placed mirrored, with the rail
straps of its stack and pin B on the left side column and pin A on the
column after Y. pomx_conb_1 holds its nfet and pfet in neighbouring columns
that meet on the column of the two drains, with the VGND strap on the left
side column and the VPWR strap on the right.
