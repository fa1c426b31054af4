OTA1 open-loop DC gain in a capacitive feedback loop, CMFB in its sampling phase, bias cell and ladder

.include cells/bias.spice
.include cells/cmref.spice

* supply, static phases, external reference through 100 Ohm
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.25
Rrefp refp_src refp 100
Rrefn refn_src refn 100

* bias and levels as in the modulator; OTA2's output feeds a copy of its diode
Xbias vdd 0 ibias ib2 bias
Xcmref refp refn 0 vcmx vocm cmref
XMd2 ib2 ib2 vdd vdd sg13_lv_pmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

xdut vdd 0 inp inn outp outn ibias vocm hi lo lo hi lo hi lo ota1

* 8 pF input and 20 pF feedback capacitors, differential drive
Vsp sigp 0 dc 0 ac 0.5
Vsn sign 0 dc 0 ac 0.5 180
Csp sigp inp 8p
Csn sign inn 8p
Cfp outn inp 20p
Cfn outp inn 20p

* The summing nodes and the CMFB sense node reach DC only through capacitors, so each gets a
* 1e9 H path to its steady-state level (summing node: output - vocm + vcmx, sense node: output
* common mode - vocm + vb).
Ehp tp outn vcmx vocm 1
Lhp tp inp 1e9
Ehn tn outp vcmx vocm 1
Lhn tn inn 1e9
Bcm tc 0 v={0.5*(v(outp)+v(outn))-v(vocm)+v(xdut.vb)}
Lcm tc xdut.cmc 1e9

.nodeset v(ibias)={vdd-0.55} v(ib2)={vdd-0.55}
.nodeset v(xbias.vng)=0.4 v(xbias.vpg)={vdd-0.58} v(vocm)=0.55 v(vcmx)=0.2

.control
op
let op_outcm_mv = 1000*((v(outp)+v(outn))/2 - v(vocm))
let op_outd_mv = 1000*(v(outp) - v(outn))
echo "op_outcm_mv = $&op_outcm_mv"
echo "op_outd_mv = $&op_outd_mv"
ac dec 10 1 1e8
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac dc_gain find gain at=1 > /dev/null
echo "dc_gain_db = $&dc_gain"
.endc
.end
