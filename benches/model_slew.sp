sugdsm model blocks: slewing of both integrators integrating in p2 after a full reference swap, real bias and ladder
.include $ROOT/cells/integrator.spice

.param tstep1=20n
.param tstep2=140n

Vdd vdd 0 {vdd}

* The DAC references swap at each step while the ladder keeps its own static copy, so vcmx and
* vocm stay put. Every step moves each left plate by 1.2 V differential.
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.25
Vdacp dacp_src 0 pwl(0 0.25 {tstep1} 0.25 {tstep1+1n} 0.85 {tstep2} 0.85 {tstep2+1n} 0.25)
Vdacn dacn_src 0 pwl(0 0.85 {tstep1} 0.85 {tstep1+1n} 0.25 {tstep2} 0.25 {tstep2+1n} 0.85)
Vinp vinp_src 0 0.55
Vinn vinn_src 0 0.55
Rrefp refp_src refp 100
Rrefn refn_src refn 100
Rdacp dacp_src dacp 100
Rdacn dacn_src dacn 100
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

Xbias vdd 0 ib1 ib2 bias
Xcmref refp refn 0 vcmx vocm cmref

* both integrators in p2 with decision 1, wired as in the AC benches' held loop
Xint1 vdd 0 vinp vinn dacp dacn vcmx vocm y1p y1n s1p s1n 0 vdd 0 vdd vdd 0 vdd 0
+ vdd 0 0 vdd 0 vdd 0 vdd integrator cs=8p ci=20p
Xo1 vdd 0 s1n s1p y1p y1n ib1 vocm 0 vdd vdd 0 0 vdd 0 ota1
Xint2 vdd 0 y1p y1n dacp dacn vcmx vocm y2p y2n s2p s2n 0 vdd 0 vdd vdd 0 vdd 0
+ vdd 0 0 vdd 0 vdd 0 vdd integrator cs=0.5p ci=2p wsw=2u ngsw=2 wbs=2u cbs=10u wdp=4u wdn=2u
Xo2 vdd 0 s2n s2p y2p y2n ib2 vocm 0 vdd vdd 0 0 ota k=0.25
Xcmp vdd 0 y2p y2n 0 0 d db comparator

* Holds for the operating point, released over the first nanosecond. The AC benches' 1e9 H
* holds carry the nodes' leakage, and a transient cannot start with such an inductor current:
* over a picosecond step its flux term swamps the node voltage in double precision. The 100k
* keeps the holds from sinking the ladder's current, as in the AC benches.
.func hold() {max(0, 1 - time/1n)/100k}
B1p s1p 0 i={(v(s1p) - v(y1p) + v(vocm) - v(vcmx))*hold()}
B1n s1n 0 i={(v(s1n) - v(y1n) + v(vocm) - v(vcmx))*hold()}
B2p s2p 0 i={(v(s2p) - v(y2p) + v(vocm) - v(vcmx))*hold()}
B2n s2n 0 i={(v(s2n) - v(y2n) + v(vocm) - v(vcmx))*hold()}
Bc1 xo1.cmc 0 i={(v(xo1.cmc) - 0.5*(v(y1p) + v(y1n)) + v(vocm) - v(xo1.vb))*hold()}
Bc2 xo2.cmc 0 i={(v(xo2.cmc) - 0.5*(v(y2p) + v(y2n)) + v(vocm) - v(xo2.vb))*hold()}

