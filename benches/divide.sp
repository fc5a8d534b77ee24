* pomx_dfbbp_1 divide-by-two testbench beside sky130_fd_sc_hd__dfbbp_1
* ----------------------------------------------------------------------------
* divide.sp  Q_N to D at 500 MHz, and the highest dividing clock
* ----------------------------------------------------------------------------

* ============================================================================
* Runs
* ============================================================================
* Each flop has Q_N tied to D, four pomx_inv_2 on Q and four on Q_N, and its
* clock from a source with 100 ps edges through two pomx_inv_2. RESET_B is
* low until 0.5 ns, and the first clock edge starts at 1 ns. Cycle k ends k
* periods later, where the source starts its next edge, and Q and Q_N must
* then be within 10% of their rails, Q high after odd cycles. Each run stops
* 40 ps after its last cycle, before the next edge reaches the flop.
*
*   run  pomx_dfbbp_1 and kit period   setup lead of D
*     0  2 ns (500 MHz), the bench     1 ns, must capture
*     1  0.2 ns, must fail             -0.5 ns, must not capture
*     2+ bisection of both brackets    bisection of both brackets
*
* Both periods are bisected on a log scale in a fixed number of steps. Two
* more pomx_dfbbp_1 measure the setup of D rising and falling against one
* clock edge at 2 ns, so that the highest clock can be set beside 1 / (tcq +
* setup) of the same corner. The search runs use edges of a quarter period
* below 0.4 ns, because 100 ps edges leave no high time at 0.2 ns.
*
* Later runs move the sources with alter, which needs no reset. Every vector
* that outlives a run is made before the first one, in the const plot,
* because a vector made after a tran belongs to that run's plot alone.

* ============================================================================
* Dividers
* ============================================================================

Vvpwr vpwr 0 {vdd}

Vreset_b reset_b 0 PWL(0 0 0.5n 0 0.6n {vdd})

* pomx_dfbbp_1
Vsrc src 0 PULSE(0 {vdd} 1n 100p 100p 0.9n 2n)
Xclk1 src 0 vpwr clk_b pomx_inv_2
Xclk2 clk_b 0 vpwr clk pomx_inv_2
Xdut clk q_n q q_n reset_b vpwr 0 vpwr pomx_dfbbp_1
Xq1  q   0 vpwr q_y1  pomx_inv_2
Xq2  q   0 vpwr q_y2  pomx_inv_2
Xq3  q   0 vpwr q_y3  pomx_inv_2
Xq4  q   0 vpwr q_y4  pomx_inv_2
Xqn1 q_n 0 vpwr qn_y1 pomx_inv_2
Xqn2 q_n 0 vpwr qn_y2 pomx_inv_2
Xqn3 q_n 0 vpwr qn_y3 pomx_inv_2
Xqn4 q_n 0 vpwr qn_y4 pomx_inv_2

* sky130_fd_sc_hd__dfbbp_1
Vkit_src kit_src 0 PULSE(0 {vdd} 1n 100p 100p 0.9n 2n)
Xkit_clk1 kit_src 0 vpwr kit_clk_b pomx_inv_2
Xkit_clk2 kit_clk_b 0 vpwr kit_clk pomx_inv_2
Xkit kit_clk kit_q_n reset_b vpwr 0 0 vpwr vpwr kit_q kit_q_n sky130_fd_sc_hd__dfbbp_1
Xkit_q1  kit_q   0 vpwr kit_q_y1  pomx_inv_2
Xkit_q2  kit_q   0 vpwr kit_q_y2  pomx_inv_2
Xkit_q3  kit_q   0 vpwr kit_q_y3  pomx_inv_2
Xkit_q4  kit_q   0 vpwr kit_q_y4  pomx_inv_2
Xkit_qn1 kit_q_n 0 vpwr kit_qn_y1 pomx_inv_2
Xkit_qn2 kit_q_n 0 vpwr kit_qn_y2 pomx_inv_2
Xkit_qn3 kit_q_n 0 vpwr kit_qn_y3 pomx_inv_2
Xkit_qn4 kit_q_n 0 vpwr kit_qn_y4 pomx_inv_2

* ============================================================================
* Setup of D
* ============================================================================
* The rising flop starts reset and the falling one set. D moves with a
* 100 ps ramp that starts the lead before the clock source's edge.

Vsu_src su_src 0 PWL(0 0 2n 0 2.1n {vdd})

