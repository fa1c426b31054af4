sugdsm OTA loop gains: both integrators as built on the bias cell and ladder, hold (a) and integrating (b) phases, Tian double injection
.include cells/integrator.spice
.include benches/held_loop.spice

.param vod=0 pairx=1e-6

* A string of the cross-coupled pair's own fingers beside each side of it, at m = pairx, makes
* the pair 10% wider in the extracted netlist too. At m = 0 the kit's MOS leaves its inner nodes
* singular, so the string stays at 1e-6 while off, which moves no figure by 1e-5 dB.
.subckt pair_string8 d g vss w=5u f=1e-6
x8 d g n7 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x7 n7 g n6 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x6 n6 g n5 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x5 n5 g n4 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x4 n4 g n3 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x3 n3 g n2 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x2 n2 g n1 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x1 n1 g vss vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
.ends pair_string8

.subckt pair_string7 d g vss w=1.25u f=1e-6
x7 d g n6 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x6 n6 g n5 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x5 n5 g n4 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x4 n4 g n3 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x3 n3 g n2 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x2 n2 g n1 vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
x1 n1 g vss vss sg13_lv_nmos w={w} l=1.5u ng=1 m={f} as={0.19u*w} ad={0.19u*w} ps={w+0.38u} pd={w+0.38u}
.ends pair_string7

* supply, external reference and input, as in the modulator bench
Vdd vdd 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.25
Vinp vinp_src 0 0.55
Vinn vinn_src 0 0.55

* a: p1 high (OTA1 holds, INT2 samples it), on its own bias cell and ladder
Rrefpa refp_src a_refp 100
Rrefna refn_src a_refn 100
Rinpa vinp_src a_vinp 1k
Rinna vinn_src a_vinn 1k
Xbiasa vdd 0 ia1 ia2 bias
Xcmrefa a_refp a_refn 0 a_vcmx a_vocm cmref
xa vdd a_vinp a_vinn a_refp a_refn a_vcmx a_vocm ia1 ia2 vdd 0 vdd 0 0 vdd 0 vdd vdd 0
+ a_s1p a_s1n a_i1p a_i1n a_y1p a_y1n a_s2p a_s2n a_i2p a_i2n a_y2p a_y2n held_loop vod={vod} sampling=1

* b: p2 high with decision 1
Rrefpb refp_src b_refp 100
Rrefnb refn_src b_refn 100
Rinpb vinp_src b_vinp 1k
Rinnb vinn_src b_vinn 1k
Xbiasb vdd 0 ib1 ib2 bias
Xcmrefb b_refp b_refn 0 b_vcmx b_vocm cmref
xb vdd b_vinp b_vinn b_refp b_refn b_vcmx b_vocm ib1 ib2 0 vdd 0 vdd vdd 0 vdd 0 vdd 0
+ b_s1p b_s1n b_i1p b_i1n b_y1p b_y1n b_s2p b_s2n b_i2p b_i2n b_y2p b_y2n held_loop vod=0 sampling=0

* pair strings of the holding integrator: OTA1 5 um fingers, OTA2 k = 0.25 of them
Xw1n xa.xo1.x1n xa.xo1.x1p 0 pair_string8 w=5u f={pairx}
Xw1p xa.xo1.x1p xa.xo1.x1n 0 pair_string8 w=5u f={pairx}
Xw2n xa.xo2.x1n xa.xo2.x1p 0 pair_string7 w=1.25u f={pairx}
Xw2p xa.xo2.x1p xa.xo2.x1n 0 pair_string7 w=1.25u f={pairx}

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

