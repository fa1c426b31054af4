sugdsm model blocks: both integrators held in p1 (a) and p2 (b) on the real bias and ladder, loop gains and supply transfer
.include $ROOT/cells/integrator.spice
.include $ROOT/benches/held_loop.spice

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
+ a_s1p a_s1n a_i1p a_i1n a_y1p a_y1n a_s2p a_s2n a_i2p a_i2n a_y2p a_y2n held_loop vod=0 sampling=1

* b: p2 high with decision 1, both integrators integrate
Rrefpb refp_src b_refp 100
Rrefnb refn_src b_refn 100
Rinpb vinp_src b_vinp 1k
Rinnb vinn_src b_vinn 1k
Xbiasb vdd 0 b_ib1 b_ib2 bias
Xcmrefb b_refp b_refn 0 b_vcmx b_vocm cmref
xb vdd b_vinp b_vinn b_refp b_refn b_vcmx b_vocm b_ib1 b_ib2 0 vdd 0 vdd vdd 0 vdd 0 vdd 0
+ b_s1p b_s1n b_i1p b_i1n b_y1p b_y1n b_s2p b_s2n b_i2p b_i2n b_y2p b_y2n held_loop vod=0 sampling=0

* differential loops broken between summing nodes and OTA inputs
Vdpa1 a_i1p a_s1n dc 0 ac 0
Vdna1 a_i1n a_s1p dc 0 ac 0
Idpa1 0 a_s1n dc 0 ac 0
Idna1 0 a_s1p dc 0 ac 0
Vdpa2 a_i2p a_s2n dc 0 ac 0
Vdna2 a_i2n a_s2p dc 0 ac 0
Idpa2 0 a_s2n dc 0 ac 0
Idna2 0 a_s2p dc 0 ac 0
Vdpb1 b_i1p b_s1n dc 0 ac 0
Vdnb1 b_i1n b_s1p dc 0 ac 0
Idpb1 0 b_s1n dc 0 ac 0
Idnb1 0 b_s1p dc 0 ac 0
Vdpb2 b_i2p b_s2n dc 0 ac 0
Vdnb2 b_i2n b_s2p dc 0 ac 0
Idpb2 0 b_s2n dc 0 ac 0
Idnb2 0 b_s2p dc 0 ac 0

* start near the solution, outputs at the held level
.nodeset v(a_y1p)=0.55 v(a_y1n)=0.55 v(a_s1p)=0.2 v(a_s1n)=0.2 v(xa.xo1.tail)=0.7
+ v(xa.xo1.x1p)=0.35 v(xa.xo1.x1n)=0.35 v(xa.xo1.mid)=0.35 v(xa.xo1.lg)=0.35
+ v(xa.xo1.x2p)=0.35 v(xa.xo1.x2n)=0.35 v(xa.xo1.gp)=0.2 v(xa.xo1.gn)=0.2
+ v(xa.xo1.cmc)=0.35 v(xa.xo1.cmg)=0.35 v(xa.xo1.vb)=0.35
.nodeset v(a_y2p)=0.55 v(a_y2n)=0.55 v(a_s2p)=0.2 v(a_s2n)=0.2 v(xa.xo2.tail)=0.7
+ v(xa.xo2.x1p)=0.35 v(xa.xo2.x1n)=0.35 v(xa.xo2.mid)=0.35 v(xa.xo2.lg)=0.35
+ v(xa.xo2.cmc)=0.35 v(xa.xo2.cmg)=0.35 v(xa.xo2.vb)=0.35
+ v(xa.xo2.cascode)=0.65 v(xa.xo2.driverp)=0.3 v(xa.xo2.drivern)=0.3
.nodeset v(b_y1p)=0.55 v(b_y1n)=0.55 v(b_s1p)=0.2 v(b_s1n)=0.2 v(xb.xo1.tail)=0.7
+ v(xb.xo1.x1p)=0.35 v(xb.xo1.x1n)=0.35 v(xb.xo1.mid)=0.35 v(xb.xo1.lg)=0.35
+ v(xb.xo1.x2p)=0.35 v(xb.xo1.x2n)=0.35 v(xb.xo1.gp)=0.2 v(xb.xo1.gn)=0.2
+ v(xb.xo1.cmc)=0.35 v(xb.xo1.cmg)=0.35 v(xb.xo1.vb)=0.35
.nodeset v(b_y2p)=0.55 v(b_y2n)=0.55 v(b_s2p)=0.2 v(b_s2n)=0.2 v(xb.xo2.tail)=0.7
+ v(xb.xo2.x1p)=0.35 v(xb.xo2.x1n)=0.35 v(xb.xo2.mid)=0.35 v(xb.xo2.lg)=0.35
+ v(xb.xo2.cmc)=0.35 v(xb.xo2.cmg)=0.35 v(xb.xo2.vb)=0.35
+ v(xb.xo2.cascode)=0.65 v(xb.xo2.driverp)=0.3 v(xb.xo2.drivern)=0.3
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

