sugdsm OTA1 supply rejection: INT1 holding, CMFB frozen in hold, AC on vdd

.include benches/integrator_network.spice

* supply with AC; clock lines that are high follow vdd
Vdd vdd 0 dc {vdd} ac 1
Vrefp refp 0 0.85
Vrefn refn 0 0.25

* Ideal vocm and vcmx: with the cmref ladder the operating point fails in some mismatch
* samples (about 3 of 20 at tt), so the ladder stays out until that is understood.
Vvocm vocm 0 0.55
Vvcmx vcmx 0 0.2

* bias cell; ib_ota2 sinks from a diode as in OTA2
Xbias vdd 0 ib1 ib2 bias
XMd2 ib2 ib2 vdd vdd sg13_lv_pmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* OTA1 holding (p1 high, p2 low) with INT2 sampling its output
xa vdd 0 sn sp outp outn ib1 vocm vdd 0 0 vdd 0 ota k=1
xn vdd vdd 0 0 vdd sp sn outp outn vcmx vocm refp refn intnet cs=8p ci=20p
xl vdd vdd 0 0 vdd outp outn vcmx vocm nextload

* Capacitor-only nodes get 1e9 H to their steady-state level: Ci holds vocm - vcmx, and the
* CMFB sense node sits at vb + out_cm - vocm once the refresh has settled. Both only set DC.
Ehp tp outp vcmx vocm 1
Lhp tp sp 1e9
Ehn tn outn vcmx vocm 1
Lhn tn sn 1e9
Bcm tc 0 v={0.5*(v(outp)+v(outn))-v(vocm)+v(xa.vb)}
Lcm tc xa.cmc 1e9

.nodeset v(outp)=0.55 v(outn)=0.55 v(sp)=0.2 v(sn)=0.2 v(xa.tail)=0.7
+ v(xa.x1p)=0.35 v(xa.x1n)=0.35 v(xa.mid)=0.35 v(xa.lg)=0.35 v(xa.cmc)=0.35 v(xa.cmg)=0.35 v(xa.vb)=0.35
+ v(xbias.vcas)=0.5 v(xbias.vng)=0.4 v(xbias.vpg)={vdd-0.58} v(xbias.vo1)=0.15 v(xbias.vo2)=0.15
+ v(xbias.vd2)=0.15 v(xbias.vres)=0.06 v(xbias.vr1)=0.03
+ v(ib1)={vdd-0.55} v(ib2)={vdd-0.55} v(vocm)=0.55 v(vcmx)=0.2

.control
set noaskquit
op

* Ci feeds each output back to the opposite input at DC, so out_d equals the input offset
let offset_mv = 1000*(v(outp) - v(outn))
let op_outcm_mv = 1000*abs((v(outp)+v(outn))/2 - v(vocm))
let op_sumcm_mv = 1000*abs((v(sp)+v(sn))/2 - v(vcmx))
echo "offset_mv = $&offset_mv"
echo "op_outcm_mv = $&op_outcm_mv"
echo "op_sumcm_mv = $&op_sumcm_mv"

ac dec 20 1k 10meg
let rej = -db((v(outp)-v(outn))/v(vdd))
meas ac r10k find rej at=1e4 > /dev/null
meas ac r1m find rej at=1e6 > /dev/null
echo "psrr_10k_db = $&r10k"
echo "psrr_1m_db = $&r1m"
.endc
.end
