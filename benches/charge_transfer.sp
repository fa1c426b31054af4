sugdsm first integrator: charge of one transfer against input level, both decisions
.include cells/integrator.spice

.param tclk={1/fclk}
.param vcm=0.55

* Each point takes two clocks, one that samples and transfers and one of reset. The levels go up
* in pairs (decision 1, then 0) after eight clocks in which vcmx and the CMFB move from their DC
* levels to their switched ones.
.param tfirst={8*tclk}
.param levels=7
.param tstop={tfirst + (4*levels - 0.9)*tclk}
.param u0=-0.36 u1=-0.3 u2=-0.15 u3=0 u4=0.15 u5=0.3 u6=0.36
.func tlevel(i) {tfirst + (4*i - 0.25)*tclk}

Vdd vdd 0 {vdd}

* external reference, 100 Ohm
Vrefp refp_src 0 {vcm + vref/2}
Vrefn refn_src 0 {vcm - vref/2}
Rrefp refp_src refp 100
Rrefn refn_src refn 100

* input staircase through 1 kOhm, each step in the middle of a reset p2
Vinp vinp_src 0 pwl(0 {vcm + u0/2}
+ {tlevel(1)} {vcm + u0/2} {tlevel(1) + 2n} {vcm + u1/2}
+ {tlevel(2)} {vcm + u1/2} {tlevel(2) + 2n} {vcm + u2/2}
+ {tlevel(3)} {vcm + u2/2} {tlevel(3) + 2n} {vcm + u3/2}
+ {tlevel(4)} {vcm + u3/2} {tlevel(4) + 2n} {vcm + u4/2}
+ {tlevel(5)} {vcm + u4/2} {tlevel(5) + 2n} {vcm + u5/2}
+ {tlevel(6)} {vcm + u5/2} {tlevel(6) + 2n} {vcm + u6/2})
Vinn vinn_src 0 pwl(0 {vcm - u0/2}
+ {tlevel(1)} {vcm - u0/2} {tlevel(1) + 2n} {vcm - u1/2}
+ {tlevel(2)} {vcm - u1/2} {tlevel(2) + 2n} {vcm - u2/2}
+ {tlevel(3)} {vcm - u2/2} {tlevel(3) + 2n} {vcm - u3/2}
+ {tlevel(4)} {vcm - u3/2} {tlevel(4) + 2n} {vcm - u4/2}
+ {tlevel(5)} {vcm - u4/2} {tlevel(5) + 2n} {vcm - u5/2}
+ {tlevel(6)} {vcm - u5/2} {tlevel(6) + 2n} {vcm - u6/2})
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* phases from pulse sources through 500 Ohm
* Bench sources in place of the clock generator keep the run short. The gap and the lag sit inside
* the generator's range over the corners (3 to 15 ns and at least 2 ns).
.param tgap=6n tlag=4n tedge=1n
.param tphase={tclk/2 - tgap}
Vp1 p1_src 0 pulse(0 {vdd} {tgap} {tedge} {tedge} {tphase - tedge} {tclk})
Vp1b p1b_src 0 pulse({vdd} 0 {tgap} {tedge} {tedge} {tphase - tedge} {tclk})
Vp1d p1d_src 0 pulse(0 {vdd} {tgap + tlag} {tedge} {tedge} {tphase - tedge} {tclk})
Vp1db p1db_src 0 pulse({vdd} 0 {tgap + tlag} {tedge} {tedge} {tphase - tedge} {tclk})
Vp2 p2_src 0 pulse(0 {vdd} {tclk/2 + tgap} {tedge} {tedge} {tphase - tedge} {tclk})
Vp2b p2b_src 0 pulse({vdd} 0 {tclk/2 + tgap} {tedge} {tedge} {tphase - tedge} {tclk})
Vp2d p2d_src 0 pulse(0 {vdd} {tclk/2 + tgap + tlag} {tedge} {tedge} {tphase - tedge} {tclk})
Vp2db p2db_src 0 pulse({vdd} 0 {tclk/2 + tgap + tlag} {tedge} {tedge} {tphase - tedge} {tclk})
Rp1 p1_src p1 500
Rp1b p1b_src p1b 500
Rp1d p1d_src p1d 500
Rp1db p1db_src p1db 500
Rp2 p2_src p2 500
Rp2b p2b_src p2b 500
Rp2d p2d_src p2d 500
Rp2db p2db_src p2db 500