Vrise_d rise_d 0 PWL(0 0 1n 0 1.1n {vdd})
Xrise_clk1 su_src 0 vpwr rise_clk_b pomx_inv_2
Xrise_clk2 rise_clk_b 0 vpwr rise_clk pomx_inv_2
Xrise rise_clk rise_d rise_q rise_q_n reset_b vpwr 0 vpwr pomx_dfbbp_1

Vfall_d fall_d 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Xfall_clk1 su_src 0 vpwr fall_clk_b pomx_inv_2
Xfall_clk2 fall_clk_b 0 vpwr fall_clk pomx_inv_2
Xfall fall_clk fall_d fall_q fall_q_n vpwr reset_b 0 vpwr pomx_dfbbp_1

* ============================================================================
* Checks
* ============================================================================

.control
set num_threads=1

let step      = 20p
let start     = 1n
let cycles    = 16
let searches  = 8
let su_edge   = 2n
let su_sample = 3.5n

* brackets: periods that divide and fail, setup leads that capture and miss
let period_pass     = 2n
let period_fail     = 0.2n
let kit_period_pass = 2n
let kit_period_fail = 0.2n
let rise_pass = 1n
let rise_fail = -0.5n
let fall_pass = 1n
let fall_fail = -0.5n

* vectors that outlive a run
let run               = 0
let runs              = searches + 2
let supply            = 0
let period_now        = period_pass
let kit_period_now    = kit_period_pass
let rise_now          = rise_pass
let fall_now          = fall_pass
let failed            = 0
let kit_failed        = 0
let rise_ok           = 0
let fall_ok           = 0
let cycles_failed     = 0
let kit_cycles_failed = 0
let bracket_failed    = 0
let qn_fall_time      = 0
let qn_rise_time      = 0
let rise_clk_time     = 0
let fall_clk_time     = 0

