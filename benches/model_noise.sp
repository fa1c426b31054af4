sugdsm model blocks: OTA1 input-referred noise with both integrators held in p2 on the real bias and ladder
.include $ROOT/cells/integrator.spice
.include $ROOT/benches/held_loop.spice

Vdd vdd 0 {vdd}

* external reference and input
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.25
Vinp vinp_src 0 0.55
Vinn vinn_src 0 0.55

* b: p2 high with decision 1, both integrators integrate
Rrefpb refp_src b_refp 100
Rrefnb refn_src b_refn 100
Rinpb vinp_src b_vinp 1k
Rinnb vinn_src b_vinn 1k
Xbiasb vdd 0 b_ib1 b_ib2 bias
Xcmrefb b_refp b_refn 0 b_vcmx b_vocm cmref
xb vdd b_vinp b_vinn b_refp b_refn b_vcmx b_vocm b_ib1 b_ib2 0 vdd 0 vdd vdd 0 vdd 0 vdd 0
+ b_s1p b_s1n b_i1p b_i1n b_y1p b_y1n b_s2p b_s2n b_i2p b_i2n b_y2p b_y2n held_loop vod=0 sampling=0

* the noise input sits in series with OTA1's + input
Vdpb1 b_i1p b_s1n dc 0 ac 1
Vdnb1 b_i1n b_s1p dc 0
Vdpb2 b_i2p b_s2n dc 0
Vdnb2 b_i2n b_s2p dc 0

* start near the solution
.nodeset v(b_y1p)=0.55 v(b_y1n)=0.55 v(b_s1p)=0.2 v(b_s1n)=0.2 v(xb.xo1.tail)=0.7
+ v(xb.xo1.x1p)=0.35 v(xb.xo1.x1n)=0.35 v(xb.xo1.mid)=0.35 v(xb.xo1.lg)=0.35
+ v(xb.xo1.cmc)=0.35 v(xb.xo1.cmg)=0.35 v(xb.xo1.vb)=0.35
.nodeset v(b_y2p)=0.55 v(b_y2n)=0.55 v(b_s2p)=0.2 v(b_s2n)=0.2 v(xb.xo2.tail)=0.7
+ v(xb.xo2.x1p)=0.35 v(xb.xo2.x1n)=0.35 v(xb.xo2.mid)=0.35 v(xb.xo2.lg)=0.35
+ v(xb.xo2.cmc)=0.35 v(xb.xo2.cmg)=0.35 v(xb.xo2.vb)=0.35
.nodeset v(xbiasb.vng)=0.4 v(xbiasb.vpg)={vdd-0.58} v(b_vocm)=0.55 v(b_vcmx)=0.2
.nodeset v(b_ib1)={vdd-0.55} v(b_ib2)={vdd-0.55}
.nodeset v(xcmrefb.top1)=0.8 v(xcmrefb.top2)=0.75 v(xcmrefb.top3)=0.7 v(xcmrefb.top4)=0.65
+ v(xcmrefb.top5)=0.6 v(xcmrefb.mid1)=0.5 v(xcmrefb.mid2)=0.45 v(xcmrefb.mid3)=0.4
+ v(xcmrefb.mid4)=0.35 v(xcmrefb.mid5)=0.3 v(xcmrefb.bot1)=0.15 v(xcmrefb.bot2)=0.1
+ v(xcmrefb.bot3)=0.05

.control
set noaskquit
optran 1 1 1 0 0 0

* Every device's contribution goes into the raw file, where the OTA's own are summed.
noise v(b_y1p,b_y1n) vdpb1 dec 20 10 1e8 1
setplot noise1
write model_noise.raw
let count = length(frequency)
echo "noise_count = $&count"
.endc
.end
