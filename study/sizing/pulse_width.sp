* pomx_dfbbp_1 asynchronous pulse testbench
* ----------------------------------------------------------------------------
* pulse_width.sp  Shortest SET_B and RESET_B pulse, CLK high
* ----------------------------------------------------------------------------

.include corner.lib
.include sizes.sp
.include pomx_dfbbp_1.sp

.param supply = 1.6
.param width  = 1n
.param data   = 0
.param edge   = 20p

* ============================================================================
* Flop and stimulus
* ============================================================================

* CLK rises at 1 ns and captures D, which already opposes the state that the
* pulse forces. The pulse starts at 3 ns and CLK falls at 10 ns. The width
* is taken between the 50% points of the pulse edges.

xdut clk d q q_n reset_b set_b 0 vpwr dn dn sf sf pomx_dfbbp_1

vvpwr    vpwr    0 dc {supply}
vclk     clk     0 pulse(0 {supply} 1n {edge} {edge} 9n 100n)
vd       d       0 dc {data * supply}
vset_b   set_b   0 pulse({supply} {data * supply} 3n {edge} {edge} {width - edge} 100n)
vreset_b reset_b 0 pulse({supply} {(1 - data) * supply} 3n {edge} {edge} {width - edge} 100n)

* ============================================================================
* Searches
* ============================================================================

* A pulse passes when Q and Q_N hold the forced state from its release until
* 0.5 ns after CLK has fallen. Nine halvings of 5 ns give 10 ps.

.control
set num_threads=1
set noaskquit
set supplies = ( 1.60 1.80 1.95 )
set temperatures = ( 100 25 -40 )

foreach point 1 2 3
  set supply = $supplies[$point]
  set celsius = $temperatures[$point]
  alterparam supply = $supply

  * data 1 is the RESET_B search, data 0 the SET_B search
  foreach data 1 0
    alterparam data = $data
    let fail = 0
    let pass = 5e-9
    let steps = 0
    while steps < 9
      let trial = (fail + pass) / 2
      alterparam width = $&trial
      reset
      option temp=$celsius
      tran 5p 10.6n
      let release = 3e-9 + trial + 2e-11
      if $data = 1
        meas tran forced_low max v(q) from=$&release to=10.5n
        meas tran forced_high min v(q_n) from=$&release to=10.5n
      else
        meas tran forced_low max v(q_n) from=$&release to=10.5n
        meas tran forced_high min v(q) from=$&release to=10.5n
      end
      set upper = $&forced_low
      set lower = $&forced_high
      destroy all

      if ($upper < $supply / 2) & ($lower > $supply / 2)
        let pass = trial
      else
        let fail = trial
      end
      let steps = steps + 1
    end
    echo result $supply $celsius $data $&pass
  end
end

quit
.endc

.end