* reset through 2 kOhm
* rsti is high until the first point and then in every other clock, from one p2 fall to the
* next, as the clock generator retimes it. The output shorts follow p1 and p2 in those clocks.
Vrsti rsti_src 0 pulse({vdd} 0 {tfirst + tedge} {tedge} {tedge} {tclk - tedge} {2*tclk})
Vrstib rstib_src 0 pulse(0 {vdd} {tfirst + tedge} {tedge} {tedge} {tclk - tedge} {2*tclk})
Vrp1 rp1_src 0 pulse(0 {vdd} {tclk + tgap} {tedge} {tedge} {tphase - tedge} {2*tclk})
Vrp1b rp1b_src 0 pulse({vdd} 0 {tclk + tgap} {tedge} {tedge} {tphase - tedge} {2*tclk})
Vrp2 rp2_src 0 pulse(0 {vdd} {1.5*tclk + tgap} {tedge} {tedge} {tphase - tedge} {2*tclk})
Vrp2b rp2b_src 0 pulse({vdd} 0 {1.5*tclk + tgap} {tedge} {tedge} {tphase - tedge} {2*tclk})
Rrsti rsti_src rsti 2k
Rrstib rstib_src rstib 2k
Rrp1 rp1_src rp1 2k
Rrp1b rp1b_src rp1b 2k
Rrp2 rp2_src rp2 2k
Rrp2b rp2b_src rp2b 2k

