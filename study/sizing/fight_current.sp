* pomx_dfbbp_1 fight current testbench
* ----------------------------------------------------------------------------
* fight_current.sp  Supply current with SET_B or RESET_B asserted
* ----------------------------------------------------------------------------

.include corner.lib
.include sizes.sp
.include pomx_dfbbp_1.sp

* ============================================================================
* Flop
* ============================================================================

xdut clk d q q_n reset_b set_b 0 vpwr dn dn sf sf pomx_dfbbp_1

vvpwr    vpwr    0 dc 1.6
vclk     clk     0 dc 0
vd       d       0 dc 0
vset_b   set_b   0 dc 1.6
vreset_b reset_b 0 dc 1.6

* ============================================================================
* Operating points
* ============================================================================

* CLK is low, so T1 drives ma from D while the asserted input forces the
* keeper mf the other way.

.control
set num_threads=1
set noaskquit
set supplies = ( 1.60 1.60 1.80 1.95 1.95 )
set temperatures = ( -40 100 25 -40 100 )

foreach point 1 2 3 4 5
  set supply = $supplies[$point]
  set celsius = $temperatures[$point]
  option temp=$celsius
  alter vvpwr dc=$supply

  * RESET_B asserted, D high
  alter vd dc=$supply
  alter vset_b dc=$supply
  alter vreset_b dc=0
  op
  let reset_current = -i(vvpwr)
  set reset = $&reset_current
  set reset_ma = $&v(xdut.ma)
  destroy all

  * SET_B asserted, D low
  alter vd dc=0
  alter vset_b dc=0
  alter vreset_b dc=$supply
  op
  let set_current = -i(vvpwr)
  echo result $supply $celsius $reset $&set_current $reset_ma $&v(xdut.ma)
  destroy all
end

quit
.endc

.end
