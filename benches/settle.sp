sugdsm first integrator: full-reference step and summing-node excursion
.include cells/integrator.spice

.param tclk={1/fclk}
.param trst=6u
.param vin=0
.param vcm=0.55

Vdd vdd 0 pwl(0 0 1u {vdd})
Vbench vbench 0 pwl(0 0 1u {vdd})

* external reference, 100 Ohm
Vrefp refp_src 0 pwl(0 0 1u 0 2u {vcm + vref/2})
Vrefn refn_src 0 pwl(0 0 1u 0 2u {vcm - vref/2})
Rrefp refp_src refp 100
Rrefn refn_src refn 100
XCrp refp 0 cap_cmim w=100u l=100u
XCrn refn 0 cap_cmim w=100u l=100u

* input through 1 kOhm; the second run applies the largest stable input, a -3 dBFS peak, against
* the opposite decision
Vinp vinp_src 0 pwl(0 0 1u 0 2u {vcm + vin/2})
Vinn vinn_src 0 pwl(0 0 1u 0 2u {vcm - vin/2})
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* clock and reset through bench inverters
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
XMc1 clk clk_src 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2 clk clk_src vbench vbench sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr1 rst rst_src 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 rst rst_src vbench vbench sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* decision held at 0: the DAC puts refn on the + side
Vq q 0 0
Vqb qb 0 pwl(0 0 1u {vdd})

Xbias vdd 0 ib1 ib2 bias
Xcmref refp refn 0 vcmx vocm cmref
Xclk vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib rstl rp1 rp1b rp2 rp2b ch chb clockgen
Xint1 vdd 0 vinp vinn refp refn vcmx vocm y1p y1n s1p s1n p1 p1b p1d p1db p2 p2b p2d p2db
+ q qb rsti rstib rp1 rp1b rp2 rp2b integrator cs=8p ci=20p
Xota1 vdd 0 s1n s1p y1p y1n ib1 vocm p1 p1b p2 p2b rsti ch chb ota1

* next stage as load
Xint2 vdd 0 y1p y1n refp refn vcmx vocm y2p y2n s2p s2n p1 p1b p1d p1db p2 p2b p2d p2db
+ q qb rsti rstib rp1 rp1b rp2 rp2b integrator cs=0.5p ci=2p wsw=2u ngsw=2 wbs=2u cbs=10u wdp=4u wdn=2u
Xota2 vdd 0 s2n s2p y2p y2n ib2 vocm p1 p1b p2 p2b rsti ota k=0.25
Xcmp vdd 0 y2p y2n p1 rstl qc qcb comparator

.save v(y1p) v(y1n) v(p2) v(p1) v(rsti) v(s1p) v(s1n)
.tran 1n {trst + 3*tclk} 0 5n
.csparam half={vdd/2}
.csparam trst={trst}

.control
run
meas tran trel when v(rsti)=$&half fall=1 from=$&trst > /dev/null
meas tran t2 when v(p2)=$&half rise=1 from=$&trel > /dev/null
meas tran t1end when v(p1)=$&half fall=1 from=$&t2 > /dev/null
let y1 = v(y1p) - v(y1n)
let tsettle = t2 + 200e-9
let tfinal = t1end - 1e-9
meas tran ystart find y1 at=$&t2 > /dev/null
meas tran ysettle find y1 at=$&tsettle > /dev/null
meas tran yfinal find y1 at=$&tfinal > /dev/null
let error_pct = 100*abs(ysettle - yfinal)/abs(yfinal - ystart)
echo "error_pct = $&error_pct"
echo "step_v = $&yfinal"

alterparam vin = 0.424
reset
run
meas tran trel when v(rsti)=$&half fall=1 from=$&trst > /dev/null
meas tran t2 when v(p2)=$&half rise=1 from=$&trel > /dev/null
meas tran t2end when v(p2)=$&half fall=1 from=$&t2 > /dev/null
meas tran spmin min v(s1p) from=$&t2 to=$&t2end > /dev/null
meas tran snmin min v(s1n) from=$&t2 to=$&t2end > /dev/null
let sum_min_v = (spmin lt snmin) ? spmin : snmin
echo "sum_min_v = $&sum_min_v"
.endc
.end
