sugdsm model blocks: OTA1's chopper swapping while the first integrator holds, real bias and ladder
.include $ROOT/cells/integrator.spice

.param tclk={1/fclk}
.param flips=8
.param tfirst={2*tclk}
.param tstop={tfirst + (flips + 0.5)*tclk}

Vdd vdd 0 {vdd}

Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.25
Vinp vinp_src 0 0.55
Vinn vinn_src 0 0.55
Rrefp refp_src refp 100
Rrefn refn_src refn 100
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

Xbias vdd 0 ib1 ib2 bias
Xcmref refp refn 0 vcmx vocm cmref

* chopper clock at fs/2 with real edges, through drivers of the clock generator's size
Vch ch_src 0 pulse({vdd} 0 {tfirst} 1n 1n {tclk - 1n} {2*tclk})
xdrv_n1 chb ch_src 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdrv_p1 chb ch_src vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdrv_n2 ch chb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdrv_p2 ch chb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xwch ch 0 cparasitic c=10f
Xwchb chb 0 cparasitic c=10f

* INT1 holding: right plates on vcmx, left plates on the DAC, so the summing nodes see only Ci1
* and OTA1, as in the gap where the chopper swaps
Xint1 vdd 0 vinp vinn refp refn vcmx vocm y1p y1n s1p s1n vdd 0 0 vdd 0 vdd vdd 0
+ 0 vdd 0 vdd 0 vdd 0 vdd integrator cs=8p ci=20p
Xo1 vdd 0 s1n s1p y1p y1n ib1 vocm vdd 0 0 vdd 0 ch chb ota1

* holds for the operating point, released over the first nanosecond (as in model_slew)
.func hold() {max(0, 1 - time/1n)/100k}
B1p s1p 0 i={(v(s1p) - v(y1p) + v(vocm) - v(vcmx))*hold()}
B1n s1n 0 i={(v(s1n) - v(y1n) + v(vocm) - v(vcmx))*hold()}
Bc1 xo1.cmc 0 i={(v(xo1.cmc) - 0.5*(v(y1p) + v(y1n)) + v(vocm) - v(xo1.vb))*hold()}

.nodeset v(xbias.vng)=0.4 v(xbias.vpg)={vdd-0.58} v(ib1)={vdd-0.55} v(ib2)={vdd-0.55}
.nodeset v(y1p)=0.55 v(y1n)=0.55 v(s1p)=0.2 v(s1n)=0.2 v(xo1.tail)=0.7
+ v(xo1.x1p)=0.35 v(xo1.x1n)=0.35 v(xo1.mid)=0.35 v(xo1.lg)=0.35
+ v(xo1.x2p)=0.35 v(xo1.x2n)=0.35 v(xo1.gp)=0.2 v(xo1.gn)=0.2
+ v(xo1.cmc)=0.35 v(xo1.cmg)=0.35 v(xo1.vb)=0.35
.nodeset v(xo1.sx1_1)=0.005 v(xo1.sx1_2)=0.01 v(xo1.sx1_3)=0.015 v(xo1.sx1_4)=0.02 v(xo1.sx1_5)=0.025 v(xo1.sx1_6)=0.03 v(xo1.sx1_7)=0.035
.nodeset v(xo1.sx2_1)=0.005 v(xo1.sx2_2)=0.01 v(xo1.sx2_3)=0.015 v(xo1.sx2_4)=0.02 v(xo1.sx2_5)=0.025 v(xo1.sx2_6)=0.03 v(xo1.sx2_7)=0.035
.nodeset v(vocm)=0.55 v(vcmx)=0.2
.nodeset v(xcmref.top1)=0.8 v(xcmref.top2)=0.75 v(xcmref.top3)=0.7 v(xcmref.top4)=0.65
+ v(xcmref.top5)=0.6 v(xcmref.mid1)=0.5 v(xcmref.mid2)=0.45 v(xcmref.mid3)=0.4
+ v(xcmref.mid4)=0.35 v(xcmref.mid5)=0.3 v(xcmref.bot1)=0.15 v(xcmref.bot2)=0.1
+ v(xcmref.bot3)=0.05

.save v(y1p) v(y1n) v(s1p) v(s1n)
.tran 0.2n {tstop} 0 2n
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam flips={flips}

* y1 and the summing nodes late in each chopper state, one state before the first swap
.control
set noaskquit
optran 1 1 1 0 0 0
run
let y1 = v(y1p) - v(y1n)
let e1 = v(s1p) - v(s1n)
let k = 0
while k <= flips
  let at = tfirst + (k - 0.1) * tclk
  meas tran ylevel find y1 at=$&at > /dev/null
  meas tran elevel find e1 at=$&at > /dev/null
  echo "chop_y_$&k = $&ylevel"
  echo "chop_e_$&k = $&elevel"
  let k = k + 1
end
let count = flips + 1
echo "chop_count = $&count"
.endc
.end
