sugdsm model blocks: OTA1's noise in the charge that Cs1 carries in p2, both integrators held on the real bias and ladder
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

* The noise output is the charge on Cs1's switched right plate over Cs1, differential: the voltage
* across Cs1, whose left plate hangs on the DAC's switch and resistor, plus the right plate's own
* parasitic (weight w = its capacitance over Cs1, set below from the operating point) times the
* plate's voltage. This is the charge that Cs1 carries into Ci1 and gives back in p1, referred to
* the input. The held summing node's parasitic is left out: it keeps its charge from clock to clock.
Eqp qp 0 xb.xint1.sp_r xb.xint1.lp 1
Ewp wp qp xb.xint1.sp_r 0 0
Eqn qn 0 xb.xint1.sn_r xb.xint1.ln 1
Ewn wn qn xb.xint1.sn_r 0 0

* start near the solution
.nodeset v(b_y1p)=0.55 v(b_y1n)=0.55 v(b_s1p)=0.2 v(b_s1n)=0.2 v(xb.xo1.tail)=0.7
+ v(xb.xo1.x1p)=0.35 v(xb.xo1.x1n)=0.35 v(xb.xo1.mid)=0.35 v(xb.xo1.lg)=0.35
+ v(xb.xo1.x2p)=0.35 v(xb.xo1.x2n)=0.35 v(xb.xo1.gp)=0.2 v(xb.xo1.gn)=0.2
+ v(xb.xo1.cmc)=0.35 v(xb.xo1.cmg)=0.35 v(xb.xo1.vb)=0.35
.nodeset v(b_y2p)=0.55 v(b_y2n)=0.55 v(b_s2p)=0.2 v(b_s2n)=0.2 v(xb.xo2.tail)=0.7
+ v(xb.xo2.x1p)=0.35 v(xb.xo2.x1n)=0.35 v(xb.xo2.mid)=0.35 v(xb.xo2.lg)=0.35
+ v(xb.xo2.cmc)=0.35 v(xb.xo2.cmg)=0.35 v(xb.xo2.vb)=0.35
+ v(xb.xo2.cascode)=0.65 v(xb.xo2.driverp)=0.3 v(xb.xo2.drivern)=0.3
* the pair strings' inner nodes sit a few tens of mV above vss
.nodeset v(xb.xo1.sx1_1)=0.005 v(xb.xo1.sx1_2)=0.01 v(xb.xo1.sx1_3)=0.015 v(xb.xo1.sx1_4)=0.02 v(xb.xo1.sx1_5)=0.025 v(xb.xo1.sx1_6)=0.03 v(xb.xo1.sx1_7)=0.035
.nodeset v(xb.xo1.sx2_1)=0.005 v(xb.xo1.sx2_2)=0.01 v(xb.xo1.sx2_3)=0.015 v(xb.xo1.sx2_4)=0.02 v(xb.xo1.sx2_5)=0.025 v(xb.xo1.sx2_6)=0.03 v(xb.xo1.sx2_7)=0.035
.nodeset v(xb.xo2.sx1_1)=0.005 v(xb.xo2.sx1_2)=0.01 v(xb.xo2.sx1_3)=0.015 v(xb.xo2.sx1_4)=0.02 v(xb.xo2.sx1_5)=0.025 v(xb.xo2.sx1_6)=0.03
.nodeset v(xb.xo2.sx2_1)=0.005 v(xb.xo2.sx2_2)=0.01 v(xb.xo2.sx2_3)=0.015 v(xb.xo2.sx2_4)=0.02 v(xb.xo2.sx2_5)=0.025 v(xb.xo2.sx2_6)=0.03
.nodeset v(xbiasb.vng)=0.4 v(xbiasb.vpg)={vdd-0.58} v(b_vocm)=0.55 v(b_vcmx)=0.2
.nodeset v(b_ib1)={vdd-0.55} v(b_ib2)={vdd-0.55}
.nodeset v(xcmrefb.top1)=0.8 v(xcmrefb.top2)=0.75 v(xcmrefb.top3)=0.7 v(xcmrefb.top4)=0.65
+ v(xcmrefb.top5)=0.6 v(xcmrefb.mid1)=0.5 v(xcmrefb.mid2)=0.45 v(xcmrefb.mid3)=0.4
+ v(xcmrefb.mid4)=0.35 v(xcmrefb.mid5)=0.3 v(xcmrefb.bot1)=0.15 v(xcmrefb.bot2)=0.1
+ v(xcmrefb.bot3)=0.05

.control
set noaskquit
optran 1 1 1 0 0 0

* The right plate's parasitic: its wire load and, at the operating point, the drain side of both
* switches (intrinsic, overlap and junction capacitance)
op
let cpp = @c.xb.xint1.xw3.c1[capacitance]
+ + @n.xb.xint1.xm1p.nsg13_lv_nmos[cdd] + @n.xb.xint1.xm1p.nsg13_lv_nmos[cgdol]
+ + @n.xb.xint1.xm1p.nsg13_lv_nmos[cjd]
+ + @n.xb.xint1.xm2p.nsg13_lv_nmos[cdd] + @n.xb.xint1.xm2p.nsg13_lv_nmos[cgdol]
+ + @n.xb.xint1.xm2p.nsg13_lv_nmos[cjd]
let cpn = @c.xb.xint1.xw4.c1[capacitance]
+ + @n.xb.xint1.xm1n.nsg13_lv_nmos[cdd] + @n.xb.xint1.xm1n.nsg13_lv_nmos[cgdol]
+ + @n.xb.xint1.xm1n.nsg13_lv_nmos[cjd]
+ + @n.xb.xint1.xm2n.nsg13_lv_nmos[cdd] + @n.xb.xint1.xm2n.nsg13_lv_nmos[cgdol]
+ + @n.xb.xint1.xm2n.nsg13_lv_nmos[cjd]
let wp = cpp/@c.xb.xint1.xcsp.c1[capacitance]
let wn = cpn/@c.xb.xint1.xcsn.c1[capacitance]
echo "right_plate_p_f = $&cpp"
echo "right_plate_n_f = $&cpn"
echo "right_plate_p_w = $&wp"
echo "right_plate_n_w = $&wn"
alter ewp gain = $&wp
alter ewn gain = $&wn

* Every device's contribution goes into the raw file, where the OTA's own are summed. The sweep
* runs to 10 GHz, far past the roll-off of Cs1's charge, whose density is integrated whole.
noise v(wp,wn) vdpb1 dec 20 10 1e10 1
setplot noise1
write model_noise.raw
let count = length(frequency)
echo "noise_count = $&count"
.endc
.end
