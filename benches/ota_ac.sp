sugdsm OTA loop gains: OTA1 in INT1, OTA2 in INT2, both phases, Tian double injection

.include benches/integrator_network.spice

* supplies, levels, static phases
Vdd vdd 0 {vdd}
Vvocm vocm 0 0.55
Vvcmx vcmx 0 0.2
Vrefp refp 0 0.85
Vrefn refn 0 0.25
Vhi hi 0 {vdd}
Vlo lo 0 0

* copies: a = OTA1 holding (p1), b = OTA1 integrating (p2), c and d = OTA2 likewise
I1a ia 0 10u
I1b ib 0 10u
I2c ic 0 2.5u
I2d id 0 2.5u
xa vdd 0 ipa ina outpa outna ia vocm hi lo lo hi lo ota k=1
xb vdd 0 ipb inb outpb outnb ib vocm lo hi hi lo lo ota k=1
xc vdd 0 ipc inc outpc outnc ic vocm hi lo lo hi lo ota k=0.25
xd vdd 0 ipd ind outpd outnd id vocm lo hi hi lo lo ota k=0.25
xna vdd hi lo lo hi spa sna outpa outna vcmx vocm refp refn intnet cs=8p ci=20p
xnb vdd lo hi hi lo spb snb outpb outnb vcmx vocm refp refn intnet cs=8p ci=20p
xnc vdd hi lo lo hi spc snc outpc outnc vcmx vocm refp refn intnet cs=0.5p ci=2p wsw=2u wbs=2u wdac=2u
xnd vdd lo hi hi lo spd snd outpd outnd vcmx vocm refp refn intnet cs=0.5p ci=2p wsw=2u wbs=2u wdac=2u
xla vdd hi lo lo hi outpa outna vcmx vocm nextload
xlb vdd lo hi hi lo outpb outnb vcmx vocm nextload

* comparator inputs and their wiring load OTA2
XWc1 outpc 0 cparasitic c=20f
XWc2 outnc 0 cparasitic c=20f
XWd1 outpd 0 cparasitic c=20f
XWd2 outnd 0 cparasitic c=20f

* Capacitor-only nodes get 1e9 H to their steady-state level: Ci holds vocm - vcmx, and the
* CMFB sense node sits at vb + out_cm - vocm once the refresh has settled. Both only set DC.
.subckt hold out sum vocm vcmx
Eci t out vcmx vocm 1
Lci t sum 1e9
.ends hold
.subckt cmhold outp outn vocm vb cmc
Bcm t 0 v={0.5*(v(outp)+v(outn))-v(vocm)+v(vb)}
Lcm t cmc 1e9
.ends cmhold
xh1a outna sna vocm vcmx hold
xh2a outpa spa vocm vcmx hold
xh1b outnb snb vocm vcmx hold
xh2b outpb spb vocm vcmx hold
xh1c outnc snc vocm vcmx hold
xh2c outpc spc vocm vcmx hold
xh1d outnd snd vocm vcmx hold
xh2d outpd spd vocm vcmx hold
xcha outpa outna vocm xa.vb xa.cmc cmhold
xchb outpb outnb vocm xb.vb xb.cmc cmhold
xchc outpc outnc vocm xc.vb xc.cmc cmhold
xchd outpd outnd vocm xd.vb xd.cmc cmhold

* differential loop broken between summing nodes (x) and OTA inputs (y)
Vdpa ipa sna dc 0 ac 0
Vdna ina spa dc 0 ac 0
Idpa 0 sna dc 0 ac 0
Idna 0 spa dc 0 ac 0
Vdpb ipb snb dc 0 ac 0
Vdnb inb spb dc 0 ac 0
Idpb 0 snb dc 0 ac 0
Idnb 0 spb dc 0 ac 0
Vdpc ipc snc dc 0 ac 0
Vdnc inc spc dc 0 ac 0
Idpc 0 snc dc 0 ac 0
Idnc 0 spc dc 0 ac 0
Vdpd ipd snd dc 0 ac 0
Vdnd ind spd dc 0 ac 0
Idpd 0 snd dc 0 ac 0
Idnd 0 spd dc 0 ac 0