* CM loops broken at the CMFB gate resistor, local loops at the load-gate resistor
* (a source across the resistor is a series injection)
Vca1 xa.xo1.cmg xa.xo1.cmc dc 0 ac 0
Ica1 0 xa.xo1.cmc dc 0 ac 0
Vca2 xa.xo2.cmg xa.xo2.cmc dc 0 ac 0
Ica2 0 xa.xo2.cmc dc 0 ac 0
Vla1 xa.xo1.lg xa.xo1.mid dc 0 ac 0
Ila1 0 xa.xo1.mid dc 0 ac 0
Vla2 xa.xo2.lg xa.xo2.mid dc 0 ac 0
Ila2 0 xa.xo2.mid dc 0 ac 0
Vlb1 xb.xo1.lg xb.xo1.mid dc 0 ac 0
Ilb1 0 xb.xo1.mid dc 0 ac 0
Vlb2 xb.xo2.lg xb.xo2.mid dc 0 ac 0
Ilb2 0 xb.xo2.mid dc 0 ac 0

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
.nodeset v(b_y1p)=0.55 v(b_y1n)=0.55 v(b_s1p)=0.2 v(b_s1n)=0.2 v(xb.xo1.tail)=0.7
+ v(xb.xo1.x1p)=0.35 v(xb.xo1.x1n)=0.35 v(xb.xo1.mid)=0.35 v(xb.xo1.lg)=0.35
+ v(xb.xo1.x2p)=0.35 v(xb.xo1.x2n)=0.35 v(xb.xo1.gp)=0.2 v(xb.xo1.gn)=0.2
+ v(xb.xo1.cmc)=0.35 v(xb.xo1.cmg)=0.35 v(xb.xo1.vb)=0.35
+ v(xb.xo1.stail)=0.7 v(xb.xo1.sdiode)=0.3
.nodeset v(b_y2p)=0.55 v(b_y2n)=0.55 v(b_s2p)=0.2 v(b_s2n)=0.2 v(xb.xo2.tail)=0.7
+ v(xb.xo2.x1p)=0.35 v(xb.xo2.x1n)=0.35 v(xb.xo2.mid)=0.35 v(xb.xo2.lg)=0.35
+ v(xb.xo2.cmc)=0.35 v(xb.xo2.cmg)=0.35 v(xb.xo2.vb)=0.35
+ v(xb.xo2.cascode)=0.65 v(xb.xo2.driverp)=0.3 v(xb.xo2.drivern)=0.3
* the pair strings' inner nodes sit a few tens of mV above vss
.nodeset v(xa.xo1.sx1_1)=0.005 v(xa.xo1.sx1_2)=0.01 v(xa.xo1.sx1_3)=0.015 v(xa.xo1.sx1_4)=0.02 v(xa.xo1.sx1_5)=0.025 v(xa.xo1.sx1_6)=0.03 v(xa.xo1.sx1_7)=0.035
+ v(xa.xo1.sx2_1)=0.005 v(xa.xo1.sx2_2)=0.01 v(xa.xo1.sx2_3)=0.015 v(xa.xo1.sx2_4)=0.02 v(xa.xo1.sx2_5)=0.025 v(xa.xo1.sx2_6)=0.03 v(xa.xo1.sx2_7)=0.035
.nodeset v(xa.xo2.sx1_1)=0.005 v(xa.xo2.sx1_2)=0.01 v(xa.xo2.sx1_3)=0.015 v(xa.xo2.sx1_4)=0.02 v(xa.xo2.sx1_5)=0.025 v(xa.xo2.sx1_6)=0.03
+ v(xa.xo2.sx2_1)=0.005 v(xa.xo2.sx2_2)=0.01 v(xa.xo2.sx2_3)=0.015 v(xa.xo2.sx2_4)=0.02 v(xa.xo2.sx2_5)=0.025 v(xa.xo2.sx2_6)=0.03
.nodeset v(xb.xo1.sx1_1)=0.005 v(xb.xo1.sx1_2)=0.01 v(xb.xo1.sx1_3)=0.015 v(xb.xo1.sx1_4)=0.02 v(xb.xo1.sx1_5)=0.025 v(xb.xo1.sx1_6)=0.03 v(xb.xo1.sx1_7)=0.035
+ v(xb.xo1.sx2_1)=0.005 v(xb.xo1.sx2_2)=0.01 v(xb.xo1.sx2_3)=0.015 v(xb.xo1.sx2_4)=0.02 v(xb.xo1.sx2_5)=0.025 v(xb.xo1.sx2_6)=0.03 v(xb.xo1.sx2_7)=0.035
.nodeset v(xb.xo2.sx1_1)=0.005 v(xb.xo2.sx1_2)=0.01 v(xb.xo2.sx1_3)=0.015 v(xb.xo2.sx1_4)=0.02 v(xb.xo2.sx1_5)=0.025 v(xb.xo2.sx1_6)=0.03
+ v(xb.xo2.sx2_1)=0.005 v(xb.xo2.sx2_2)=0.01 v(xb.xo2.sx2_3)=0.015 v(xb.xo2.sx2_4)=0.02 v(xb.xo2.sx2_5)=0.025 v(xb.xo2.sx2_6)=0.03
* With p1 held high the comparator evaluates two equal inputs: it starts decided
.nodeset v(xa.xcmp.xa)={vdd} v(xa.xcmp.xb)=0 v(xa.xcmp.ya)=0 v(xa.xcmp.yb)={vdd}
+ v(xa.xcmp.sa)={vdd} v(xa.xcmp.sb)=0 v(xa.xcmp.dip)=0 v(xa.xcmp.din)=0 v(xa.xcmp.tail)=0
+ v(xa.d)=0 v(xa.db)={vdd}
* bias gates, OTA bias diodes and ladder taps
.nodeset v(ia1)={vdd-0.55} v(ia2)={vdd-0.55} v(ib1)={vdd-0.55} v(ib2)={vdd-0.55}
.nodeset v(xbiasa.vng)=0.4 v(xbiasa.vpg)={vdd-0.58} v(a_vocm)=0.55 v(a_vcmx)=0.2
.nodeset v(xbiasb.vng)=0.4 v(xbiasb.vpg)={vdd-0.58} v(b_vocm)=0.55 v(b_vcmx)=0.2
.nodeset v(xcmrefa.top1)=0.8 v(xcmrefa.top2)=0.75 v(xcmrefa.top3)=0.7 v(xcmrefa.top4)=0.65
+ v(xcmrefa.top5)=0.6 v(xcmrefa.mid1)=0.5 v(xcmrefa.mid2)=0.45 v(xcmrefa.mid3)=0.4
+ v(xcmrefa.mid4)=0.35 v(xcmrefa.mid5)=0.3 v(xcmrefa.bot1)=0.15 v(xcmrefa.bot2)=0.1
+ v(xcmrefa.bot3)=0.05
.nodeset v(xcmrefb.top1)=0.8 v(xcmrefb.top2)=0.75 v(xcmrefb.top3)=0.7 v(xcmrefb.top4)=0.65
+ v(xcmrefb.top5)=0.6 v(xcmrefb.mid1)=0.5 v(xcmrefb.mid2)=0.45 v(xcmrefb.mid3)=0.4
+ v(xcmrefb.mid4)=0.35 v(xcmrefb.mid5)=0.3 v(xcmrefb.bot1)=0.15 v(xcmrefb.bot2)=0.1
+ v(xcmrefb.bot3)=0.05

