sugdsm modulator: supply ramp, reset, +0.25 FS DC input, 256 clocks
.include cells/sugdsm.spice

.param tclk={1/fclk}
.param trst=12u
.param tstop={trst + 258*tclk}
.param vcm=0.55
.param vdiff={0.25*vref}

* Every source starts at 0 V, so the state at t = 0 is all zero. The supply and the bench logic
* rail ramp in 1 us, the reference and the input follow in the next microsecond.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vbench vbench 0 pwl(0 0 1u {vdd})

* external reference with 100 Ohm source impedance
Vrefp refp_src 0 pwl(0 0 1u 0 2u {vcm + vref/2})
Vrefn refn_src 0 pwl(0 0 1u 0 2u {vcm - vref/2})
Rrefp refp_src refp 100
Rrefn refn_src refn 100

* DC input through 1 kOhm per side
Vinp vinp_src 0 pwl(0 0 1u 0 2u {vcm + vdiff/2})
Vinn vinn_src 0 pwl(0 0 1u 0 2u {vcm - vdiff/2})
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* clock and reset through bench inverters, real edges
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
XMc1 clk clk_src 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2 clk clk_src vbench vbench sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr1 rst rst_src 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 rst rst_src vbench vbench sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

Xdut vdd 0 vinp vinn refp refn clk rst dout sugdsm

* dout drives a decimator's input flop and its wire
Cload dout 0 20f

.save v(dout) v(xdut.p1) v(xdut.p2) v(xdut.rsti) i(vdd)
.save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.save v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
.save v(xdut.vcmx) v(xdut.vocm) @n.xdut.xbias.xmout1.nsg13_lv_nmos[ids]

* Trapezoidal at reltol 1e-3, against gear at 1e-4 for sign-off, for run time. trtol is 4, not
* the default 7, because the step control takes its tolerance from the edge's own current. For an
* edge that falls inside one step, the next step comes out at sqrt(144 trtol reltol) of this one,
* 1.0 at trtol 7, and a step above 0.9 is accepted. The trapezoidal rule then carries the edge's
* current into the next step and Newton runs away. At trtol 4 the ratio is 0.76 and the step is
* redone. The clock and logic nodes hold 1 to 10 fF, so chgtol is 1 fC, a tenth of the default.
* Over a 24 us slice at tt all 23 decisions equal those of gear at 1e-4.
* Note that a Newton failure on a 1 to 1.5 ns step that holds a clock edge still ends the run
* ('timestep too small' at refp, the first node of the matrix), because the device models retry
* from the failed iterate and never from the last accepted point.
.options method=trap reltol=1e-3 trtol=4 chgtol=1e-15
* Where the time goes (rusage, 24 us slice at tt): about 380 points a clock after release and a
* third as many rejected. Of those accepted, 260 fall in the 15 ns after the two bench clock
* edges, where the clock generator and the DACs switch, and 80 at the 5 ns cap between edges.
* Device evaluation takes 90% of the time. The pair strings and the resonator add 1% and 4% to
* the points. KLU with a 10 ns cap took 7% less time on a slice, but a whole run then stopped at
* reset release (ff_low_hot), so the step stays capped at 5 ns on the sparse solver.
.tran 2n {tstop} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
rusage all
let ibias = @n.xdut.xbias.xmout1.nsg13_lv_nmos[ids]
wrdata modulator.txt v(dout) v(xdut.p1) v(xdut.p2) v(xdut.rsti) i(vdd) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.vcmx) v(xdut.vocm) ibias
.endc
.end