* CM loop broken at the CMFB gate resistor, local loop at the load-gate resistor
* (a source across the resistor is a series injection)
Vca xa.cmg xa.cmc dc 0 ac 0
Ica 0 xa.cmc dc 0 ac 0
Vcc xc.cmg xc.cmc dc 0 ac 0
Icc 0 xc.cmc dc 0 ac 0
Vla xa.lg xa.mid dc 0 ac 0
Ila 0 xa.mid dc 0 ac 0
Vlb xb.lg xb.mid dc 0 ac 0
Ilb 0 xb.mid dc 0 ac 0
Vlc xc.lg xc.mid dc 0 ac 0
Ilc 0 xc.mid dc 0 ac 0
Vld xd.lg xd.mid dc 0 ac 0
Ild 0 xd.mid dc 0 ac 0

* start the operating point near its solution, the cross-coupled first stage needs it at ss_cold
.nodeset v(outpa)=0.55 v(outna)=0.55 v(spa)=0.2 v(sna)=0.2 v(xa.tail)=0.7
+ v(xa.x1p)=0.35 v(xa.x1n)=0.35 v(xa.mid)=0.35 v(xa.lg)=0.35 v(xa.cmc)=0.35 v(xa.cmg)=0.35 v(xa.vb)=0.35 v(ia)={vdd-0.55}
.nodeset v(outpb)=0.55 v(outnb)=0.55 v(spb)=0.2 v(snb)=0.2 v(xb.tail)=0.7
+ v(xb.x1p)=0.35 v(xb.x1n)=0.35 v(xb.mid)=0.35 v(xb.lg)=0.35 v(xb.cmc)=0.35 v(xb.cmg)=0.35 v(xb.vb)=0.35 v(ib)={vdd-0.55}
.nodeset v(outpc)=0.55 v(outnc)=0.55 v(spc)=0.2 v(snc)=0.2 v(xc.tail)=0.7
+ v(xc.x1p)=0.35 v(xc.x1n)=0.35 v(xc.mid)=0.35 v(xc.lg)=0.35 v(xc.cmc)=0.35 v(xc.cmg)=0.35 v(xc.vb)=0.35 v(ic)={vdd-0.55}
.nodeset v(outpd)=0.55 v(outnd)=0.55 v(spd)=0.2 v(snd)=0.2 v(xd.tail)=0.7
+ v(xd.x1p)=0.35 v(xd.x1n)=0.35 v(xd.mid)=0.35 v(xd.lg)=0.35 v(xd.cmc)=0.35 v(xd.cmg)=0.35 v(xd.vb)=0.35 v(id)={vdd-0.55}

.control
set noaskquit
op
let outcm = (v(outpa)+v(outna))/2
let op_outcm_mv = 1000*abs(outcm - v(vocm))
let op_outd_mv = 1000*abs(v(outpa) - v(outna))
let op_sumcm_mv = 1000*abs((v(spa)+v(sna))/2 - v(vcmx))
echo "op_outcm_mv = $&op_outcm_mv"
echo "op_outd_mv = $&op_outd_mv"
echo "op_sumcm_mv = $&op_sumcm_mv"

* differential loops
alter vdpa acmag=1
alter vdna acmag=1
alter vdna acphase=180
alter vdpb acmag=1
alter vdnb acmag=1
alter vdnb acphase=180
alter vdpc acmag=1
alter vdnc acmag=1
alter vdnc acphase=180
alter vdpd acmag=1
alter vdnd acmag=1
alter vdnd acphase=180
ac dec 20 1 1e9
alter vdpa acmag=0
alter vdna acmag=0
alter vdpb acmag=0
alter vdnb acmag=0
alter vdpc acmag=0
alter vdnc acmag=0
alter vdpd acmag=0
alter vdnd acmag=0
alter idpa acmag=1
alter idna acmag=1
alter idna acphase=180
alter idpb acmag=1
alter idnb acmag=1
alter idnb acphase=180
alter idpc acmag=1
alter idnc acmag=1
alter idnc acphase=180
alter idpd acmag=1
alter idnd acmag=1
alter idnd acphase=180
ac dec 20 1 1e9
alter idpa acmag=0
alter idna acmag=0
alter idpb acmag=0
alter idnb acmag=0
alter idpc acmag=0
alter idnc acmag=0
alter idpd acmag=0
alter idnd acmag=0

