bias start-up from a supply ramp and from the zero-current state

* supply ramp from zero
vramp vdda 0 pwl(0 0 1u {vdd})
xramp vdda 0 ramp1 ramp2 bias
xloadramp1 loadramp1 loadramp1 vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsenseramp1 loadramp1 ramp1 0
xloadramp2 loadramp2 loadramp2 vdda vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsenseramp2 loadramp2 ramp2 0

* supply already up, core at zero current
vup vddb 0 {vdd}
xzero vddb 0 zero1 zero2 bias
xloadzero1 loadzero1 loadzero1 vddb vddb sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsensezero1 loadzero1 zero1 0
xloadzero2 loadzero2 loadzero2 vddb vddb sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsensezero2 loadzero2 zero2 0

* The start-up node starts discharged as well, so its pull-up has to act too.
.ic v(xzero.vpg)={vdd} v(xzero.vng)=0 v(xzero.vcas)=0 v(xzero.vd2)=0 v(xzero.vres)=0
.ic v(xzero.vr1)=0 v(xzero.kick)=0 v(xzero.vo1)=0 v(xzero.vo2)=0
.ic v(zero1)={vdd} v(zero2)={vdd} v(loadzero1)={vdd} v(loadzero2)={vdd}

.control
set tstop = 20u

* final current from the core's own operating point
* A floor of 100 nA keeps the band finite if the operating point lands on the zero state.
op
let final = i(vsensezero2)
if final lt 100n
  let final = 100n
end

tran 2n $tstop uic
let final = op1.final
* distance outside the 5 % band
let errramp = abs(i(vsenseramp2) - final) / final - 0.05
let errzero = abs(i(vsensezero2) - final) / final - 0.05

* Last sample outside the band, or the run's length when the current
* never settles inside it.
let n = length(time) - 1
let index = vector(n + 1)
let outramp = errramp gt 0
let outzero = errzero gt 0
let lastramp = vecmax(outramp * index)
let lastzero = vecmax(outzero * index)
let tramp = time[lastramp]
let tzero = time[lastzero]
if errramp[n] gt 0
  let tramp = $tstop
end
if errzero[n] gt 0
  let tzero = $tstop
end
let tramp = tramp - 1u
if tramp lt 0
  let tramp = 0
end

* figures
let time_ramp = tramp * 1e6
let time_zero = tzero * 1e6
let iref_ramp = i(vsenseramp2)[n] * 1e6
let iref_zero = i(vsensezero2)[n] * 1e6
echo "time_us = $&time_ramp"
echo "iref_ua = $&iref_ramp"
echo "time_us = $&time_zero"
echo "iref_ua = $&iref_zero"
.endc
.end
