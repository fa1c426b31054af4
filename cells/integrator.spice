* fully differential SC integrator, delaying, bottom-plate sampled; its OTA sits beside it
* (inputs sn on +, sp on -), so the drawn OTA1 can replace its schematic
.subckt integrator vdd vss inp inn refp refn vcmx vocm outp outn sp sn p1 p1b p1d p1db p2 p2b p2d p2db
+ q qb rsti rstib rp1 rp1b rp2 rp2b
+ cs=8p ci=20p wsw=20u ngsw=4 wbs=10u cbs=18u wdp=40u wdn=20u rdl=16u

* junction areas of an even-finger device
.func eas(w,n) {w/n*(0.68u+(n-2)*0.19u)}
.func ead(w,n) {0.19u*w}
.func eps(w,n) {2*(w/n*(n+2)/2+0.68u+(n-2)*0.19u)}
.func epd(w,n) {w+0.38u*n}

* sampling and integrating capacitors, top plate on the summing side
XCsp sp_r lp cap_cmim w={sqrt(cs/1.5e-15)*1u} l={sqrt(cs/1.5e-15)*1u}
XCsn sn_r ln cap_cmim w={sqrt(cs/1.5e-15)*1u} l={sqrt(cs/1.5e-15)*1u}
XCip sp outp cap_cmim w={sqrt(ci/1.5e-15)*1u} l={sqrt(ci/1.5e-15)*1u}
XCin sn outn cap_cmim w={sqrt(ci/1.5e-15)*1u} l={sqrt(ci/1.5e-15)*1u}

* input sampling on p1d, after the right plate opens
XBp vdd vss p1d p1db inp lp bootstrap w={wbs} cw={cbs}
XBn vdd vss p1d p1db inn ln bootstrap w={wbs} cw={cbs}

* right plates: vcmx in p1, summing node in p2
XM1p sp_r p1 vcmx vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw} as={eas(wsw,ngsw)} ad={ead(wsw,ngsw)} ps={eps(wsw,ngsw)} pd={epd(wsw,ngsw)}
XM1n sn_r p1 vcmx vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw} as={eas(wsw,ngsw)} ad={ead(wsw,ngsw)} ps={eps(wsw,ngsw)} pd={epd(wsw,ngsw)}
XM2p sp_r p2 sp vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw} as={eas(wsw,ngsw)} ad={ead(wsw,ngsw)} ps={eps(wsw,ngsw)} pd={epd(wsw,ngsw)}
XM2n sn_r p2 sn vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw} as={eas(wsw,ngsw)} ad={ead(wsw,ngsw)} ps={eps(wsw,ngsw)} pd={epd(wsw,ngsw)}

* reference levels onto the left plates in p2d
Xdac vdd vss q qb p2d p2db refp refn lp ln dac wp={wdp} wn={wdn} rl={rdl}

* reset: summing nodes to vcmx, outputs shorted in both phases
XM3p sp rsti vcmx vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3n sn rsti vcmx vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBr1 vdd vss rp1 rp1b outp outn bootstrap w=4u cw=12u
XBr2 vdd vss rp2 rp2b outp outn bootstrap w=4u cw=12u

* wire loads; MIM bottom plates carry their substrate share
XW1 sp vss cparasitic c=15f
XW2 sn vss cparasitic c=15f
XW3 sp_r vss cparasitic c=10f
XW4 sn_r vss cparasitic c=10f
XW5 lp vss cparasitic c={10f+cs*0.01}
XW6 ln vss cparasitic c={10f+cs*0.01}
XW7 outp vss cparasitic c={10f+ci*0.01}
XW8 outn vss cparasitic c={10f+ci*0.01}
.ends integrator
