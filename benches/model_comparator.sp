sugdsm model blocks: comparator threshold approached from below and from above, bisection
.param per={1/fclk}
.param first=50n
.param vcm=0.55
.param large=0.2
.param rising=0
.param falling=0

vsup vdd 0 {vdd}

* clock through a kit inverter, high for half a period less 10 ns
vclkin clkin 0 pulse({vdd} 0 {first} 1n 1n {per/2-10n} {per})
xclkn clk clkin 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkp clk clkin vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rst held low through the same kind of inverter
xrstn rst vdd 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstp rst vdd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Four decisions, the input changing in the middle of each low phase. The first (-large) sets q
* low before the rising trial, and the third (+large) sets q high before the falling trial.
.param t1={first+0.75*per}
.param t2={first+1.75*per}
.param t3={first+2.75*per}
vdiff vd 0 pwl(0 {-large}  {t1} {-large}  {t1+5n} {rising}  {t2} {rising}  {t2+5n} {large}
+ {t3} {large}  {t3+5n} {falling})
bsrcp srcp 0 v={vcm} + v(vd)/2
bsrcn srcn 0 v={vcm} - v(vd)/2

* INT2 output impedance and load
rsrcp srcp inp 2k
rsrcn srcn inn 2k
cinp inp 0 0.5p
cinn inn 0 0.5p

xdut vdd 0 inp inn clk rst q qb comparator

* two DAC switch gates and wiring on each output
xlqn 0 q 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlqp vdd q vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlqw q 0 cparasitic c=15f
xlbn 0 qb 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlbp vdd qb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlbw qb 0 cparasitic c=15f

.save v(q) v(qb) v(vdd)
.csparam per={per}
.csparam first={first}

.control
set noaskquit

* bisection on both thresholds at once, from a bracket of +-50 mV checked by the first trial
set low_r = -0.05
set high_r = 0.05
set low_f = -0.05
set high_f = 0.05
set bracketed = 1
set setup_errors = 0
foreach trial 0 1 2 3 4 5 6 7 8 9 10 11 12
  if $trial eq 0
    set try_r = $high_r
    set try_f = $low_f
  else
    let middle_r = ($low_r + $high_r)/2
    let middle_f = ($low_f + $high_f)/2
    set try_r = "$&middle_r"
    set try_f = "$&middle_f"
  end
  alterparam rising = $try_r
  alterparam falling = $try_f
  reset

  * Near the threshold the latch resolves slowly, and with a 5 ns step limit one ss_cold
  * sample stopped at a clock edge (timestep too small).
  let stop = first + 4*per
  tran 1n $&stop 0 1n

  * q and qb 20 ns before each evaluation phase ends
  let half = v(vdd)[0]/2
  let at1 = first + 0.5*per - 20n
  let at2 = first + 1.5*per - 20n
  let at3 = first + 2.5*per - 20n
  let at4 = first + 3.5*per - 20n
  meas tran q1 find v(q) at=$&at1 > /dev/null
  meas tran q2 find v(q) at=$&at2 > /dev/null
  meas tran q3 find v(q) at=$&at3 > /dev/null
  meas tran q4 find v(q) at=$&at4 > /dev/null
  meas tran qb2 find v(qb) at=$&at2 > /dev/null
  meas tran qb4 find v(qb) at=$&at4 > /dev/null
  let rise_one = q2 gt half
  let fall_one = q4 gt half
  let wrong = (q1 gt half) + (q3 lt half) + ((qb2 gt half) eq rise_one) + ((qb4 gt half) eq fall_one)
  let errors = $setup_errors + wrong
  set setup_errors = "$&errors"

  if $trial eq 0
    if rise_one eq 0
      set bracketed = 0
    end
    if fall_one eq 1
      set bracketed = 0
    end
  else
    if rise_one eq 1
      set high_r = $try_r
    else
      set low_r = $try_r
    end
    if fall_one eq 1
      set high_f = $try_f
    else
      set low_f = $try_f
    end
  end
end

let rising = ($low_r + $high_r)/2
let falling = ($low_f + $high_f)/2
let resolution = $high_r - $low_r
echo "cmp_rising_v = $&rising"
echo "cmp_falling_v = $&falling"
echo "cmp_resolution_v = $&resolution"
echo "cmp_bracketed = $bracketed"
echo "cmp_setup_errors = $setup_errors"
rusage all
.endc
.end
