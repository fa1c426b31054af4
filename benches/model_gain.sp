sugdsm model blocks: OTA1 incremental gain with its integrator holding a differential output, p1, real bias and ladder
.include $ROOT/cells/integrator.spice
.include $ROOT/benches/held_loop.spice

.param vod=0

* supply (every phase held high is vdd itself)
Vdd vdd 0 dc {vdd} ac 0

* external reference and input
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.25
Vinp vinp_src 0 0.55
Vinn vinn_src 0 0.55

* a: p1 high, OTA1 holds and INT2 samples it
Rrefpa refp_src a_refp 100
Rrefna refn_src a_refn 100
Rinpa vinp_src a_vinp 1k
Rinna vinn_src a_vinn 1k
Xbiasa vdd 0 a_ib1 a_ib2 bias
Xcmrefa a_refp a_refn 0 a_vcmx a_vocm cmref
xa vdd a_vinp a_vinn a_refp a_refn a_vcmx a_vocm a_ib1 a_ib2 vdd 0 vdd 0 0 vdd 0 vdd vdd 0
+ a_s1p a_s1n a_i1p a_i1n a_y1p a_y1n a_s2p a_s2n a_i2p a_i2n a_y2p a_y2n held_loop vod={vod} sampling=1

* OTA1's loop broken between its summing nodes and inputs, OTA2's closed
Vdpa1 a_i1p a_s1n dc 0 ac 0
Vdna1 a_i1n a_s1p dc 0 ac 0
Vdpa2 a_i2p a_s2n dc 0
Vdna2 a_i2n a_s2p dc 0

* start near the solution, outputs at the held level
.nodeset v(a_y1p)={0.55+vod/2} v(a_y1n)={0.55-vod/2} v(a_s1p)=0.2 v(a_s1n)=0.2 v(xa.xo1.tail)=0.7
+ v(xa.xo1.x1p)=0.35 v(xa.xo1.x1n)=0.35 v(xa.xo1.mid)=0.35 v(xa.xo1.lg)=0.35
+ v(xa.xo1.x2p)=0.35 v(xa.xo1.x2n)=0.35 v(xa.xo1.gp)=0.2 v(xa.xo1.gn)=0.2
+ v(xa.xo1.cmc)=0.35 v(xa.xo1.cmg)=0.35 v(xa.xo1.vb)=0.35
.nodeset v(a_y2p)=0.55 v(a_y2n)=0.55 v(a_s2p)=0.2 v(a_s2n)=0.2 v(xa.xo2.tail)=0.7
+ v(xa.xo2.x1p)=0.35 v(xa.xo2.x1n)=0.35 v(xa.xo2.mid)=0.35 v(xa.xo2.lg)=0.35
+ v(xa.xo2.cmc)=0.35 v(xa.xo2.cmg)=0.35 v(xa.xo2.vb)=0.35
+ v(xa.xo2.cascode)=0.65 v(xa.xo2.driverp)=0.3 v(xa.xo2.drivern)=0.3
.nodeset v(xa.xo1.nzp)=0.35 v(xa.xo1.nzn)=0.35 v(xa.xo1.crp)=0.55 v(xa.xo1.crn)=0.55
+ v(xa.xo1.crgp)=0.35 v(xa.xo1.crgn)=0.35
.nodeset v(xa.xo2.nzp)=0.35 v(xa.xo2.nzn)=0.35 v(xa.xo2.crp)=0.55 v(xa.xo2.crn)=0.55
+ v(xa.xo2.crgp)=0.35 v(xa.xo2.crgn)=0.35

* the pair strings' inner nodes sit a few tens of mV above vss
.nodeset v(xa.xo1.sx1_1)=0.005 v(xa.xo1.sx1_2)=0.01 v(xa.xo1.sx1_3)=0.015 v(xa.xo1.sx1_4)=0.02 v(xa.xo1.sx1_5)=0.025 v(xa.xo1.sx1_6)=0.03 v(xa.xo1.sx1_7)=0.035
.nodeset v(xa.xo1.sx2_1)=0.005 v(xa.xo1.sx2_2)=0.01 v(xa.xo1.sx2_3)=0.015 v(xa.xo1.sx2_4)=0.02 v(xa.xo1.sx2_5)=0.025 v(xa.xo1.sx2_6)=0.03 v(xa.xo1.sx2_7)=0.035
.nodeset v(xa.xo2.sx1_1)=0.005 v(xa.xo2.sx1_2)=0.01 v(xa.xo2.sx1_3)=0.015 v(xa.xo2.sx1_4)=0.02 v(xa.xo2.sx1_5)=0.025 v(xa.xo2.sx1_6)=0.03
.nodeset v(xa.xo2.sx2_1)=0.005 v(xa.xo2.sx2_2)=0.01 v(xa.xo2.sx2_3)=0.015 v(xa.xo2.sx2_4)=0.02 v(xa.xo2.sx2_5)=0.025 v(xa.xo2.sx2_6)=0.03
* With p1 held high the comparator of a evaluates two equal inputs: it starts decided
.nodeset v(xa.xcmp.xa)={vdd} v(xa.xcmp.xb)=0 v(xa.xcmp.ya)=0 v(xa.xcmp.yb)={vdd}
+ v(xa.xcmp.sa)={vdd} v(xa.xcmp.sb)=0 v(xa.xcmp.dip)=0 v(xa.xcmp.din)=0 v(xa.xcmp.tail)=0
+ v(xa.d)=0 v(xa.db)={vdd}

* bias gates, OTA bias diodes and ladder taps. Without the diodes' nodesets most held levels
* at ss_cold found their operating point only by gmin stepping, whose singular-matrix warnings
* stop a run.
.nodeset v(xbiasa.vng)=0.4 v(xbiasa.vpg)={vdd-0.58} v(a_vocm)=0.55 v(a_vcmx)=0.2
.nodeset v(a_ib1)={vdd-0.55} v(a_ib2)={vdd-0.55}
.nodeset v(xcmrefa.top1)=0.8 v(xcmrefa.top2)=0.75 v(xcmrefa.top3)=0.7 v(xcmrefa.top4)=0.65
+ v(xcmrefa.top5)=0.6 v(xcmrefa.mid1)=0.5 v(xcmrefa.mid2)=0.45 v(xcmrefa.mid3)=0.4
+ v(xcmrefa.mid4)=0.35 v(xcmrefa.mid5)=0.3 v(xcmrefa.bot1)=0.15 v(xcmrefa.bot2)=0.1
+ v(xcmrefa.bot3)=0.05

.control
set noaskquit
optran 1 1 1 0 0 0

* OTA1 gain against the held output, each level printed under its index
set index = 0
foreach held 0 0.3 -0.3 0.5 -0.5 0.64 -0.64 0.76 -0.76 0.84 -0.84 0.9 -0.9
  if $index > 0
    alterparam vod = $held
    reset
  end
  op
  let outd = v(a_y1p) - v(a_y1n)
  echo "curve_out_$index = $&outd"
  alter vdpa1 acmag=1
  alter vdna1 acmag=1
  alter vdna1 acphase=180
  ac lin 1 100 100
  let gain = real(db((v(a_y1p)-v(a_y1n))/(v(a_i1p)-v(a_i1n))))
  echo "curve_db_$index = $&gain"
  let next = $index + 1
  set index = "$&next"
end
echo "curve_count = $index"
.endc
.end