* the pair strings' inner nodes sit a few tens of mV above vss
.nodeset v(xb.xo1.sx1_1)=0.005 v(xb.xo1.sx1_2)=0.01 v(xb.xo1.sx1_3)=0.015 v(xb.xo1.sx1_4)=0.02 v(xb.xo1.sx1_5)=0.025 v(xb.xo1.sx1_6)=0.03 v(xb.xo1.sx1_7)=0.035
.nodeset v(xb.xo1.sx2_1)=0.005 v(xb.xo1.sx2_2)=0.01 v(xb.xo1.sx2_3)=0.015 v(xb.xo1.sx2_4)=0.02 v(xb.xo1.sx2_5)=0.025 v(xb.xo1.sx2_6)=0.03 v(xb.xo1.sx2_7)=0.035
.nodeset v(xb.xo2.sx1_1)=0.005 v(xb.xo2.sx1_2)=0.01 v(xb.xo2.sx1_3)=0.015 v(xb.xo2.sx1_4)=0.02 v(xb.xo2.sx1_5)=0.025 v(xb.xo2.sx1_6)=0.03
.nodeset v(xb.xo2.sx2_1)=0.005 v(xb.xo2.sx2_2)=0.01 v(xb.xo2.sx2_3)=0.015 v(xb.xo2.sx2_4)=0.02 v(xb.xo2.sx2_5)=0.025 v(xb.xo2.sx2_6)=0.03
* bias gates, OTA bias diodes and ladder taps. Without the diodes' nodesets most held levels
* at ss_cold found their operating point only by gmin stepping, whose singular-matrix warnings
* stop a run.
.nodeset v(xbiasa.vng)=0.4 v(xbiasa.vpg)={vdd-0.58} v(a_vocm)=0.55 v(a_vcmx)=0.2
.nodeset v(a_ib1)={vdd-0.55} v(a_ib2)={vdd-0.55}
.nodeset v(xbiasb.vng)=0.4 v(xbiasb.vpg)={vdd-0.58} v(b_vocm)=0.55 v(b_vcmx)=0.2
.nodeset v(b_ib1)={vdd-0.55} v(b_ib2)={vdd-0.55}
.nodeset v(xcmrefa.top1)=0.8 v(xcmrefa.top2)=0.75 v(xcmrefa.top3)=0.7 v(xcmrefa.top4)=0.65
+ v(xcmrefa.top5)=0.6 v(xcmrefa.mid1)=0.5 v(xcmrefa.mid2)=0.45 v(xcmrefa.mid3)=0.4
+ v(xcmrefa.mid4)=0.35 v(xcmrefa.mid5)=0.3 v(xcmrefa.bot1)=0.15 v(xcmrefa.bot2)=0.1
+ v(xcmrefa.bot3)=0.05
.nodeset v(xcmrefb.top1)=0.8 v(xcmrefb.top2)=0.75 v(xcmrefb.top3)=0.7 v(xcmrefb.top4)=0.65
+ v(xcmrefb.top5)=0.6 v(xcmrefb.mid1)=0.5 v(xcmrefb.mid2)=0.45 v(xcmrefb.mid3)=0.4
+ v(xcmrefb.mid4)=0.35 v(xcmrefb.mid5)=0.3 v(xcmrefb.bot1)=0.15 v(xcmrefb.bot2)=0.1
+ v(xcmrefb.bot3)=0.05

.control
set noaskquit

* The transient fallback for the operating point is off, as in psrr: it cannot settle the holds.
optran 1 1 1 0 0 0
op

* operating point and capacitors of b, the integrating phase
let op_outcm_a = (v(a_y1p)+v(a_y1n))/2 - v(a_vocm)
let op_sumcm_a = (v(a_s1p)+v(a_s1n))/2 - v(a_vcmx)
let op_outcm_b = (v(b_y1p)+v(b_y1n))/2 - v(b_vocm)
let op_sumcm_b = (v(b_s1p)+v(b_s1n))/2 - v(b_vcmx)
echo "op_outcm_a = $&op_outcm_a"
echo "op_sumcm_a = $&op_sumcm_a"
echo "op_outcm_b = $&op_outcm_b"
echo "op_sumcm_b = $&op_sumcm_b"
let cs1p = @c.xb.xint1.xcsp.c1[capacitance]
let cs1n = @c.xb.xint1.xcsn.c1[capacitance]
let ci1p = @c.xb.xint1.xcip.c1[capacitance]
let ci1n = @c.xb.xint1.xcin.c1[capacitance]
let cs2p = @c.xb.xint2.xcsp.c1[capacitance]
let cs2n = @c.xb.xint2.xcsn.c1[capacitance]
let ci2p = @c.xb.xint2.xcip.c1[capacitance]
let ci2n = @c.xb.xint2.xcin.c1[capacitance]
echo "cs1p = $&cs1p"
echo "cs1n = $&cs1n"
echo "ci1p = $&ci1p"
echo "ci1n = $&ci1n"
echo "cs2p = $&cs2p"
echo "cs2n = $&cs2n"
echo "ci2p = $&ci2p"
echo "ci2n = $&ci2n"

