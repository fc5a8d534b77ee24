* pomx_dfbbp_1 write margin testbench
* ----------------------------------------------------------------------------
* write_margin.sp  Master write against the keeper
* ----------------------------------------------------------------------------

.include corner.lib
.include sizes.sp
.include pomx_dfbbp_1.sp

* ============================================================================
* Flop with a series source between dn and T1
* ============================================================================

xdut clk d q q_n reset_b set_b 0 vpwr dn dt1 sf sf pomx_dfbbp_1
vwrite dn dt1 dc 0

vvpwr    vpwr    0 dc 1.6
vclk     clk     0 dc 0
vd       d       0 dc 0
vset_b   set_b   0 dc 1.6
vreset_b reset_b 0 dc 1.6

* ============================================================================
* Sweeps
* ============================================================================

* Each sweep starts with the source at the full supply, where T1 forces ma to
* the old value, and walks towards 0 V. The loop then holds the old value
* until the write wins, so the crossing of mb is the margin.

.control
set num_threads=1
set noaskquit

foreach supply 1.60 1.95
  alter vvpwr dc=$supply
  alter vset_b dc=$supply
  alter vreset_b dc=$supply
  let half = $supply / 2

  foreach celsius -40 100
    option temp=$celsius

    * writing 1
    alter vd dc=0
    dc vwrite $supply 0 -1m
    meas dc crossing when v(xdut.mb)=half cross=1
    let write_one = crossing
    set one = $&write_one

    * writing 0
    alter vd dc=$supply
    let start = -$supply
    dc vwrite $&start 0 1m
    meas dc crossing when v(xdut.mb)=half cross=1
    let write_zero = -crossing

    echo result $supply $celsius $&write_zero $one
    destroy all
  end
end

quit
.endc

.end