* On the bias cell, Newton needs more than its default 100 steps for the wide pair at ss_cold,
* and the gmin and source stepping after them fail.
.options itl1=500

.control
set noaskquit

* The transient fallback for the operating point is off, so an operating point that is not found
* prints no figure rather than whatever state a ramp settles into.
optran 1 1 1 0 0 0
op
let op_outcm_mv = 1000*abs((v(a_y1p)+v(a_y1n))/2 - v(a_vocm))
let op_outd_mv = 1000*abs(v(a_y1p) - v(a_y1n))
let op_sumcm_mv = 1000*abs((v(a_s1p)+v(a_s1n))/2 - v(a_vcmx))
echo "op_outcm_mv = $&op_outcm_mv"
echo "op_outd_mv = $&op_outd_mv"
echo "op_sumcm_mv = $&op_sumcm_mv"

* differential loops, OTA1 then OTA2
alter vdpa1 acmag=1
alter vdna1 acmag=1
alter vdna1 acphase=180
alter vdpb1 acmag=1
alter vdnb1 acmag=1
alter vdnb1 acphase=180
ac dec 20 1 1e9
alter vdpa1 acmag=0
alter vdna1 acmag=0
alter vdpb1 acmag=0
alter vdnb1 acmag=0
alter idpa1 acmag=1
alter idna1 acmag=1
alter idna1 acphase=180
alter idpb1 acmag=1
alter idnb1 acmag=1
alter idnb1 acphase=180
ac dec 20 1 1e9
alter idpa1 acmag=0
alter idna1 acmag=0
alter idpb1 acmag=0
alter idnb1 acmag=0
alter vdpa2 acmag=1
alter vdna2 acmag=1
alter vdna2 acphase=180
alter vdpb2 acmag=1
alter vdnb2 acmag=1
alter vdnb2 acphase=180
ac dec 20 1 1e9
alter vdpa2 acmag=0
alter vdna2 acmag=0
alter vdpb2 acmag=0
alter vdnb2 acmag=0
alter idpa2 acmag=1
alter idna2 acmag=1
alter idna2 acphase=180
alter idpb2 acmag=1
alter idnb2 acmag=1
alter idnb2 acphase=180
ac dec 20 1 1e9
alter idpa2 acmag=0
alter idna2 acmag=0
alter idpb2 acmag=0
alter idnb2 acmag=0