* CM loops in hold, local loops in both phases
alter vca acmag=1
alter vcc acmag=1
alter vla acmag=0
alter vlb acmag=1
alter vld acmag=1
ac dec 20 1 1e9
alter vca acmag=0
alter vcc acmag=0
alter vlb acmag=0
alter vld acmag=0
alter ica acmag=1
alter icc acmag=1
alter ilb acmag=1
alter ild acmag=1
ac dec 20 1 1e9
alter ica acmag=0
alter icc acmag=0
alter ilb acmag=0
alter ild acmag=0
alter vla acmag=1
alter vlc acmag=1
ac dec 20 1 1e9
alter vla acmag=0
alter vlc acmag=0
alter ila acmag=1
alter ilc acmag=1
ac dec 20 1 1e9

* Tian: T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(y), Ti = i_inj/i_fwd - 1
let tva = -(ac1.v(sna)-ac1.v(spa))/(ac1.v(ipa)-ac1.v(ina))
let tia = 1/(-(ac2.i(vdpa)-ac2.i(vdna))/2) - 1
let ta = (tva*tia-1)/(tva+tia+2)
let tvb = -(ac1.v(snb)-ac1.v(spb))/(ac1.v(ipb)-ac1.v(inb))
let tib = 1/(-(ac2.i(vdpb)-ac2.i(vdnb))/2) - 1
let tb = (tvb*tib-1)/(tvb+tib+2)
let tvc = -(ac1.v(snc)-ac1.v(spc))/(ac1.v(ipc)-ac1.v(inc))
let tic = 1/(-(ac2.i(vdpc)-ac2.i(vdnc))/2) - 1
let tc = (tvc*tic-1)/(tvc+tic+2)
let tvd = -(ac1.v(snd)-ac1.v(spd))/(ac1.v(ipd)-ac1.v(ind))
let tid = 1/(-(ac2.i(vdpd)-ac2.i(vdnd))/2) - 1
let td = (tvd*tid-1)/(tvd+tid+2)
let gain1 = (ac1.v(outpa)-ac1.v(outna))/(ac1.v(ipa)-ac1.v(ina))
let gain2 = (ac1.v(outpc)-ac1.v(outnc))/(ac1.v(ipc)-ac1.v(inc))

let tvca = -ac3.v(xa.cmc)/ac3.v(xa.cmg)
let tica = 1/(-ac4.i(vca)) - 1
let tca = (tvca*tica-1)/(tvca+tica+2)
let tvcc = -ac3.v(xc.cmc)/ac3.v(xc.cmg)
let ticc = 1/(-ac4.i(vcc)) - 1
let tcc = (tvcc*ticc-1)/(tvcc+ticc+2)
let tvlb = -ac3.v(xb.mid)/ac3.v(xb.lg)
let tilb = 1/(-ac4.i(vlb)) - 1
let tlb = (tvlb*tilb-1)/(tvlb+tilb+2)
let tvld = -ac3.v(xd.mid)/ac3.v(xd.lg)
let tild = 1/(-ac4.i(vld)) - 1
let tld = (tvld*tild-1)/(tvld+tild+2)
let tvla = -ac5.v(xa.mid)/ac5.v(xa.lg)
let tila = 1/(-ac6.i(vla)) - 1
let tla = (tvla*tila-1)/(tvla+tila+2)
let tvlc = -ac5.v(xc.mid)/ac5.v(xc.lg)
let tilc = 1/(-ac6.i(vlc)) - 1
let tlc = (tvlc*tilc-1)/(tvlc+tilc+2)

let ma = abs(ta)
let mb = abs(tb)
let mc = abs(tc)
let md = abs(td)
let mca = abs(tca)
let mcc = abs(tcc)
let mla = abs(tla)
let mlb = abs(tlb)
let mlc = abs(tlc)
let mld = abs(tld)
let pa = 180 + 180/pi*cph(ta)
let pb = 180 + 180/pi*cph(tb)
let pc = 180 + 180/pi*cph(tc)
let pd = 180 + 180/pi*cph(td)
let pca = 180 + 180/pi*cph(tca)
let pcc = 180 + 180/pi*cph(tcc)
let pla = 180 + 180/pi*cph(tla)
let plb = 180 + 180/pi*cph(tlb)
let plc = 180 + 180/pi*cph(tlc)
let pld = 180 + 180/pi*cph(tld)
let rca = real(tca)
let rcc = real(tcc)
let g1db = db(gain1)
let g2db = db(gain2)

