sugdsm OTA1 incremental gain while the first integrator holds a differential output, hold phase, bias cell and ladder
.include cells/integrator.spice
.include benches/held_loop.spice

.param vod=0

* supply, external reference and input, as in the modulator bench
Vdd vdd 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.25
Vinp vinp_src 0 0.55
Vinn vinn_src 0 0.55
Rrefp refp_src refp 100
Rrefn refn_src refn 100
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* bias and levels
Xbias vdd 0 ia1 ia2 bias
Xcmref refp refn 0 vcmx vocm cmref

* p1 high: OTA1 holds vod, INT2 samples it
xa vdd vinp vinn refp refn vcmx vocm ia1 ia2 vdd 0 vdd 0 0 vdd 0 vdd vdd 0
+ a_s1p a_s1n a_i1p a_i1n a_y1p a_y1n a_s2p a_s2n a_i2p a_i2n a_y2p a_y2n held_loop vod={vod} sampling=1

* differential loops broken between summing nodes and OTA inputs
Vdpa1 a_i1p a_s1n dc 0 ac 0
Vdna1 a_i1n a_s1p dc 0 ac 0
Vdpa2 a_i2p a_s2n dc 0
Vdna2 a_i2n a_s2p dc 0

* start near the solution, the cross-coupled first stages need it at ss_cold
.nodeset v(a_y1p)={0.55+vod/2} v(a_y1n)={0.55-vod/2} v(a_s1p)=0.2 v(a_s1n)=0.2 v(xa.xo1.tail)=0.7
+ v(xa.xo1.x1p)=0.35 v(xa.xo1.x1n)=0.35 v(xa.xo1.mid)=0.35 v(xa.xo1.lg)=0.35
+ v(xa.xo1.x2p)=0.35 v(xa.xo1.x2n)=0.35 v(xa.xo1.gp)=0.2 v(xa.xo1.gn)=0.2
+ v(xa.xo1.cmc)=0.35 v(xa.xo1.cmg)=0.35 v(xa.xo1.vb)=0.35
+ v(xa.xo1.stail)=0.7 v(xa.xo1.sdiode)=0.3
.nodeset v(a_y2p)=0.55 v(a_y2n)=0.55 v(a_s2p)=0.2 v(a_s2n)=0.2 v(xa.xo2.tail)=0.7
+ v(xa.xo2.x1p)=0.35 v(xa.xo2.x1n)=0.35 v(xa.xo2.mid)=0.35 v(xa.xo2.lg)=0.35
+ v(xa.xo2.cmc)=0.35 v(xa.xo2.cmg)=0.35 v(xa.xo2.vb)=0.35
+ v(xa.xo2.cascode)=0.65 v(xa.xo2.driverp)=0.3 v(xa.xo2.drivern)=0.3
* the pair strings' inner nodes sit a few tens of mV above vss
.nodeset v(xa.xo1.sx1_1)=0.005 v(xa.xo1.sx1_2)=0.01 v(xa.xo1.sx1_3)=0.015 v(xa.xo1.sx1_4)=0.02 v(xa.xo1.sx1_5)=0.025 v(xa.xo1.sx1_6)=0.03 v(xa.xo1.sx1_7)=0.035
+ v(xa.xo1.sx2_1)=0.005 v(xa.xo1.sx2_2)=0.01 v(xa.xo1.sx2_3)=0.015 v(xa.xo1.sx2_4)=0.02 v(xa.xo1.sx2_5)=0.025 v(xa.xo1.sx2_6)=0.03 v(xa.xo1.sx2_7)=0.035
.nodeset v(xa.xo2.sx1_1)=0.005 v(xa.xo2.sx1_2)=0.01 v(xa.xo2.sx1_3)=0.015 v(xa.xo2.sx1_4)=0.02 v(xa.xo2.sx1_5)=0.025 v(xa.xo2.sx1_6)=0.03
+ v(xa.xo2.sx2_1)=0.005 v(xa.xo2.sx2_2)=0.01 v(xa.xo2.sx2_3)=0.015 v(xa.xo2.sx2_4)=0.02 v(xa.xo2.sx2_5)=0.025 v(xa.xo2.sx2_6)=0.03
* With p1 held high the comparator evaluates two equal inputs: it starts decided
.nodeset v(xa.xcmp.xa)={vdd} v(xa.xcmp.xb)=0 v(xa.xcmp.ya)=0 v(xa.xcmp.yb)={vdd}
+ v(xa.xcmp.sa)={vdd} v(xa.xcmp.sb)=0 v(xa.xcmp.dip)=0 v(xa.xcmp.din)=0 v(xa.xcmp.tail)=0
+ v(xa.d)=0 v(xa.db)={vdd}
* bias gates, OTA bias diodes and ladder taps
.nodeset v(ia1)={vdd-0.55} v(ia2)={vdd-0.55}
.nodeset v(xbias.vng)=0.4 v(xbias.vpg)={vdd-0.58} v(vocm)=0.55 v(vcmx)=0.2
.nodeset v(xcmref.top1)=0.8 v(xcmref.top2)=0.75 v(xcmref.top3)=0.7 v(xcmref.top4)=0.65
+ v(xcmref.top5)=0.6 v(xcmref.mid1)=0.5 v(xcmref.mid2)=0.45 v(xcmref.mid3)=0.4
+ v(xcmref.mid4)=0.35 v(xcmref.mid5)=0.3 v(xcmref.bot1)=0.15 v(xcmref.bot2)=0.1
+ v(xcmref.bot3)=0.05

.control
set noaskquit

* The transient fallback for the operating point is off, so a level that finds no operating point
* prints no figure. At ss_cold it settled the extracted OTA1 at -0.64 V into a second solution with
* the input pair off (tail at vdd) and printed 50 dB.
optran 1 1 1 0 0 0

* each sign of a level prints under the level's name
foreach level 0 0.64 -0.64 0.76 -0.76
  alterparam vod = $level
  reset
  op
  let held = v(a_y1p) - v(a_y1n)
  echo "held out_d at $level: $&held V"
  alter vdpa1 acmag=1
  alter vdna1 acmag=1
  alter vdna1 acphase=180
  ac lin 1 1 1
  let gain = real(db((v(a_y1p)-v(a_y1n))/(v(a_i1p)-v(a_i1n))))
  if $level eq 0
    echo "gain_0_db = $&gain"
  end
  if abs($level) eq 0.64
    echo "gain_064_db = $&gain"
  end
  if abs($level) eq 0.76
    echo "gain_076_db = $&gain"
  end
end
.endc

.end
