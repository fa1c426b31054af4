comparator decisions at 1 mV and 0.2 V, and reset

.param per={1/fclk}
.param first={per}
.param vcm=0.55
.param small=1m
.param large=0.2

vsup vdd 0 {vdd}

* clock through a kit inverter, high for half a period less 10 ns
vclkin clkin 0 pulse({vdd} 0 {first} 1n 1n {per/2-10n} {per})
xclkn clk clkin 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkp clk clkin vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rst high over cycles 0 and 6..7, falling and rising 2 ns after clk does
vrstin rstin 0 pwl(0 0  {first+per+2n} 0  {first+per+3n} {vdd}  {first+6*per+2n} {vdd}  {first+6*per+3n} 0)
xrstn rst rstin 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstp rst rstin vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Differential input steps in the middle of each low phase, as INT2 settles in p2.
* Cycles: 0 +large (in reset), 1 +small, 2 -small, 3 +large, 4 -large, 5 +small, 6..7 +large (in reset).
.param t1={first+0.75*per}
.param t2={first+1.75*per}
.param t3={first+2.75*per}
.param t4={first+3.75*per}
.param t5={first+4.75*per}
vdiff vd 0 pwl(0 {large}  {t1} {large}  {t1+5n} {small}  {t2} {small}  {t2+5n} {-small}
+ {t3} {-small}  {t3+5n} {large}  {t4} {large}  {t4+5n} {-large}  {t5} {-large}  {t5+5n} {small}
+ {first+5.75*per} {small}  {first+5.75*per+5n} {large})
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

.control
set tstop = 4.2u
tran 0.1n $tstop
let half = v(vdd)[0] / 2
let period = 1 / 2.048e6
let n = length(time)
let index = vector(n)
let qhigh = v(q) gt half
let qbhigh = v(qb) gt half
let clkhigh = v(clk) gt half

* decisions in cycles 1 to 5: q expected 1 0 1 0 1
compose expect values 1 0 1 0 1
let worst = 0
let errors = 0
let k = 1
repeat 5
  let nominal = period * (k + 1)
  let window = (time gt nominal - 5n) * (time lt nominal + period / 2 - 20n)
  let rise = vecmin(index + 1e9 * (1 - window * clkhigh))
  let tclk = time[rise]
  let want = expect[k - 1]
  let settled = (qhigh eq want) * (qbhigh eq 1 - want)
  let done = vecmin(index + 1e9 * (1 - window * settled))
  let last = vecmax(index * window)
  if settled[last] eq 1
    let tdec = time[done] - tclk
  else
    let tdec = period / 2
    let errors = errors + 1
  end
  if tdec gt worst
    let worst = tdec
  end
  let k = k + 1
end

* rst: q low and qb high at the end of cycle 0 and of cycles 6 and 7
let rst_ok = 1
foreach cycle 0 6 7
  let finish = period * ($cycle + 1.5) - 20n
  let at = vecmax(index * (time lt finish))
  if qhigh[at] eq 1
    let rst_ok = 0
  end
  if qbhigh[at] eq 0
    let rst_ok = 0
  end
end

let tdec_ns = worst * 1e9
echo "tdec_ns = $&tdec_ns"
echo "errors = $&errors"
echo "rst_ok = $&rst_ok"
.endc
.end
