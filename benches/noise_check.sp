sugdsm R6 check: INT1 clocked with a seeded noise source at OTA1's input, Cs1's charge at the end of each p2
.include cells/integrator.spice

* Run by model/noise_check.py (make noise-check), outside CI, which writes the noise source into
* noise_source.spice (a PWL from a fixed numpy seed, sized from the model's .noise run) and sets
* the number of clocks. The input is 0 and the decision toggles every clock, so INT1 steps between
* two levels; the runner reads Cs1's charge over Cs1 at the end of every p2 and compares its
* variance with the model's for the same source.
.param tclk={1/fclk}
.param vcm=0.55
.param clocks=16
.param tfirst={8*tclk}
.param tstop={tfirst + clocks*tclk}

Vdd vdd 0 {vdd}

* external reference, 100 Ohm without decoupling, as in the .noise run whose transfer the model
* integrates
Vrefp refp_src 0 {vcm + vref/2}
Vrefn refn_src 0 {vcm - vref/2}
Rrefp refp_src refp 100
Rrefn refn_src refn 100

* input at 0 through 1 kOhm
Vinp vinp_src 0 {vcm}
Vinn vinn_src 0 {vcm}
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* phases from pulse sources through 500 Ohm, as in charge_transfer
.param tgap=6n tlag=4n tedge=1n
.param tphase={tclk/2 - tgap}
Vp1 p1_src 0 pulse(0 {vdd} {tgap} {tedge} {tedge} {tphase - tedge} {tclk})
Vp1b p1b_src 0 pulse({vdd} 0 {tgap} {tedge} {tedge} {tphase - tedge} {tclk})
Vp1d p1d_src 0 pulse(0 {vdd} {tgap + tlag} {tedge} {tedge} {tphase - tedge} {tclk})
Vp1db p1db_src 0 pulse({vdd} 0 {tgap + tlag} {tedge} {tedge} {tphase - tedge} {tclk})
Vp2 p2_src 0 pulse(0 {vdd} {tclk/2 + tgap} {tedge} {tedge} {tphase - tedge} {tclk})
Vp2b p2b_src 0 pulse({vdd} 0 {tclk/2 + tgap} {tedge} {tedge} {tphase - tedge} {tclk})
Vp2d p2d_src 0 pulse(0 {vdd} {tclk/2 + tgap + tlag} {tedge} {tedge} {tphase - tedge} {tclk})
Vp2db p2db_src 0 pulse({vdd} 0 {tclk/2 + tgap + tlag} {tedge} {tedge} {tphase - tedge} {tclk})
Rp1 p1_src p1 500
Rp1b p1b_src p1b 500
Rp1d p1d_src p1d 500
Rp1db p1db_src p1db 500
Rp2 p2_src p2 500
Rp2b p2b_src p2b 500
Rp2d p2d_src p2d 500
Rp2db p2db_src p2db 500

* reset for the first eight clocks, then none
Vrsti rsti_src 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst + tedge} 0)
Vrstib rstib_src 0 pwl(0 0 {tfirst} 0 {tfirst + tedge} {vdd})
Vrp1 rp1_src 0 0
Vrp1b rp1b_src 0 {vdd}
Vrp2 rp2_src 0 0
Vrp2b rp2b_src 0 {vdd}
Rrsti rsti_src rsti 2k
Rrstib rstib_src rstib 2k
Rrp1 rp1_src rp1 2k
Rrp1b rp1b_src rp1b 2k
Rrp2 rp2_src rp2 2k
Rrp2b rp2b_src rp2b 2k

* decision toggling every clock, changed in the middle of each p1
Vq q_src 0 pulse(0 {vdd} {0.25*tclk} {tedge} {tedge} {tclk - tedge} {2*tclk})
Vqb qb_src 0 pulse({vdd} 0 {0.25*tclk} {tedge} {tedge} {tclk - tedge} {2*tclk})
Rq q_src q 2k
Rqb qb_src qb 2k

Xbias vdd 0 ib1 ib2 bias
Xcmref refp refn 0 vcmx vocm cmref
Xint1 vdd 0 vinp vinn refp refn vcmx vocm y1p y1n s1p s1n p1 p1b p1d p1db p2 p2b p2d p2db
+ q qb rsti rstib rp1 rp1b rp2 rp2b integrator cs=8p ci=20p

* the noise source in series with OTA1's + input, where the .noise run puts its input
Xota1 vdd 0 i1p s1p y1p y1n ib1 vocm p1 p1b p2 p2b rsti vdd 0 ota1
.include noise_source.spice

* next stage's input as load, as in charge_transfer
XB2p vdd 0 p1d p1db y1p l2p bootstrap w=2u cw=10u
XB2n vdd 0 p1d p1db y1n l2n bootstrap w=2u cw=10u
XCs2p l2p vcmx cap_cmim w=18.26u l=18.26u
XCs2n l2n vcmx cap_cmim w=18.26u l=18.26u
XM2p l2p p2d refn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2n l2n p2db refp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads of the modulator's clock and reset nets
XWp1 p1 0 cparasitic c=40f
XWp1b p1b 0 cparasitic c=40f
XWp1d p1d 0 cparasitic c=40f
XWp1db p1db 0 cparasitic c=40f
XWp2 p2 0 cparasitic c=40f
XWp2b p2b 0 cparasitic c=40f
XWp2d p2d 0 cparasitic c=40f
XWp2db p2db 0 cparasitic c=40f
XWrsti rsti 0 cparasitic c=10f
XWrstib rstib 0 cparasitic c=10f
XWrp1 rp1 0 cparasitic c=10f
XWrp1b rp1b 0 cparasitic c=10f
XWrp2 rp2 0 cparasitic c=10f
XWrp2b rp2b 0 cparasitic c=10f

* start from the operating point, as charge_transfer does, but without its 10 GOhm node shunts:
* with them the nominal ff_hot run stopped at refp within the first picoseconds ('timestep too
* small', gear and damped trapezoidal alike), with or without the reference's decoupling
Bcm hcm 0 v={0.5*(v(y1p) + v(y1n)) - v(vocm) + v(xota1.vb)}
Lcm hcm xota1.cmc 1e9
.nodeset v(xbias.vng)=0.4 v(xbias.vpg)={vdd-0.58} v(vocm)=0.55 v(vcmx)=0.2

* Cs1's right and left plates, the outputs and the source. The source's corners are breakpoints,
* so the step is at most its own between them and 10 ns elsewhere, as in charge_transfer.
.options method=gear
.save v(xint1.sp_r) v(xint1.sn_r) v(xint1.lp) v(xint1.ln) v(p2) v(y1p) v(y1n) v(i1p) v(s1n)
.tran 1n {tstop} 0 10n

.control
set numdgt=10
optran 1 1 1 0 0 0
run
write noise_check.raw v(xint1.sp_r) v(xint1.sn_r) v(xint1.lp) v(xint1.ln) v(p2) v(y1p) v(y1n) v(i1p) v(s1n)
rusage all
.endc
.end