* CM loops in hold, local loops in both phases
alter vca1 acmag=1
alter vlb1 acmag=1
ac dec 20 1 1e9
alter vca1 acmag=0
alter vlb1 acmag=0
alter ica1 acmag=1
alter ilb1 acmag=1
ac dec 20 1 1e9
alter ica1 acmag=0
alter ilb1 acmag=0
alter vca2 acmag=1
alter vlb2 acmag=1
ac dec 20 1 1e9
alter vca2 acmag=0
alter vlb2 acmag=0
alter ica2 acmag=1
alter ilb2 acmag=1
ac dec 20 1 1e9
alter ica2 acmag=0
alter ilb2 acmag=0
alter vla1 acmag=1
alter vla2 acmag=1
ac dec 20 1 1e9
alter vla1 acmag=0
alter vla2 acmag=0
alter ila1 acmag=1
alter ila2 acmag=1
ac dec 20 1 1e9
alter ila1 acmag=0
alter ila2 acmag=0

* Tian: T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(y), Ti = i_inj/i_fwd - 1
let tva1 = -(ac1.v(a_s1n)-ac1.v(a_s1p))/(ac1.v(a_i1p)-ac1.v(a_i1n))
let tia1 = 1/(-(ac2.i(vdpa1)-ac2.i(vdna1))/2) - 1
let ta1 = (tva1*tia1-1)/(tva1+tia1+2)
let tvb1 = -(ac1.v(b_s1n)-ac1.v(b_s1p))/(ac1.v(b_i1p)-ac1.v(b_i1n))
let tib1 = 1/(-(ac2.i(vdpb1)-ac2.i(vdnb1))/2) - 1
let tb1 = (tvb1*tib1-1)/(tvb1+tib1+2)
let tva2 = -(ac3.v(a_s2n)-ac3.v(a_s2p))/(ac3.v(a_i2p)-ac3.v(a_i2n))
let tia2 = 1/(-(ac4.i(vdpa2)-ac4.i(vdna2))/2) - 1
let ta2 = (tva2*tia2-1)/(tva2+tia2+2)
let tvb2 = -(ac3.v(b_s2n)-ac3.v(b_s2p))/(ac3.v(b_i2p)-ac3.v(b_i2n))
let tib2 = 1/(-(ac4.i(vdpb2)-ac4.i(vdnb2))/2) - 1
let tb2 = (tvb2*tib2-1)/(tvb2+tib2+2)
let gain1 = (ac1.v(a_y1p)-ac1.v(a_y1n))/(ac1.v(a_i1p)-ac1.v(a_i1n))
let gain2 = (ac3.v(a_y2p)-ac3.v(a_y2n))/(ac3.v(a_i2p)-ac3.v(a_i2n))

let tvca1 = -ac5.v(xa.xo1.cmc)/ac5.v(xa.xo1.cmg)
let tica1 = 1/(-ac6.i(vca1)) - 1
let tca1 = (tvca1*tica1-1)/(tvca1+tica1+2)
let tvlb1 = -ac5.v(xb.xo1.mid)/ac5.v(xb.xo1.lg)
let tilb1 = 1/(-ac6.i(vlb1)) - 1
let tlb1 = (tvlb1*tilb1-1)/(tvlb1+tilb1+2)
let tvca2 = -ac7.v(xa.xo2.cmc)/ac7.v(xa.xo2.cmg)
let tica2 = 1/(-ac8.i(vca2)) - 1
let tca2 = (tvca2*tica2-1)/(tvca2+tica2+2)
let tvlb2 = -ac7.v(xb.xo2.mid)/ac7.v(xb.xo2.lg)
let tilb2 = 1/(-ac8.i(vlb2)) - 1
let tlb2 = (tvlb2*tilb2-1)/(tvlb2+tilb2+2)
let tvla1 = -ac9.v(xa.xo1.mid)/ac9.v(xa.xo1.lg)
let tila1 = 1/(-ac10.i(vla1)) - 1
let tla1 = (tvla1*tila1-1)/(tvla1+tila1+2)
let tvla2 = -ac9.v(xa.xo2.mid)/ac9.v(xa.xo2.lg)
let tila2 = 1/(-ac10.i(vla2)) - 1
let tla2 = (tvla2*tila2-1)/(tvla2+tila2+2)