while run lt runs

  * this run's point
  if run eq 1
    let period_now     = period_fail
    let kit_period_now = kit_period_fail
    let rise_now       = rise_fail
    let fall_now       = fall_fail
  end
  if run gt 1
    let period_now     = sqrt(period_pass*period_fail)
    let kit_period_now = sqrt(kit_period_pass*kit_period_fail)
    let rise_now       = (rise_pass + rise_fail)/2
    let fall_now       = (fall_pass + fall_fail)/2
  end
  if run gt 0
    let edge     = min(100p, period_now/4)
    let high     = period_now/2 - edge
    let kit_edge = min(100p, kit_period_now/4)
    let kit_high = kit_period_now/2 - kit_edge
    let rise_at  = su_edge - rise_now
    let rise_end = rise_at + 100p
    let fall_at  = su_edge - fall_now
    let fall_end = fall_at + 100p
    alter @vsrc[pulse]     = [ 0 $&supply 1n $&edge $&edge $&high $&period_now ]
    alter @vkit_src[pulse] = [ 0 $&supply 1n $&kit_edge $&kit_edge $&kit_high $&kit_period_now ]
    alter @vrise_d[pwl]    = [ 0 0 $&rise_at 0 $&rise_end $&supply ]
    alter @vfall_d[pwl]    = [ 0 $&supply $&fall_at $&supply $&fall_end 0 ]
  end

  let longest = period_now
  if kit_period_now gt period_now
    let longest = kit_period_now
  end
  let stop = start + cycles*longest + 2*step
  tran $&step $&stop

  * raw waveform and delays of the bench run, for divide_read.py
  if run eq 0
    let supply = v(vpwr)[0]
    let half   = supply/2
    set wr_singlescale
    set wr_vecnames
    wrdata divide_wave.txt v(clk) v(q) v(q_n) v(vpwr)
    meas tran qn_fall_s  trig v(clk) val=$&half rise=1 targ v(q_n) val=$&half fall=1
    meas tran qn_rise_s  trig v(clk) val=$&half rise=2 targ v(q_n) val=$&half rise=1
    meas tran rise_clk_s when v(rise_clk)=$&half rise=1
    meas tran fall_clk_s when v(fall_clk)=$&half rise=1
    let qn_fall_time  = qn_fall_s
    let qn_rise_time  = qn_rise_s
    let rise_clk_time = rise_clk_s
    let fall_clk_time = fall_clk_s
  end

  linearize v(q) v(q_n) v(kit_q) v(kit_q_n) v(rise_q) v(rise_q_n) v(fall_q) v(fall_q_n)
  let high_level = 0.9*supply
  let low_level  = 0.1*supply

  * cycles of both dividers
  let failed     = 0
  let kit_failed = 0
  let cycle = 1
  while cycle le cycles
    let want = cycle - 2*floor(cycle/2)
    let sample     = floor((start + cycle*period_now)/step + 0.5)
    let kit_sample = floor((start + cycle*kit_period_now)/step + 0.5)
    let q_v      = v(q)[sample]
    let qn_v     = v(q_n)[sample]
    let kit_q_v  = v(kit_q)[kit_sample]
    let kit_qn_v = v(kit_q_n)[kit_sample]
    let bad     = want*((q_v lt high_level) + (qn_v gt low_level)) + (1 - want)*((q_v gt low_level) + (qn_v lt high_level))
    let kit_bad = want*((kit_q_v lt high_level) + (kit_qn_v gt low_level)) + (1 - want)*((kit_q_v gt low_level) + (kit_qn_v lt high_level))
    let failed     = failed + (bad gt 0)
    let kit_failed = kit_failed + (kit_bad gt 0)
    let cycle = cycle + 1
  end

  * setup flops
  let index = floor(su_sample/step + 0.5)
  let rise_ok = (v(rise_q)[index] gt high_level)*(v(rise_q_n)[index] lt low_level)
  let fall_ok = (v(fall_q)[index] lt low_level)*(v(fall_q_n)[index] gt high_level)

  * the bench run, and both brackets
  if run eq 0
    let cycles_failed     = failed
    let kit_cycles_failed = kit_failed
    echo "start_s period_s cycles cycles_failed" > divide_meas.txt
    echo "$&start $&period_now $&cycles $&failed" >> divide_meas.txt
    let bracket_failed = (failed gt 0) + (kit_failed gt 0) + (1 - rise_ok) + (1 - fall_ok)
  end
  if run eq 1
    let bracket_failed = bracket_failed + (failed eq 0) + (kit_failed eq 0) + rise_ok + fall_ok
  end

  * bisection
  if run gt 1
    if failed eq 0
      let period_pass = period_now
    else
      let period_fail = period_now
    end
    if kit_failed eq 0
      let kit_period_pass = kit_period_now
    else
      let kit_period_fail = kit_period_now
    end
    if rise_ok
      let rise_pass = rise_now
    else
      let rise_fail = rise_now
    end
    if fall_ok
      let fall_pass = fall_now
    else
      let fall_fail = fall_now
    end
  end

  let run = run + 1
  if bracket_failed gt 0
    echo "divide: a search bracket does not hold after run $&run, so no highest clock is given"
    let run = runs
  end
end

echo "cycles_checked = $&cycles"
echo "cycles_failed = $&cycles_failed"
echo "kit_cycles_failed = $&kit_cycles_failed"

if bracket_failed eq 0
  * setup from D's half-supply point to the clock pin's, at the passing lead
  let setup_rise_s = rise_clk_time - (su_edge - rise_pass + 50p)
  let setup_fall_s = fall_clk_time - (su_edge - fall_pass + 50p)
  let loop_s = qn_rise_time + setup_rise_s
  if qn_fall_time + setup_fall_s gt loop_s
    let loop_s = qn_fall_time + setup_fall_s
  end

  let fmax_ghz          = 1e-9/period_pass
  let kit_fmax_ghz      = 1e-9/kit_period_pass
  let fmax_estimate_ghz = 1e-9/loop_s
  let fmax_ratio        = fmax_ghz/fmax_estimate_ghz
  let qn_rise_ps        = qn_rise_time*1e12
  let qn_fall_ps        = qn_fall_time*1e12
  let setup_rise_ps     = setup_rise_s*1e12
  let setup_fall_ps     = setup_fall_s*1e12

  echo "fmax_ghz = $&fmax_ghz"
  echo "kit_fmax_ghz = $&kit_fmax_ghz"
  echo "qn_rise_ps = $&qn_rise_ps"
  echo "qn_fall_ps = $&qn_fall_ps"
  echo "setup_rise_ps = $&setup_rise_ps"
  echo "setup_fall_ps = $&setup_fall_ps"
  echo "fmax_estimate_ghz = $&fmax_estimate_ghz"
  echo "fmax_ratio = $&fmax_ratio"
end
.endc

.end
