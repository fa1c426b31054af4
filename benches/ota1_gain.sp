OTA1 open-loop DC gain in a capacitive feedback loop, CMFB in its sampling phase

* supplies, levels, static phases
Vdd vdd 0 {vdd}
Vvocm vocm 0 0.55
Vvcmx vcmx 0 0.2
Vhi hi 0 {vdd}
Vlo lo 0 0
Ibias ibias 0 10u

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