* decision through 2 kOhm, changed in the middle of each sampling p1
Vq q_src 0 pulse(0 {vdd} {tfirst + 0.25*tclk} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
Vqb qb_src 0 pulse({vdd} 0 {tfirst + 0.25*tclk} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
Rq q_src q 2k
Rqb qb_src qb 2k

Xbias vdd 0 ib1 ib2 bias
Xcmref refp refn 0 vcmx vocm cmref
Xint1 vdd 0 vinp vinn refp refn vcmx vocm y1p y1n s1p s1n p1 p1b p1d p1db p2 p2b p2d p2db
+ q qb rsti rstib rp1 rp1b rp2 rp2b integrator cs=8p ci=20p
* OTA1's chopper is held straight here, and the model takes the chopper from its own block run.
Xota1 vdd 0 s1n s1p y1p y1n ib1 vocm p1 p1b p2 p2b rsti vdd 0 ota1

* next stage's input as load
* INT2 samples y1 on p1d through its bootstraps, and its DAC takes the plates back to refn and
* refp in p2d.
XB2p vdd 0 p1d p1db y1p l2p bootstrap w=2u cw=10u
XB2n vdd 0 p1d p1db y1n l2n bootstrap w=2u cw=10u
XCs2p l2p vcmx cap_cmim w=18.26u l=18.26u
XCs2n l2n vcmx cap_cmim w=18.26u l=18.26u
XM2p l2p p2d refn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2n l2n p2db refp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads of the modulator's clock and reset nets
XWp1 p1 0 cparasitic c=40f
XWp1b p1b 0 cparasitic c=40f
XWp1d p1d 0 cparasitic c=40f
XWp1db p1db 0 cparasitic c=40f
XWp2 p2 0 cparasitic c=40f
XWp2b p2b 0 cparasitic c=40f
XWp2d p2d 0 cparasitic c=40f
XWp2db p2db 0 cparasitic c=40f
XWrsti rsti 0 cparasitic c=10f
XWrstib rstib 0 cparasitic c=10f
XWrp1 rp1 0 cparasitic c=10f
XWrp1b rp1b 0 cparasitic c=10f
XWrp2 rp2 0 cparasitic c=10f
XWrp2b rp2b 0 cparasitic c=10f

* the modulator's reference decoupling
XCrp refp 0 cap_cmim w=100u l=100u
XCrn refn 0 cap_cmim w=100u l=100u

* start from the operating point
* The run starts at DC with every phase low and reset asserted. After a supply ramp vcmx and the
* CMFB took 15 us to settle, and their drift read as 30 ppm of nonlinearity at ss_cold. Only
* capacitors reach the CMFB sense node, so a 1e9 H hold sets it at DC and carries no more than
* its leakage afterwards. rshunt (10 GOhm on every node) gives the floating Cs plates a DC path.
* At 1 TOhm some mismatch samples found no operating point (tt) or stopped at refp (ff_hot); 10 GOhm
* moves a transfer by at most 1.5 uV at tt.
Bcm hcm 0 v={0.5*(v(y1p) + v(y1n)) - v(vocm) + v(xota1.vb)}
Lcm hcm xota1.cmc 1e9
.nodeset v(xbias.vng)=0.4 v(xbias.vpg)={vdd-0.58} v(vocm)=0.55 v(vcmx)=0.2
* the pair strings' inner nodes sit a few tens of mV above vss
.nodeset v(xota1.sx1_1)=0.005 v(xota1.sx1_2)=0.01 v(xota1.sx1_3)=0.015 v(xota1.sx1_4)=0.02 v(xota1.sx1_5)=0.025 v(xota1.sx1_6)=0.03 v(xota1.sx1_7)=0.035
.nodeset v(xota1.sx2_1)=0.005 v(xota1.sx2_2)=0.01 v(xota1.sx2_3)=0.015 v(xota1.sx2_4)=0.02 v(xota1.sx2_5)=0.025 v(xota1.sx2_6)=0.03 v(xota1.sx2_7)=0.035

* Gear at reltol 1e-4 with the default truncation tolerance. Against trapezoidal at reltol 1e-5,
* gear leaves an error of 8 to 13 uV that grows with the input (a gain error), and its inl_ppm lies
* within 1.1 ppm of damped trapezoidal at 1e-4.
* KLU solves the matrix, in 60% of the sparse solver's CPU time. With the sparse solver some
* mismatch samples stopped with 'timestep too small' at refp, where the decoupling plate sits
* behind only the MIM model's 55 mOhm; KLU ran each of the 40 samples of the model bench.
* Newton gets 500 steps for the operating point. At its default 100, ss_cold sample 2 fell through
* to gmin and source stepping, which failed.
.options method=gear reltol=1e-4 rshunt=1e10 klu itl1=500
.save v(y1p) v(y1n) v(s1p) v(s1n) v(p1) v(p2) v(vinp) v(vinn)
.tran 1n {tstop} 0 10n
.csparam half={vdd/2}
.csparam tfirst={tfirst}
.csparam tclk={tclk}
.csparam levels={levels}

.control
set numdgt=10

* a failed operating point must stop the run rather than fall back to a transient
optran 1 1 1 0 0 0
run
let w = v(y1p) - v(y1n) - v(s1p) + v(s1n)
let s = v(s1p) - v(s1n)
let u = v(vinp) - v(vinn)

* each phase read 1 ns before it falls
let j = 0
while j < 2*levels
  let level = floor(j/2)
  let tsample = tfirst + (2*j + 0.25)*tclk
  meas tran t1 when v(p1)=$&half fall=1 from=$&tsample > /dev/null
  meas tran t2 when v(p2)=$&half fall=1 from=$&t1 > /dev/null
  let t1 = t1 - 1n
  let t2 = t2 - 1n
  meas tran w1 find w at=$&t1 > /dev/null
  meas tran w2 find w at=$&t2 > /dev/null
  meas tran sum1 find s at=$&t1 > /dev/null
  meas tran sum2 find s at=$&t2 > /dev/null
  meas tran level_v find u at=$&t1 > /dev/null
  if j - 2*level
    set decision = n
  else
    set decision = p
    set name = "u_$&level"
    let $name = level_v
    print $name
  end
  set name = "dw{$decision}_$&level"
  let $name = w2 - w1
  print $name
  set name = "s1{$decision}_$&level"
  let $name = sum1
  print $name
  set name = "s2{$decision}_$&level"
  let $name = sum2
  print $name
  let j = j + 1
end
.endc
.end
