* pomx_dfbbp_1 energy testbench beside sky130_fd_sc_hd__dfbbp_1
* ----------------------------------------------------------------------------
* energy.sp  Energy per clock cycle, dividing and with D held
* ----------------------------------------------------------------------------

* ============================================================================
* Sequence
* ============================================================================
* Four flops run side by side, each with its VPWR (and the kit flop's VPB)
* on its own source. Their clock chains, loads, RESET_B and SET_B are fed
* from vpwr, so each flop source carries the flop alone. Every flop has four
* pomx_inv_2 on Q and four on Q_N, and its clock from a source with 100 ps
* edges through two pomx_inv_2, at 500 MHz.
*
*   flop         cell                       D
*   Xdut         pomx_dfbbp_1               Q_N, divides by two
*   Xdut_clock   pomx_dfbbp_1               low, Q stays low
*   Xkit         sky130_fd_sc_hd__dfbbp_1   Q_N, divides by two
*   Xkit_clock   sky130_fd_sc_hd__dfbbp_1   low, Q stays low
*
* RESET_B is low until 0.5 ns and the first clock edge starts at 1 ns. After
* four cycles of settling, each source's current is integrated over 16
* cycles, from 9 ns to 41 ns, where the clock sources start their rising
* edges and the flops are quiet. The energy of a cycle is the charge times
* the supply over 16.
*
* energy_read.py checks from energy_wave.txt that Q of each dividing flop
* changes once a cycle and Q of the others never. It reads every net of Xdut
* from the same file, and the capacitors and devices of pomx_dfbbp_1 from
* cells.spice in the run folder, which is the netlist that signoff simulated.

* ============================================================================
* Supplies
* ============================================================================

Vvpwr vpwr 0 {vdd}

Vdut       dut_vpwr       0 {vdd}
Vdut_clock dut_clock_vpwr 0 {vdd}
Vkit       kit_vpwr       0 {vdd}
Vkit_clock kit_clock_vpwr 0 {vdd}

Vreset_b reset_b 0 PWL(0 0 0.5n 0 0.6n {vdd})

* ============================================================================
* pomx_dfbbp_1
* ============================================================================

* dividing
Vsrc src 0 PULSE(0 {vdd} 1n 100p 100p 0.9n 2n)
Xclk1 src 0 vpwr clk_b pomx_inv_2
Xclk2 clk_b 0 vpwr clk pomx_inv_2
Xdut clk q_n q q_n reset_b vpwr 0 dut_vpwr pomx_dfbbp_1
Xq1  q   0 vpwr q_y1  pomx_inv_2
Xq2  q   0 vpwr q_y2  pomx_inv_2
Xq3  q   0 vpwr q_y3  pomx_inv_2
Xq4  q   0 vpwr q_y4  pomx_inv_2
Xqn1 q_n 0 vpwr qn_y1 pomx_inv_2
Xqn2 q_n 0 vpwr qn_y2 pomx_inv_2
Xqn3 q_n 0 vpwr qn_y3 pomx_inv_2
Xqn4 q_n 0 vpwr qn_y4 pomx_inv_2

* clock alone
Vclock_src clock_src 0 PULSE(0 {vdd} 1n 100p 100p 0.9n 2n)
Xclock_clk1 clock_src 0 vpwr clock_clk_b pomx_inv_2
Xclock_clk2 clock_clk_b 0 vpwr clock_clk pomx_inv_2
Xdut_clock clock_clk 0 clock_q clock_q_n reset_b vpwr 0 dut_clock_vpwr pomx_dfbbp_1
Xclock_q1  clock_q   0 vpwr clock_q_y1  pomx_inv_2
Xclock_q2  clock_q   0 vpwr clock_q_y2  pomx_inv_2
Xclock_q3  clock_q   0 vpwr clock_q_y3  pomx_inv_2
Xclock_q4  clock_q   0 vpwr clock_q_y4  pomx_inv_2
Xclock_qn1 clock_q_n 0 vpwr clock_qn_y1 pomx_inv_2
Xclock_qn2 clock_q_n 0 vpwr clock_qn_y2 pomx_inv_2
Xclock_qn3 clock_q_n 0 vpwr clock_qn_y3 pomx_inv_2
Xclock_qn4 clock_q_n 0 vpwr clock_qn_y4 pomx_inv_2

* ============================================================================
* sky130_fd_sc_hd__dfbbp_1
* ============================================================================

* dividing
Vkit_src kit_src 0 PULSE(0 {vdd} 1n 100p 100p 0.9n 2n)
Xkit_clk1 kit_src 0 vpwr kit_clk_b pomx_inv_2
Xkit_clk2 kit_clk_b 0 vpwr kit_clk pomx_inv_2
Xkit kit_clk kit_q_n reset_b vpwr 0 0 kit_vpwr kit_vpwr kit_q kit_q_n sky130_fd_sc_hd__dfbbp_1
Xkit_q1  kit_q   0 vpwr kit_q_y1  pomx_inv_2
Xkit_q2  kit_q   0 vpwr kit_q_y2  pomx_inv_2
Xkit_q3  kit_q   0 vpwr kit_q_y3  pomx_inv_2
Xkit_q4  kit_q   0 vpwr kit_q_y4  pomx_inv_2
Xkit_qn1 kit_q_n 0 vpwr kit_qn_y1 pomx_inv_2
Xkit_qn2 kit_q_n 0 vpwr kit_qn_y2 pomx_inv_2
Xkit_qn3 kit_q_n 0 vpwr kit_qn_y3 pomx_inv_2
Xkit_qn4 kit_q_n 0 vpwr kit_qn_y4 pomx_inv_2

* clock alone
Vkit_clock_src kit_clock_src 0 PULSE(0 {vdd} 1n 100p 100p 0.9n 2n)
Xkit_clock_clk1 kit_clock_src 0 vpwr kit_clock_clk_b pomx_inv_2
Xkit_clock_clk2 kit_clock_clk_b 0 vpwr kit_clock_clk pomx_inv_2
Xkit_clock kit_clock_clk 0 reset_b vpwr 0 0 kit_clock_vpwr kit_clock_vpwr kit_clock_q kit_clock_q_n sky130_fd_sc_hd__dfbbp_1
Xkit_clock_q1  kit_clock_q   0 vpwr kit_clock_q_y1  pomx_inv_2
Xkit_clock_q2  kit_clock_q   0 vpwr kit_clock_q_y2  pomx_inv_2
Xkit_clock_q3  kit_clock_q   0 vpwr kit_clock_q_y3  pomx_inv_2
Xkit_clock_q4  kit_clock_q   0 vpwr kit_clock_q_y4  pomx_inv_2
Xkit_clock_qn1 kit_clock_q_n 0 vpwr kit_clock_qn_y1 pomx_inv_2
Xkit_clock_qn2 kit_clock_q_n 0 vpwr kit_clock_qn_y2 pomx_inv_2
Xkit_clock_qn3 kit_clock_q_n 0 vpwr kit_clock_qn_y3 pomx_inv_2
Xkit_clock_qn4 kit_clock_q_n 0 vpwr kit_clock_qn_y4 pomx_inv_2

* ============================================================================
* Measurements
* ============================================================================

.control
set num_threads=1

let start  = 9n
let stop   = 41n
let cycles = 16

* A step of 10 ps gives every energy within 0.4% of a 5 ps step at tt, in
* half the time.
tran 10p 41.04n

* A source that delivers power carries a negative current in ngspice, so
* each integral is negated to give the energy drawn.
let supply = v(dut_vpwr)[0]
meas tran dut_charge_c        integ i(vdut)       from=$&start to=$&stop
meas tran dut_clock_charge_c  integ i(vdut_clock) from=$&start to=$&stop
meas tran kit_charge_c        integ i(vkit)       from=$&start to=$&stop
meas tran kit_clock_charge_c  integ i(vkit_clock) from=$&start to=$&stop

let energy_fj           = -dut_charge_c*supply/cycles*1e15
let clock_energy_fj     = -dut_clock_charge_c*supply/cycles*1e15
let kit_energy_fj       = -kit_charge_c*supply/cycles*1e15
let kit_clock_energy_fj = -kit_clock_charge_c*supply/cycles*1e15

* every net of the dividing pomx_dfbbp_1 and Q of the others, for energy_read.py
set wr_singlescale
set wr_vecnames
wrdata energy_wave.txt v(clk) v(q) v(q_n) v(xdut.clkn) v(xdut.clkp) v(xdut.dn) v(xdut.ma) v(xdut.mb) v(xdut.xmb) v(xdut.xmf) v(xdut.sa) v(xdut.sb) v(xdut.sf) v(xdut.xsb) v(xdut.xsf) v(xdut.qi) v(xdut.qni) v(kit_q) v(clock_q) v(kit_clock_q) v(dut_vpwr)

* figures for energy_read.py
echo "start_s stop_s cycles energy_fj clock_energy_fj kit_energy_fj kit_clock_energy_fj" > energy_meas.txt
echo "$&start $&stop $&cycles $&energy_fj $&clock_energy_fj $&kit_energy_fj $&kit_clock_energy_fj" >> energy_meas.txt

echo "energy_fj = $&energy_fj"
echo "clock_energy_fj = $&clock_energy_fj"
echo "kit_energy_fj = $&kit_energy_fj"
echo "kit_clock_energy_fj = $&kit_clock_energy_fj"
.endc

.end
