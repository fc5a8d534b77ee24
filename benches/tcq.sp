* pomx_dfbbp_1 clock-to-Q testbench beside sky130_fd_sc_hd__dfbbp_1
* ----------------------------------------------------------------------------
* tcq.sp  Clock-to-Q into 50 fF, rising and falling
* ----------------------------------------------------------------------------

* ============================================================================
* Sequence
* ============================================================================
* Both flops share every input. RESET_B is released at 1 ns with D high, CLK
* rises at 3 ns and Q rises. D falls at 4 ns, CLK falls at 5 ns and rises at
* 7 ns, and Q falls. Every input is a straight 100 ps ramp. Delays run from
* CLK at half the supply to Q at half the supply.

* ============================================================================
* Devices under test
* ============================================================================

Vvpwr vpwr 0 {vdd}
Xdut clk d q q_n reset_b vpwr 0 vpwr pomx_dfbbp_1
Xkit clk d reset_b vpwr 0 0 vpwr vpwr kit_q kit_q_n sky130_fd_sc_hd__dfbbp_1

* output load
Cq     q     0 50f
Ckit_q kit_q 0 50f

* ============================================================================
* Stimulus
* ============================================================================

Vclk clk 0 PWL(0 0
+ 2.95n     0       3.05n    {vdd}
+ 4.95n     {vdd}   5.05n    0
+ 6.95n     0       7.05n    {vdd}
+ )

Vd d 0 PWL(0 {vdd}
+ 3.95n     {vdd}   4.05n    0
+ )

Vreset_b reset_b 0 PWL(0 0
+ 0.95n     0       1.05n    {vdd}
+ )

* ============================================================================
* Measurements
* ============================================================================

.control
set num_threads=1
tran 2p 9n

* waveforms for tcq_read.py
set wr_singlescale
set wr_vecnames
wrdata tcq_wave.txt v(clk) v(q) v(kit_q) v(vpwr)

let half = v(vpwr)[0]/2
meas tran q_rise_s     trig v(clk) val=$&half rise=1 targ v(q)     val=$&half rise=1
meas tran q_fall_s     trig v(clk) val=$&half rise=2 targ v(q)     val=$&half fall=1
meas tran kit_q_rise_s trig v(clk) val=$&half rise=1 targ v(kit_q) val=$&half rise=1
meas tran kit_q_fall_s trig v(clk) val=$&half rise=2 targ v(kit_q) val=$&half fall=1

let q_rise_ps     = q_rise_s*1e12
let q_fall_ps     = q_fall_s*1e12
let kit_q_rise_ps = kit_q_rise_s*1e12
let kit_q_fall_ps = kit_q_fall_s*1e12

* figures for tcq_read.py
echo "q_rise_ps q_fall_ps kit_q_rise_ps kit_q_fall_ps" > tcq_meas.txt
echo "$&q_rise_ps $&q_fall_ps $&kit_q_rise_ps $&kit_q_fall_ps" >> tcq_meas.txt

echo "q_rise_ps = $&q_rise_ps"
echo "q_fall_ps = $&q_fall_ps"
echo "kit_q_rise_ps = $&kit_q_rise_ps"
echo "kit_q_fall_ps = $&kit_q_fall_ps"
.endc

.end
