sugdsm OTA1 supply rejection: both integrators as built, p1 held, CMFB frozen in hold, AC on vdd
.include cells/integrator.spice
.include benches/held_loop.spice

* supply with AC; every phase that is high is vdd itself
Vdd vdd 0 dc {vdd} ac 1

* external reference and input, as in the modulator bench
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.25
Rrefp refp_src refp 100
Rrefn refn_src refn 100
Vinp vinp_src 0 0.55
Vinn vinn_src 0 0.55
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* bias and levels
Xbias vdd 0 ib1 ib2 bias
Xcmref refp refn 0 vcmx vocm cmref

* p1 high: OTA1 holds and INT2 samples it
xa vdd vinp vinn refp refn vcmx vocm ib1 ib2 vdd 0 vdd 0 0 vdd 0 vdd vdd 0
+ s1p s1n s1n s1p y1p y1n s2p s2n s2n s2p y2p y2n held_loop vod=0 sampling=1

.nodeset v(y1p)=0.55 v(y1n)=0.55 v(s1p)=0.2 v(s1n)=0.2 v(xa.xo1.tail)=0.7
+ v(xa.xo1.x1p)=0.35 v(xa.xo1.x1n)=0.35 v(xa.xo1.mid)=0.35 v(xa.xo1.lg)=0.35
+ v(xa.xo1.x2p)=0.35 v(xa.xo1.x2n)=0.35 v(xa.xo1.gp)=0.2 v(xa.xo1.gn)=0.2
+ v(xa.xo1.cmc)=0.35 v(xa.xo1.cmg)=0.35 v(xa.xo1.vb)=0.35
+ v(xa.xo1.stail)=0.7 v(xa.xo1.sdiode)=0.3
.nodeset v(y2p)=0.55 v(y2n)=0.55 v(s2p)=0.2 v(s2n)=0.2 v(xa.xo2.tail)=0.7
+ v(xa.xo2.x1p)=0.35 v(xa.xo2.x1n)=0.35 v(xa.xo2.mid)=0.35 v(xa.xo2.lg)=0.35
+ v(xa.xo2.cmc)=0.35 v(xa.xo2.cmg)=0.35 v(xa.xo2.vb)=0.35
+ v(xa.xo2.cascode)=0.65 v(xa.xo2.driverp)=0.3 v(xa.xo2.drivern)=0.3
* Only the beta multiplier's two gates get nodesets, which keeps it off its zero-current state.
* Its cascode, resistor and sink nodes follow from those gates, and their levels change by a factor
* of two over the corners, so fixed nodesets there were right at one corner and misled Newton at
* the others.
.nodeset v(xbias.vng)=0.4 v(xbias.vpg)={vdd-0.58} v(vocm)=0.55 v(vcmx)=0.2

* With p1 held high the comparator evaluates two equal inputs, and Newton stalled on its balanced
* the pair strings' inner nodes sit a few tens of mV above vss
.nodeset v(xa.xo1.sx1_1)=0.005 v(xa.xo1.sx1_2)=0.01 v(xa.xo1.sx1_3)=0.015 v(xa.xo1.sx1_4)=0.02 v(xa.xo1.sx1_5)=0.025 v(xa.xo1.sx1_6)=0.03 v(xa.xo1.sx1_7)=0.035
.nodeset v(xa.xo1.sx2_1)=0.005 v(xa.xo1.sx2_2)=0.01 v(xa.xo1.sx2_3)=0.015 v(xa.xo1.sx2_4)=0.02 v(xa.xo1.sx2_5)=0.025 v(xa.xo1.sx2_6)=0.03 v(xa.xo1.sx2_7)=0.035
.nodeset v(xa.xo2.sx1_1)=0.005 v(xa.xo2.sx1_2)=0.01 v(xa.xo2.sx1_3)=0.015 v(xa.xo2.sx1_4)=0.02 v(xa.xo2.sx1_5)=0.025 v(xa.xo2.sx1_6)=0.03
.nodeset v(xa.xo2.sx2_1)=0.005 v(xa.xo2.sx2_2)=0.01 v(xa.xo2.sx2_3)=0.015 v(xa.xo2.sx2_4)=0.02 v(xa.xo2.sx2_5)=0.025 v(xa.xo2.sx2_6)=0.03
* latch in some mismatch samples. It starts decided, as after a clock with y2 slightly positive.
.nodeset v(xa.xcmp.xa)={vdd} v(xa.xcmp.xb)=0 v(xa.xcmp.ya)=0 v(xa.xcmp.yb)={vdd}
+ v(xa.xcmp.sa)={vdd} v(xa.xcmp.sb)=0 v(xa.xcmp.dip)=0 v(xa.xcmp.din)=0 v(xa.xcmp.tail)=0
+ v(xa.d)=0 v(xa.db)={vdd}

.nodeset v(xcmref.top1)=0.8 v(xcmref.top2)=0.75 v(xcmref.top3)=0.7 v(xcmref.top4)=0.65 v(xcmref.top5)=0.6
+ v(xcmref.mid1)=0.5 v(xcmref.mid2)=0.45 v(xcmref.mid3)=0.4 v(xcmref.mid4)=0.35 v(xcmref.mid5)=0.3
+ v(xcmref.bot1)=0.15 v(xcmref.bot2)=0.1 v(xcmref.bot3)=0.05

* ladder taps and nodes behind capacitors
.nodeset v(xa.xo1.nzp)=0.35 v(xa.xo1.nzn)=0.35 v(xa.xo1.crp)=0.55 v(xa.xo1.crn)=0.55
+ v(xa.xo1.crgp)=0.35 v(xa.xo1.crgn)=0.35
.nodeset v(xa.xo2.nzp)=0.35 v(xa.xo2.nzn)=0.35 v(xa.xo2.crp)=0.55 v(xa.xo2.crn)=0.55
+ v(xa.xo2.crgp)=0.35 v(xa.xo2.crgn)=0.35

.control
set noaskquit

* The transient fallback for the operating point is turned off, so a sample that finds no operating
* point fails. The 1e9 H holds cannot settle in that short transient, and it can return summing
* nodes near 0.5 V as if it had converged.
optran 1 1 1 0 0 0
op

* Ci feeds each output back to the opposite input at DC, so out_d equals the input offset
let offset_mv = 1000*(v(y1p) - v(y1n))
let op_outcm_mv = 1000*abs((v(y1p)+v(y1n))/2 - v(vocm))
let op_sumcm_mv = 1000*abs((v(s1p)+v(s1n))/2 - v(vcmx))
echo "offset_mv = $&offset_mv"
echo "op_outcm_mv = $&op_outcm_mv"
echo "op_sumcm_mv = $&op_sumcm_mv"

ac dec 20 1k 10meg
let rej = -db((v(y1p)-v(y1n))/v(vdd))
meas ac r10k find rej at=1e4 > /dev/null
meas ac r1m find rej at=1e6 > /dev/null
echo "psrr_10k_db = $&r10k"
echo "psrr_1m_db = $&r1m"

* the curve for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt rej
.endc
.end
