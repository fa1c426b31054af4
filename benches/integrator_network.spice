* integrator capacitor network and next-stage load around a bare OTA, for AC benches

* summing-side network of one integrator, as in cells/integrator.spice
.subckt intnet vdd p1 p1b p2 p2b sp sn outp outn vcmx vcm refp refn cs=8p ci=20p wsw=20u wbs=10u wdac=20u
XCsp sp_r lp cap_cmim w={sqrt(cs/1.5e-15)*1u} l={sqrt(cs/1.5e-15)*1u}
XCsn sn_r ln cap_cmim w={sqrt(cs/1.5e-15)*1u} l={sqrt(cs/1.5e-15)*1u}
XCip sp outp cap_cmim w={sqrt(ci/1.5e-15)*1u} l={sqrt(ci/1.5e-15)*1u}
XCin sn outn cap_cmim w={sqrt(ci/1.5e-15)*1u} l={sqrt(ci/1.5e-15)*1u}

* input switch, gate boosted from a fixed source while p1 is high
Bboost gboost 0 v={v(p1)/vdd*v(vcm)+v(p1)}
Rinp vcm inp_r 1k
Rinn vcm inn_r 1k
XMbp lp gboost inp_r 0 sg13_lv_nmos w={wbs} l=0.13u as={wbs*0.34u} ad={wbs*0.34u} ps={2*(wbs+0.34u)} pd={2*(wbs+0.34u)}
XMbn ln gboost inn_r 0 sg13_lv_nmos w={wbs} l=0.13u as={wbs*0.34u} ad={wbs*0.34u} ps={2*(wbs+0.34u)} pd={2*(wbs+0.34u)}

* right plates
XM1p sp_r p1 vcmx 0 sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
XM1n sn_r p1 vcmx 0 sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
XM2p sp_r p2 sp 0 sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
XM2n sn_r p2 sn 0 sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}

* DAC in p2, decision 1: refp onto lp by PMOS, refn onto ln by NMOS
Rrp refp refp_r 100
Rrn refn refn_r 100
XMdp lp p2b refp_r vdd sg13_lv_pmos w={2*wdac} l=0.13u as={2*wdac*0.34u} ad={2*wdac*0.34u} ps={2*(2*wdac+0.34u)} pd={2*(2*wdac+0.34u)}
XMdn ln p2 refn_r 0 sg13_lv_nmos w={wdac} l=0.13u as={wdac*0.34u} ad={wdac*0.34u} ps={2*(wdac+0.34u)} pd={2*(wdac+0.34u)}
XMdp2 ln vdd refp_r vdd sg13_lv_pmos w={2*wdac} l=0.13u as={2*wdac*0.34u} ad={2*wdac*0.34u} ps={2*(2*wdac+0.34u)} pd={2*(2*wdac+0.34u)}
XMdn2 lp 0 refn_r 0 sg13_lv_nmos w={wdac} l=0.13u as={wdac*0.34u} ad={wdac*0.34u} ps={2*(wdac+0.34u)} pd={2*(wdac+0.34u)}

* reset switches, off
XM3p sp 0 vcmx 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3n sn 0 vcmx 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1 outp 0 outn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr2 outp 0 outn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XW1 sp 0 cparasitic c=15f
XW2 sn 0 cparasitic c=15f
XW3 sp_r 0 cparasitic c=10f
XW4 sn_r 0 cparasitic c=10f
XW5 lp 0 cparasitic c={10f+cs*0.01}
XW6 ln 0 cparasitic c={10f+cs*0.01}
XW7 outp 0 cparasitic c={10f+ci*0.01}
XW8 outn 0 cparasitic c={10f+ci*0.01}
.ends intnet

* INT2 sampling branch as the load of OTA1
.subckt nextload vdd p1 p1b p2 p2b outp outn vcmx vcm cs=0.5p wsw=2u wbs=2u
XCsp sp_r lp cap_cmim w={sqrt(cs/1.5e-15)*1u} l={sqrt(cs/1.5e-15)*1u}
XCsn sn_r ln cap_cmim w={sqrt(cs/1.5e-15)*1u} l={sqrt(cs/1.5e-15)*1u}
Bboost gboost 0 v={v(p1)/vdd*v(vcm)+v(p1)}
XMbp lp gboost outp 0 sg13_lv_nmos w={wbs} l=0.13u as={wbs*0.34u} ad={wbs*0.34u} ps={2*(wbs+0.34u)} pd={2*(wbs+0.34u)}
XMbn ln gboost outn 0 sg13_lv_nmos w={wbs} l=0.13u as={wbs*0.34u} ad={wbs*0.34u} ps={2*(wbs+0.34u)} pd={2*(wbs+0.34u)}
XM1p sp_r p1 vcmx 0 sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
XM1n sn_r p1 vcmx 0 sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}

* in p2 both plates sit on INT2's DAC and summing node, here fixed levels
XM2p sp_r p2 vcmx 0 sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
XM2n sn_r p2 vcmx 0 sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
XMdp lp p2 vcm 0 sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
XMdn ln p2 vcm 0 sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
XW3 sp_r 0 cparasitic c=10f
XW4 sn_r 0 cparasitic c=10f
XW5 lp 0 cparasitic c={10f+cs*0.01}
XW6 ln 0 cparasitic c={10f+cs*0.01}
.ends nextload
