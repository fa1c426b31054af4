* both integrators with their OTAs and the comparator at static phases, for the AC benches

* Each OTA's inputs (i1p i1n, i2p i2n) are ports beside its summing nodes (s1p s1n, s2p s2n), so
* a deck joins them or breaks the loop there. Capacitor-only nodes get 1e9 H to their steady-state
* level: each Ci holds vocm - vcmx plus half the held output (vod on INT1), and each CMFB sense
* node sits at vb + out_cm - vocm once the refresh has settled. The holds only set DC.
.subckt held_loop vdd vinp vinn refp refn vcmx vocm ib1 ib2 p1 p1b p1d p1db p2 p2b p2d p2db q qb
+ s1p s1n i1p i1n y1p y1n s2p s2n i2p i2n y2p y2n vod=0 sampling=1

* first integrator and OTA1, its chopper held straight (ch high)
Xint1 vdd 0 vinp vinn refp refn vcmx vocm y1p y1n s1p s1n p1 p1b p1d p1db p2 p2b p2d p2db
+ q qb 0 vdd 0 vdd 0 vdd integrator cs=8p ci=20p
Xo1 vdd 0 i1p i1n y1p y1n ib1 vocm p1 p1b p2 p2b 0 vdd 0 ota1

* second integrator, OTA2 and the comparator
Xint2 vdd 0 y1p y1n refp refn vcmx vocm y2p y2n s2p s2n p1 p1b p1d p1db p2 p2b p2d p2db
+ q qb 0 vdd 0 vdd 0 vdd integrator cs=0.5p ci=2p wsw=2u ngsw=2 wbs=2u cbs=10u wdp=4u wdn=2u
Xo2 vdd 0 i2p i2n y2p y2n ib2 vocm p1 p1b p2 p2b 0 ota k=0.25
Xcmp vdd 0 y2p y2n p1 0 d db comparator

* summing-node holds
* Each hold has 100k in series. The holds follow vcmx, and without the resistor a deck with the
* reference ladder has a second DC solution with vcmx at -0.5 to -0.9 V, where the summing-node
* switches conduct from below ground and the holds sink the ladder's current (up to 0.3 mA). At the
* real operating point a hold carries only leakage (0.1 nA at most), which moves a summing node by
* 11 uV at most.
B1p h1p 0 v={v(y1p) - v(vocm) + v(vcmx) - vod/2}
R1p h1p k1p 100k
L1p k1p s1p 1e9
B1n h1n 0 v={v(y1n) - v(vocm) + v(vcmx) + vod/2}
R1n h1n k1n 100k
L1n k1n s1n 1e9
B2p h2p 0 v={v(y2p) - v(vocm) + v(vcmx)}
R2p h2p k2p 100k
L2p k2p s2p 1e9
B2n h2n 0 v={v(y2n) - v(vocm) + v(vcmx)}
R2n h2n k2n 100k
L2n k2n s2n 1e9

* CMFB sense holds
Bc1 hc1 0 v={0.5*(v(y1p) + v(y1n)) - v(vocm) + v(xo1.vb)}
Lc1 hc1 xo1.cmc 1e9
Bc2 hc2 0 v={0.5*(v(y2p) + v(y2n)) - v(vocm) + v(xo2.vb)}
Lc2 hc2 xo2.cmc 1e9

* bootstrap gate holds: source plus vdd in the sampling phase, ground in the other
Bg1p g1p 0 v={sampling*(v(vinp) + v(vdd))}
Lg1p g1p xint1.xbp.gate 1e9
Bg1n g1n 0 v={sampling*(v(vinn) + v(vdd))}
Lg1n g1n xint1.xbn.gate 1e9
Bg2p g2p 0 v={sampling*(v(y1p) + v(vdd))}
Lg2p g2p xint2.xbp.gate 1e9
Bg2n g2n 0 v={sampling*(v(y1n) + v(vdd))}
Lg2n g2n xint2.xbn.gate 1e9
.ends held_loop
