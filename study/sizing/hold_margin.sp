* pomx_dfbbp_1 hold margin testbench
* ----------------------------------------------------------------------------
* hold_margin.sp  Slave hold against a series source at T4
* ----------------------------------------------------------------------------

.include corner.lib
.include sizes.sp
.include pomx_dfbbp_1.sp

* ============================================================================
* Two flops, one holding each value
* ============================================================================

* One source drives both series sources, each against its flop's stored
* value. SET_B of one flop and RESET_B of the other load the two values in
* the first nanosecond. CLK stays low, so T3 is off, and D puts mb opposite
* to sa. The source then ramps by 1 mV/ns, slow enough to read as DC.

xone  clk low  q1 q_n1 vpwr    set_b 0 vpwr dn1 dn1 sf1 st41 pomx_dfbbp_1
xzero clk high q0 q_n0 reset_b vpwr  0 vpwr dn0 dn0 sf0 st40 pomx_dfbbp_1
eone  sf1  st41 hold 0 1
ezero st40 sf0  hold 0 1

.param supply = 1.6

vhold    hold    0    pwl(0 0 2n 0 {2e-9 + supply * 1e-6} {supply})
vvpwr    vpwr    0    dc {supply}
vclk     clk     0    dc 0
vlow     low     0    dc 0
vhigh    high    vpwr dc 0
vset_b   set_b   0    pwl(0 0 1n 0 1.05n {supply})
vreset_b reset_b 0    pwl(0 0 1n 0 1.05n {supply})

* ============================================================================
* Ramps
* ============================================================================

.control
set num_threads=1
set noaskquit

foreach supply 1.60 1.95
  alterparam supply = $supply
  foreach celsius -40 100
    reset
    option temp=$celsius
    let stop = 2e-9 + $supply * 1e-6
    tran 100p $&stop 0 1n
    let half = $supply / 2
    meas tran flip_one when v(xone.sb)=half cross=1
    meas tran flip_zero when v(xzero.sb)=half cross=1
    let hold_one = (flip_one - 2e-9) * 1e6
    let hold_zero = (flip_zero - 2e-9) * 1e6
    echo result $supply $celsius $&hold_zero $&hold_one
    destroy all
  end
end

quit
.endc

.end