let ma1 = abs(ta1)
let mb1 = abs(tb1)
let ma2 = abs(ta2)
let mb2 = abs(tb2)
let mca1 = abs(tca1)
let mca2 = abs(tca2)
let mla1 = abs(tla1)
let mlb1 = abs(tlb1)
let mla2 = abs(tla2)
let mlb2 = abs(tlb2)
let pa1 = 180 + 180/pi*cph(ta1)
let pb1 = 180 + 180/pi*cph(tb1)
let pa2 = 180 + 180/pi*cph(ta2)
let pb2 = 180 + 180/pi*cph(tb2)
let pca1 = 180 + 180/pi*cph(tca1)
let pca2 = 180 + 180/pi*cph(tca2)
let pla1 = 180 + 180/pi*cph(tla1)
let plb1 = 180 + 180/pi*cph(tlb1)
let pla2 = 180 + 180/pi*cph(tla2)
let plb2 = 180 + 180/pi*cph(tlb2)
let rca1 = real(tca1)
let rca2 = real(tca2)
let g1db = db(gain1)
let g2db = db(gain2)

meas ac dc1 find g1db at=1 > /dev/null
meas ac dc2 find g2db at=1 > /dev/null

* A loop whose gain is already under one at 1 kHz has no crossing. Its margin is then
* printed as -180 deg, so the row fails rather than the run stopping on a missing measure.
let ua1 = 0
meas ac ua1 when ma1=1 fall=1 from=1e3 > /dev/null
if ua1 gt 0
  meas ac pma1 find pa1 at=ua1 > /dev/null
  meas ac qa1 find pa1 at=1e3 > /dev/null
  let pma1 = pma1 - 360*floor(qa1/360)
else
  let pma1 = -180
end
let ub1 = 0
meas ac ub1 when mb1=1 fall=1 from=1e3 > /dev/null
if ub1 gt 0
  meas ac pmb1 find pb1 at=ub1 > /dev/null
  meas ac qb1 find pb1 at=1e3 > /dev/null
  let pmb1 = pmb1 - 360*floor(qb1/360)
else
  let pmb1 = -180
end
let ua2 = 0
meas ac ua2 when ma2=1 fall=1 from=1e3 > /dev/null
if ua2 gt 0
  meas ac pma2 find pa2 at=ua2 > /dev/null
  meas ac qa2 find pa2 at=1e3 > /dev/null
  let pma2 = pma2 - 360*floor(qa2/360)
else
  let pma2 = -180
end
let ub2 = 0
meas ac ub2 when mb2=1 fall=1 from=1e3 > /dev/null
if ub2 gt 0
  meas ac pmb2 find pb2 at=ub2 > /dev/null
  meas ac qb2 find pb2 at=1e3 > /dev/null
  let pmb2 = pmb2 - 360*floor(qb2/360)
else
  let pmb2 = -180
end
let uca1 = 0
meas ac uca1 when mca1=1 fall=1 from=1e3 > /dev/null
if uca1 gt 0
  meas ac pmca1 find pca1 at=uca1 > /dev/null
  meas ac qca1 find pca1 at=1e3 > /dev/null
  let pmca1 = pmca1 - 360*floor(qca1/360)
else
  let pmca1 = -180
end
let uca2 = 0
meas ac uca2 when mca2=1 fall=1 from=1e3 > /dev/null
if uca2 gt 0
  meas ac pmca2 find pca2 at=uca2 > /dev/null
  meas ac qca2 find pca2 at=1e3 > /dev/null
  let pmca2 = pmca2 - 360*floor(qca2/360)
else
  let pmca2 = -180
end
let ula1 = 0
meas ac ula1 when mla1=1 fall=1 from=1e3 > /dev/null
if ula1 gt 0
  meas ac pmla1 find pla1 at=ula1 > /dev/null
  meas ac qla1 find pla1 at=1e3 > /dev/null
  let pmla1 = pmla1 - 360*floor(qla1/360)
else
  let pmla1 = -180
end
let ulb1 = 0
meas ac ulb1 when mlb1=1 fall=1 from=1e3 > /dev/null
if ulb1 gt 0
  meas ac pmlb1 find plb1 at=ulb1 > /dev/null
  meas ac qlb1 find plb1 at=1e3 > /dev/null
  let pmlb1 = pmlb1 - 360*floor(qlb1/360)