* supply to INT1 of a, holding
alter vdd acmag=1
ac lin 1 1e3 1e3
alter vdd acmag=0
let sum = (v(a_s1p)-v(a_s1n))/v(vdd)
let out = (v(a_y1p)-v(a_y1n))/v(vdd)
let sum_re = real(sum)
let sum_im = imag(sum)
let out_re = real(out)
let out_im = imag(out)
echo "supply_sum_re = $&sum_re"
echo "supply_sum_im = $&sum_im"
echo "supply_out_re = $&out_re"
echo "supply_out_im = $&out_im"

* every differential loop at once, voltage then current injection
alter vdpa1 acmag=1
alter vdna1 acmag=1
alter vdna1 acphase=180
alter vdpa2 acmag=1
alter vdna2 acmag=1
alter vdna2 acphase=180
alter vdpb1 acmag=1
alter vdnb1 acmag=1
alter vdnb1 acphase=180
alter vdpb2 acmag=1
alter vdnb2 acmag=1
alter vdnb2 acphase=180
ac dec 20 100 1e9
alter vdpa1 acmag=0
alter vdna1 acmag=0
alter vdpa2 acmag=0
alter vdna2 acmag=0
alter vdpb1 acmag=0
alter vdnb1 acmag=0
alter vdpb2 acmag=0
alter vdnb2 acmag=0
alter idpa1 acmag=1
alter idna1 acmag=1
alter idna1 acphase=180
alter idpa2 acmag=1
alter idna2 acmag=1
alter idna2 acphase=180
alter idpb1 acmag=1
alter idnb1 acmag=1
alter idnb1 acphase=180
alter idpb2 acmag=1
alter idnb2 acmag=1
alter idnb2 acphase=180
ac dec 20 100 1e9

* Tian: T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(y), Ti = i_inj/i_fwd - 1
let tva1 = -(ac2.v(a_s1n)-ac2.v(a_s1p))/(ac2.v(a_i1p)-ac2.v(a_i1n))
let tia1 = 1/(-(ac3.i(vdpa1)-ac3.i(vdna1))/2) - 1
let ta1 = (tva1*tia1-1)/(tva1+tia1+2)
let tvb1 = -(ac2.v(b_s1n)-ac2.v(b_s1p))/(ac2.v(b_i1p)-ac2.v(b_i1n))
let tib1 = 1/(-(ac3.i(vdpb1)-ac3.i(vdnb1))/2) - 1
let tb1 = (tvb1*tib1-1)/(tvb1+tib1+2)
let tvb2 = -(ac2.v(b_s2n)-ac2.v(b_s2p))/(ac2.v(b_i2p)-ac2.v(b_i2n))
let tib2 = 1/(-(ac3.i(vdpb2)-ac3.i(vdnb2))/2) - 1
let tb2 = (tvb2*tib2-1)/(tvb2+tib2+2)
let ab1 = (ac2.v(b_y1p)-ac2.v(b_y1n))/(ac2.v(b_i1p)-ac2.v(b_i1n))
let aa2 = (ac2.v(a_y2p)-ac2.v(a_y2n))/(ac2.v(a_i2p)-ac2.v(a_i2n))

* loop gain lists: frequency, magnitude in dB, phase in degrees
let freq = real(ac2.frequency)
let dba1 = db(ta1)
let pha1 = 180/pi*cph(ta1)
let dbb1 = db(tb1)
let phb1 = 180/pi*cph(tb1)
let dbb2 = db(tb2)
let phb2 = 180/pi*cph(tb2)
let count = length(freq)
echo "loop_count = $&count"
let k = 0
while k < count
  let f = freq[k]
  let m1 = dba1[k]
  let q1 = pha1[k]
  let m2 = dbb1[k]
  let q2 = phb1[k]
  let m3 = dbb2[k]
  let q3 = phb2[k]
  echo "loop_f_$&k = $&f"
  echo "loop_a1_db_$&k = $&m1"
  echo "loop_a1_deg_$&k = $&q1"
  echo "loop_b1_db_$&k = $&m2"
  echo "loop_b1_deg_$&k = $&q2"
  echo "loop_b2_db_$&k = $&m3"
  echo "loop_b2_deg_$&k = $&q3"
  let k = k + 1
end

* OTA open-loop gains at 100 Hz. The feedback factor is loop over open-loop gain at 10 kHz,
* because below about 1 kHz the summing node leaks through the off switches.
let ratio = abs(tb1)/abs(ab1)
let gb1 = db(ab1)
let ga2 = db(aa2)
meas ac beta_b1 find ratio at=1e4 > /dev/null
meas ac open_b1_db find gb1 at=100 > /dev/null
meas ac open_a2_db find ga2 at=100 > /dev/null
echo "beta_b1 = $&beta_b1"
echo "open_b1_db = $&open_b1_db"
echo "open_a2_db = $&open_a2_db"
.endc
.end