meas ac dc1 find g1db at=1 > /dev/null
meas ac dc2 find g2db at=1 > /dev/null
meas ac ua when ma=1 fall=1 from=1e3 > /dev/null
meas ac ub when mb=1 fall=1 from=1e3 > /dev/null
meas ac uc when mc=1 fall=1 from=1e3 > /dev/null
meas ac ud when md=1 fall=1 from=1e3 > /dev/null
meas ac uca when mca=1 fall=1 from=1e3 > /dev/null
meas ac ucc when mcc=1 fall=1 from=1e3 > /dev/null
meas ac ula when mla=1 fall=1 from=1e3 > /dev/null
meas ac ulb when mlb=1 fall=1 from=1e3 > /dev/null
meas ac ulc when mlc=1 fall=1 from=1e3 > /dev/null
meas ac uld when mld=1 fall=1 from=1e3 > /dev/null
meas ac pma find pa at=ua > /dev/null
meas ac qa find pa at=1e3 > /dev/null
let pma = pma - 360*floor(qa/360)
meas ac pmb find pb at=ub > /dev/null
meas ac qb find pb at=1e3 > /dev/null
let pmb = pmb - 360*floor(qb/360)
meas ac pmc find pc at=uc > /dev/null
meas ac qc find pc at=1e3 > /dev/null
let pmc = pmc - 360*floor(qc/360)
meas ac pmd find pd at=ud > /dev/null
meas ac qd find pd at=1e3 > /dev/null
let pmd = pmd - 360*floor(qd/360)
meas ac pmca find pca at=uca > /dev/null
meas ac qca find pca at=1e3 > /dev/null
let pmca = pmca - 360*floor(qca/360)
meas ac pmcc find pcc at=ucc > /dev/null
meas ac qcc find pcc at=1e3 > /dev/null
let pmcc = pmcc - 360*floor(qcc/360)
meas ac pmla find pla at=ula > /dev/null
meas ac qla find pla at=1e3 > /dev/null
let pmla = pmla - 360*floor(qla/360)
meas ac pmlb find plb at=ulb > /dev/null
meas ac qlb find plb at=1e3 > /dev/null
let pmlb = pmlb - 360*floor(qlb/360)
meas ac pmlc find plc at=ulc > /dev/null
meas ac qlc find plc at=1e3 > /dev/null
let pmlc = pmlc - 360*floor(qlc/360)
meas ac pmld find pld at=uld > /dev/null
meas ac qld find pld at=1e3 > /dev/null
let pmld = pmld - 360*floor(qld/360)
meas ac sca find rca at=1e3 > /dev/null
meas ac scc find rcc at=1e3 > /dev/null

let dm1 = (pma+pmb-abs(pma-pmb))/2
let dm2 = (pmc+pmd-abs(pmc-pmd))/2
let loc1 = (pmla+pmlb-abs(pmla-pmlb))/2
let loc2 = (pmlc+pmld-abs(pmlc-pmld))/2
let neg1 = sca gt 0
let ugf1 = ua/1e6
let ugf2 = ub/1e6

* OTA1
echo "dc_gain_db = $&dc1"
echo "dm_pm_deg = $&dm1"
echo "cm_pm_deg = $&pmca"
echo "dm_pm_p1_deg = $&pma"
echo "dm_pm_p2_deg = $&pmb"
echo "ugf_p1_mhz = $&ugf1"
echo "ugf_p2_mhz = $&ugf2"
echo "cm_loop_negative = $&neg1"
echo "local_pm_deg = $&loc1"

* OTA2
echo "dc_gain_db = $&dc2"
echo "dm_pm_deg = $&dm2"
echo "cm_pm_deg = $&pmcc"
echo "local_pm_deg = $&loc2"
.endc
.end