* start near the solution: bias gates off the zero-current state, OTA nodes, ladder taps
.nodeset v(xbias.vng)=0.4 v(xbias.vpg)={vdd-0.58} v(ib1)={vdd-0.55} v(ib2)={vdd-0.55}
.nodeset v(y1p)=0.55 v(y1n)=0.55 v(s1p)=0.2 v(s1n)=0.2 v(xo1.tail)=0.7
+ v(xo1.x1p)=0.35 v(xo1.x1n)=0.35 v(xo1.mid)=0.35 v(xo1.lg)=0.35
+ v(xo1.x2p)=0.35 v(xo1.x2n)=0.35 v(xo1.gp)=0.2 v(xo1.gn)=0.2
+ v(xo1.cmc)=0.35 v(xo1.cmg)=0.35 v(xo1.vb)=0.35
.nodeset v(y2p)=0.55 v(y2n)=0.55 v(s2p)=0.2 v(s2n)=0.2 v(xo2.tail)=0.7
+ v(xo2.x1p)=0.35 v(xo2.x1n)=0.35 v(xo2.mid)=0.35 v(xo2.lg)=0.35
+ v(xo2.cmc)=0.35 v(xo2.cmg)=0.35 v(xo2.vb)=0.35
+ v(xo2.cascode)=0.65 v(xo2.driverp)=0.3 v(xo2.drivern)=0.3
* the pair strings' inner nodes sit a few tens of mV above vss
.nodeset v(xo1.sx1_1)=0.005 v(xo1.sx1_2)=0.01 v(xo1.sx1_3)=0.015 v(xo1.sx1_4)=0.02 v(xo1.sx1_5)=0.025 v(xo1.sx1_6)=0.03 v(xo1.sx1_7)=0.035
.nodeset v(xo1.sx2_1)=0.005 v(xo1.sx2_2)=0.01 v(xo1.sx2_3)=0.015 v(xo1.sx2_4)=0.02 v(xo1.sx2_5)=0.025 v(xo1.sx2_6)=0.03 v(xo1.sx2_7)=0.035
.nodeset v(xo2.sx1_1)=0.005 v(xo2.sx1_2)=0.01 v(xo2.sx1_3)=0.015 v(xo2.sx1_4)=0.02 v(xo2.sx1_5)=0.025 v(xo2.sx1_6)=0.03
.nodeset v(xo2.sx2_1)=0.005 v(xo2.sx2_2)=0.01 v(xo2.sx2_3)=0.015 v(xo2.sx2_4)=0.02 v(xo2.sx2_5)=0.025 v(xo2.sx2_6)=0.03
.nodeset v(vocm)=0.55 v(vcmx)=0.2
.nodeset v(xcmref.top1)=0.8 v(xcmref.top2)=0.75 v(xcmref.top3)=0.7 v(xcmref.top4)=0.65
+ v(xcmref.top5)=0.6 v(xcmref.mid1)=0.5 v(xcmref.mid2)=0.45 v(xcmref.mid3)=0.4
+ v(xcmref.mid4)=0.35 v(xcmref.mid5)=0.3 v(xcmref.bot1)=0.15 v(xcmref.bot2)=0.1
+ v(xcmref.bot3)=0.05

.save v(y1p) v(y1n) v(y2p) v(y2n)
.tran 0.1n 260n 0 1n
.csparam tstep1={tstep1}
.csparam tstep2={tstep2}

.control
set noaskquit
optran 1 1 1 0 0 0
run
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
let dy1 = deriv(y1)
let dy2 = deriv(y2)

* levels before each step and at the end, steepest rise and fall in each transfer
let before1 = tstep1 - 1n
let before2 = tstep2 - 1n
let last = 259n
foreach name 1 2
  meas tran start find y$name at=$&before1 > /dev/null
  meas tran middle find y$name at=$&before2 > /dev/null
  meas tran final find y$name at=$&last > /dev/null
  meas tran rise1 max dy$name from=$&tstep1 to=$&before2 > /dev/null
  meas tran fall1 min dy$name from=$&tstep1 to=$&before2 > /dev/null
  meas tran rise2 max dy$name from=$&tstep2 to=$&last > /dev/null
  meas tran fall2 min dy$name from=$&tstep2 to=$&last > /dev/null
  echo "slew_start_y$name = $&start"
  echo "slew_middle_y$name = $&middle"
  echo "slew_final_y$name = $&final"
  echo "slew_rise1_y$name = $&rise1"
  echo "slew_fall1_y$name = $&fall1"
  echo "slew_rise2_y$name = $&rise2"
  echo "slew_fall2_y$name = $&fall2"
end
.endc
.end
