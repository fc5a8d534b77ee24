* pomx_dfbbp_1 function testbench
* ----------------------------------------------------------------------------
* function.sp  Capture on the rising edge, hold on both levels
* ----------------------------------------------------------------------------

.include corner.lib
.include sizes.sp
.include pomx_dfbbp_1.sp

.param supply = 1.8

* ============================================================================
* Flop and stimulus
* ============================================================================

* CLK rises at 2, 6, 10, 14 and 18 ns with D at 1, 0, 1, 1 and 0. D takes
* the opposite value from 1 ns after each rising edge until 1 ns before the
* next, so it changes once while CLK is high and once while it is low.

xdut clk d q q_n vpwr vpwr 0 vpwr dn dn sf sf pomx_dfbbp_1
cq   q   0 5f
cq_n q_n 0 5f

vvpwr vpwr 0 dc {supply}
vclk  clk  0 pulse(0 {supply} 2n 50p 50p 1.95n 4n)
vd    d    0 pwl(0 {supply}   3n {supply}   3.05n 0         5n 0         5.05n 0
+                7n 0         7.05n {supply} 9n {supply}   9.05n {supply}
+                11n {supply} 11.05n 0       13n 0         13.05n {supply}
+                15n {supply} 15.05n 0       17n 0         17.05n 0
+                19n 0        19.05n {supply})

* ============================================================================
* Checks
* ============================================================================

* Q is sampled 1.8 ns after each rising edge, with CLK still high, and
* 3.8 ns after it, with CLK low. Q_N must be the complement each time.

.control
set num_threads=1
set noaskquit
set supplies = ( 1.60 1.80 1.95 )
set temperatures = ( 100 25 -40 )
set edges = ( 2 6 10 14 18 )
set values = ( 1 0 1 1 0 )

foreach point 1 2 3
  set supply = $supplies[$point]
  set celsius = $temperatures[$point]
  alterparam supply = $supply
  reset
  option temp=$celsius
  tran 5p 22n

  let failures = 0
  foreach edge 1 2 3 4 5
    foreach delay 1.8 3.8
      let sample = ($edges[$edge] + $delay) * 1e-9
      meas tran level find v(q) at=$&sample
      meas tran complement find v(q_n) at=$&sample
      let expected = $values[$edge] * $supply
      if (abs(level - expected) > $supply / 4) | (abs(complement + expected - $supply) > $supply / 4)
        let failures = failures + 1
      end
    end
  end
  echo result $supply $celsius $&failures
  destroy all
end

quit
.endc

.end
