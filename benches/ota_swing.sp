sugdsm OTA1 incremental gain while the first integrator holds a differential output, hold phase
.include cells/integrator.spice
.include benches/held_loop.spice

.param vod=0

* supplies, levels, input at the reference common mode through 1 kOhm
Vdd vdd 0 {vdd}
Vvocm vocm 0 0.55
Vvcmx vcmx 0 0.2
Vrefp refp 0 0.85
Vrefn refn 0 0.25
Vinp vinp_src 0 0.55
Vinn vinn_src 0 0.55
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* bias currents into each OTA's diode
I1a ia1 0 10u
I2a ia2 0 2.5u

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
.nodeset v(ia1)={vdd-0.55} v(ia2)={vdd-0.55}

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