else
  let pmlb1 = -180
end
let ula2 = 0
meas ac ula2 when mla2=1 fall=1 from=1e3 > /dev/null
if ula2 gt 0
  meas ac pmla2 find pla2 at=ula2 > /dev/null
  meas ac qla2 find pla2 at=1e3 > /dev/null
  let pmla2 = pmla2 - 360*floor(qla2/360)
else
  let pmla2 = -180
end
let ulb2 = 0
meas ac ulb2 when mlb2=1 fall=1 from=1e3 > /dev/null
if ulb2 gt 0
  meas ac pmlb2 find plb2 at=ulb2 > /dev/null
  meas ac qlb2 find plb2 at=1e3 > /dev/null
  let pmlb2 = pmlb2 - 360*floor(qlb2/360)
else
  let pmlb2 = -180
end
meas ac sca1 find rca1 at=1e3 > /dev/null
meas ac sca2 find rca2 at=1e3 > /dev/null

let dm1 = (pma1+pmb1-abs(pma1-pmb1))/2
let dm2 = (pma2+pmb2-abs(pma2-pmb2))/2
let loc1 = (pmla1+pmlb1-abs(pmla1-pmlb1))/2
let loc2 = (pmla2+pmlb2-abs(pmla2-pmlb2))/2
let neg1 = sca1 gt 0
let neg2 = sca2 gt 0
let ugf1 = ua1/1e6
let ugf2 = ub1/1e6

* OTA1
echo "dc_gain_db = $&dc1"
echo "dm_pm_deg = $&dm1"
echo "cm_pm_deg = $&pmca1"
echo "dm_pm_p1_deg = $&pma1"
echo "dm_pm_p2_deg = $&pmb1"
echo "ugf_p1_mhz = $&ugf1"
echo "ugf_p2_mhz = $&ugf2"
echo "cm_loop_negative = $&neg1"
echo "local_pm_deg = $&loc1"

* OTA2
echo "dc_gain2_db = $&dc2"
echo "dm_pm_deg = $&dm2"
echo "cm_pm_deg = $&pmca2"
echo "cm_loop_negative = $&neg2"
echo "local_pm_deg = $&loc2"

* Pair cancellation. The first stage's gain goes as 1/(g - n), with n the pair's net negative
* conductance and g the rest, so the gain ratio R with the pair 10% wider gives c = n/g =
* (R - 1)/(1.1 R - 1) at the operating point, the figure that a DC break at the pair's gates
* would give. R below zero means the wider pair latches, and its step is then printed as 100 dB.
foreach extra 1e-6 0.1
  alterparam vod = 0
  alterparam pairx = $extra
  reset
  op
  alter vdpa1 acmag=1
  alter vdna1 acmag=1
  alter vdna1 acphase=180
  ac lin 1 1 1
  let g1 = real((v(a_y1p)-v(a_y1n))/(v(a_i1p)-v(a_i1n)))
  set g1 = "$&g1"
  alter vdpa1 acmag=0
  alter vdna1 acmag=0
  alter vdpa2 acmag=1
  alter vdna2 acmag=1
  alter vdna2 acphase=180
  ac lin 1 1 1
  let g2 = real((v(a_y2p)-v(a_y2n))/(v(a_i2p)-v(a_i2n)))
  set g2 = "$&g2"
  if $extra eq 1e-6
    set drawn1 = $g1
    set drawn2 = $g2
  else
    set wide1 = $g1
    set wide2 = $g2
  end
end
let r1 = $wide1/$drawn1
let r2 = $wide2/$drawn2
let c1 = (r1-1)/(1.1*r1-1)
let c2 = (r2-1)/(1.1*r2-1)
let cw1 = 1.1*c1
let cw2 = 1.1*c2
let gw1 = db($wide1)
let s1 = 100
let s2 = 100
if r1 gt 0
  let s1 = db(r1)
end
if r2 gt 0
  let s2 = db(r2)
end
echo "cancel1 = $&c1"
echo "cancel1_wide = $&cw1"
echo "cancel2 = $&c2"
echo "cancel2_wide = $&cw2"
echo "dc_gain_wide_db = $&gw1"
echo "latch_step1_db = $&s1"
echo "latch_step2_db = $&s2"
.endc
.end
