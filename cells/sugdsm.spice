* sugdsm: second-order fully differential SC delta-sigma modulator
.include cells/integrator.spice

.subckt sugdsm vdd vss vinp vinn refp refn clk rst dout

* bias and levels
Xbias vdd vss ib1 ib2 bias
Xcmref refp refn vss vcmx vocm cmref
Xclk vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib rstl rp1 rp1b rp2 rp2b ch chb clockgen

* loop: a1 = Cs1/Ci1 = 0.4, a2 = Cs2/Ci2 = 0.25, resonator g = Cr/Ci1 = 6e-4
Xint1 vdd vss vinp vinn refp refn vcmx vocm y1p y1n s1p s1n p1 p1b p1d p1db p2 p2b p2d p2db
+ dout qb rsti rstib rp1 rp1b rp2 rp2b integrator cs=8p ci=20p
Xota1 vdd vss s1n s1p y1p y1n ib1 vocm p1 p1b p2 p2b rsti ch chb ota1
Xres vdd vss y2p y2n s1p s1n vcmx p1 p1d p1db p2 p2d p2db resonator
Xint2 vdd vss y1p y1n refp refn vcmx vocm y2p y2n s2p s2n p1 p1b p1d p1db p2 p2b p2d p2db
+ dout qb rsti rstib rp1 rp1b rp2 rp2b integrator cs=0.5p ci=2p wsw=2u ngsw=2 wbs=2u cbs=10u wdp=4u wdn=2u
Xota2 vdd vss s2n s2p y2p y2n ib2 vocm p1 p1b p2 p2b rsti ota k=0.25
Xcmp vdd vss y2p y2n p1 rstl dout qb comparator

* reference decoupling against the DAC's charge bursts
XCrp refp vss cap_cmim w=100u l=100u
XCrn refn vss cap_cmim w=100u l=100u

* wire loads on nets between blocks
XW1 vinp vss cparasitic c=20f
XW2 vinn vss cparasitic c=20f
XW3 refp vss cparasitic c=50f
XW4 refn vss cparasitic c=50f
XW5 vcmx vss cparasitic c=30f
XW6 vocm vss cparasitic c=30f
XW7 y1p vss cparasitic c=20f
XW8 y1n vss cparasitic c=20f
XW9 y2p vss cparasitic c=15f
XW10 y2n vss cparasitic c=15f
XW11 dout vss cparasitic c=20f
XW12 qb vss cparasitic c=20f
XW13 ib1 vss cparasitic c=10f
XW14 ib2 vss cparasitic c=10f
XW15 p1 vss cparasitic c=40f
XW16 p1b vss cparasitic c=40f
XW17 p1d vss cparasitic c=40f
XW18 p1db vss cparasitic c=40f
XW19 p2 vss cparasitic c=40f
XW20 p2b vss cparasitic c=40f
XW21 p2d vss cparasitic c=40f
XW22 p2db vss cparasitic c=40f
XW23 rsti vss cparasitic c=10f
XW24 rstib vss cparasitic c=10f
XW25 rstl vss cparasitic c=10f
XW26 rp1 vss cparasitic c=10f
XW27 rp1b vss cparasitic c=10f
XW28 rp2 vss cparasitic c=10f
XW29 rp2b vss cparasitic c=10f
XW30 clk vss cparasitic c=10f
XW31 rst vss cparasitic c=10f
.ends sugdsm
