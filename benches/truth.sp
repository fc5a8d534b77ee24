* pomx_dfbbp_1 truth-table testbench
* ----------------------------------------------------------------------------
* truth.sp  Reference truth table at both clock levels
* ----------------------------------------------------------------------------

* ============================================================================
* Rows
* ============================================================================
* Row n runs from 4(n-1) ns to 4n ns. Its input changes at 0.5 ns into the
* window with a 100 ps ramp, and Q and Q_N are sampled 0.2 ns before its end.
*
*   row  change            CLK  D  SET_B  RESET_B  Q  Q_N
*     1  start              0   1    1       0     0   1
*     2  SET_B low          0   1    0       0     1   1
*     3  RESET_B high       0   1    0       1     1   0
*     4  RESET_B low        0   1    0       0     1   1
*     5  SET_B high         0   1    1       0     0   1
*     6  RESET_B high       0   1    1       1     0   1
*     7  D low              0   0    1       1     0   1
*     8  D high             0   1    1       1     0   1
*     9  CLK rise           1   1    1       1     1   0
*    10  D low              1   0    1       1     1   0
*    11  CLK fall, 1.5 ns   0   0    1       1     1   0
*    12  D high             0   1    1       1     1   0
*    13  D low              0   0    1       1     1   0
*    14  CLK rise           1   0    1       1     0   1
*    15  D high             1   1    1       1     0   1
*    16  CLK fall, 1.5 ns   0   1    1       1     0   1
*    17  CLK rise           1   1    1       1     1   0
*    18  RESET_B low        1   1    1       0     0   1
*    19  SET_B low          1   1    0       0     1   1
*    20  RESET_B high       1   1    0       1     1   0
*    21  RESET_B low        1   1    0       0     1   1
*    22  SET_B high         1   1    1       0     0   1
*    23  RESET_B high       1   1    1       1     0   1
*    24  D low              1   0    1       1     0   1
*    25  CLK fall           0   0    1       1     0   1
*    26  SET_B low          0   0    0       1     1   0
*    27  SET_B high         0   0    1       1     1   0
*    28  CLK rise           1   0    1       1     0   1
*    29  SET_B low          1   0    0       1     1   0
*    30  SET_B high         1   0    1       1     1   0
*    31  CLK fall           0   0    1       1     1   0
*    32  CLK rise           1   0    1       1     0   1
*    33  CLK fall           0   0    1       1     0   1
*    34  D high             0   1    1       1     0   1
*    35  CLK rise           1   1    1       1     1   0
*    36  CLK fall           0   1    1       1     1   0
*    37  RESET_B low        0   1    1       0     0   1
*    38  RESET_B high       0   1    1       1     0   1
*
* SET_B and RESET_B are never released in the same row, because the state
* after a joint release is undefined. Rows 11 and 16 fall with the slowest
* clock transition in Liberty and D opposite to Q, so that a race through
* T1 and T3 while both nfets conduct shows up as a lost Q.

* ============================================================================
* Device under test
* ============================================================================

Vvpwr vpwr 0 {vdd}
Xdut clk d q q_n reset_b set_b 0 vpwr pomx_dfbbp_1

* output load
Cq  q   0 5f
Cqn q_n 0 5f

* ============================================================================
* Stimulus
* ============================================================================

Vclk clk 0 PWL(0 0
+ 32.5n     0       32.6n    {vdd}
+ 40.5n     {vdd}   42n      0
+ 52.5n     0       52.6n    {vdd}
+ 60.5n     {vdd}   62n      0
+ 64.5n     0       64.6n    {vdd}
+ 96.5n     {vdd}   96.6n    0
+ 108.5n    0       108.6n   {vdd}
+ 120.5n    {vdd}   120.6n   0
+ 124.5n    0       124.6n   {vdd}
+ 128.5n    {vdd}   128.6n   0
+ 136.5n    0       136.6n   {vdd}
+ 140.5n    {vdd}   140.6n   0
+ )

Vd d 0 PWL(0 {vdd}
+ 24.5n     {vdd}   24.6n    0
+ 28.5n     0       28.6n    {vdd}
+ 36.5n     {vdd}   36.6n    0
+ 44.5n     0       44.6n    {vdd}
+ 48.5n     {vdd}   48.6n    0
+ 56.5n     0       56.6n    {vdd}
+ 92.5n     {vdd}   92.6n    0
+ 132.5n    0       132.6n   {vdd}
+ )

Vset_b set_b 0 PWL(0 {vdd}
+ 4.5n      {vdd}   4.6n     0
+ 16.5n     0       16.6n    {vdd}
+ 72.5n     {vdd}   72.6n    0
+ 84.5n     0       84.6n    {vdd}
+ 100.5n    {vdd}   100.6n   0
+ 104.5n    0       104.6n   {vdd}
+ 112.5n    {vdd}   112.6n   0
+ 116.5n    0       116.6n   {vdd}
+ )

Vreset_b reset_b 0 PWL(0 0
+ 8.5n      0       8.6n     {vdd}
+ 12.5n     {vdd}   12.6n    0
+ 20.5n     0       20.6n    {vdd}
+ 68.5n     {vdd}   68.6n    0
+ 76.5n     0       76.6n    {vdd}
+ 80.5n     {vdd}   80.6n    0
+ 88.5n     0       88.6n    {vdd}
+ 144.5n    {vdd}   144.6n   0
+ 148.5n    0       148.6n   {vdd}
+ )

* ============================================================================
* Checks
* ============================================================================

.control
set num_threads=1
tran 10p 152n

* waveforms for truth_levels.py
set wr_singlescale
set wr_vecnames
wrdata truth_wave.txt v(q) v(q_n)

* Sample on a uniform 10 ps grid, so that row n is point 400n - 20.
linearize v(q) v(q_n) v(vpwr)
let rail = v(vpwr)[0]

* expected levels, rows 1 to 38
compose q_want   values 0 1 1 1 0 0 0 0 1 1 1 1 1 0 0 0 1 0 1 1 1 0 0 0 0 1 1 0 1 1 1 0 0 0 1 1 0 0
compose q_n_want values 1 1 0 1 1 1 1 1 0 0 0 0 0 1 1 1 0 1 1 0 1 1 1 1 1 0 0 1 0 0 0 1 1 1 0 0 1 1

* judge every row
echo "row sample_s q_want q_n_want q_v q_n_v failed" > truth_rows.txt
let rows_checked = 0
let rows_failed  = 0
let row = 1
while row le length(q_want)
  let sample = 400*row - 20
  let sample_s = sample*10p
  let q_w  = q_want[row - 1]
  let qn_w = q_n_want[row - 1]
  let q_v  = v(q)[sample]
  let qn_v = v(q_n)[sample]
  let q_bad  = q_w*(q_v lt 0.9*rail) + (1 - q_w)*(q_v gt 0.1*rail)
  let qn_bad = qn_w*(qn_v lt 0.9*rail) + (1 - qn_w)*(qn_v gt 0.1*rail)
  let failed = (q_bad + qn_bad) gt 0
  echo "$&row $&sample_s $&q_w $&qn_w $&q_v $&qn_v $&failed" >> truth_rows.txt
  if failed
    echo "truth row $&row fails, Q $&q_v V and Q_N $&qn_v V, expected $&q_w and $&qn_w"
  end
  let rows_checked = rows_checked + 1
  let rows_failed  = rows_failed + failed
  let row = row + 1
end

echo "rows_checked = $&rows_checked"
echo "rows_failed = $&rows_failed"
.endc

.end
