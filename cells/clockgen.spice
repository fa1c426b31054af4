* two-phase non-overlapping clock with delayed phases and reset retiming

.subckt clockgen_inv vdd vss a y wn=0.5u wp=1u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} $ defaults are minimum, for light internal nets
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends clockgen_inv

* output driver for about 0.4 pF
.subckt clockgen_drv vdd vss a y
xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 0.6 ns edges into 0.4 pF at ss_cold
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ twice the NMOS for mobility
xwa a vss cparasitic c=2f
.ends clockgen_drv

* always-on pass gate, matches one inverter delay
.subckt clockgen_tg vdd vss a y
xn y vdd a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as strong as the inverter beside it
xp y vss a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends clockgen_tg

* current-limited inverter with its own load, for delays
* The always-on long devices set the current and the capacitor sets the delay. Only the
* minimum-length switches touch the output, and their channel charge is small against the
* capacitor. A plain inverter with 2 um channels coupled the input edge onto its output through
* its gate and swung 0.4 V beyond the rails.
.subckt clockgen_slow vdd vss a y l=1.6u side=4u
xn y a nl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnl nl vdd vss vss sg13_lv_nmos w=0.3u l={l} ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp y a pl vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xpl pl vss vdd vdd sg13_lv_pmos w=0.6u l={l} ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xc y vss cap_cmim w={side} l={side}
xwnl nl vss cparasitic c=1f
xwpl pl vss cparasitic c=1f
.ends clockgen_slow

.subckt clockgen_nor2 vdd vss a b y
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light internal load
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series stack
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwmid mid vss cparasitic c=2f
.ends clockgen_nor2

.subckt clockgen_nand2 vdd vss a b y
xna mid a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half width, since a falling a with b low dumps its channel charge into mid, below vss
xnb y b mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwmid mid vss cparasitic c=2f
.ends clockgen_nand2

* static master-slave flip-flop, captures d when ck rises (ckb is its complement)
.subckt clockgen_dff vdd vss d ck ckb q qb
xtg1n m ckb d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, only inverter gates behind
xtg1p m ck d vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv1 vdd vss m mb clockgen_inv
xinv2 vdd vss mb mf clockgen_inv wn=0.15u wp=0.15u $ weak keeper, overridden by the input gate. Minimum length, since a 0.5 um channel coupled the edges of mb 0.2 V beyond the rails.
xtg2n m ck mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ weak keeper path
xtg2p m ckb mf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

xtg3n s ck mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtg3p s ckb mb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv3 vdd vss s q clockgen_inv
xinv4 vdd vss q sf clockgen_inv wn=0.15u wp=0.15u
xtg4n s ckb sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtg4p s ck sf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xinv5 vdd vss q qb clockgen_inv

xwm m vss cparasitic c=2f
xwmb mb vss cparasitic c=2f
xwmf mf vss cparasitic c=2f
xws s vss cparasitic c=2f
xwqb qb vss cparasitic c=2f
xwsf sf vss cparasitic c=2f
xwq q vss cparasitic c=2f
.ends clockgen_dff

* one phase: p and its delayed copy pd, each with a complement
.subckt clockgen_phase vdd vss a p pb pd pdb
xbuf1 vdd vss a an clockgen_inv
xbuf2 vdd vss an ap clockgen_inv wn=1u wp=2u $ fans out to both drivers and the delay line

* prompt phase
xinvp vdd vss ap pm clockgen_inv wn=1u wp=2u $ same strength as the pass gate beside it
xtgp vdd vss ap pt clockgen_tg
xdrvp vdd vss pm p clockgen_drv
xdrvpb vdd vss pt pb clockgen_drv

* delay line for the lag of pd
xslow1 vdd vss ap s1 clockgen_slow $ sets most of the lag, 3 ns at ff_hot and 7 ns at ss_hot
xslow2 vdd vss s1 s2 clockgen_slow
xbuf3 vdd vss s2 dn clockgen_inv
xbuf4 vdd vss dn dp clockgen_inv wn=1u wp=2u

* delayed phase
xinvd vdd vss dp dm clockgen_inv wn=1u wp=2u
xtgd vdd vss dp dt clockgen_tg
xdrvd vdd vss dm pd clockgen_drv
xdrvdb vdd vss dt pdb clockgen_drv

xwan an vss cparasitic c=2f
xwap ap vss cparasitic c=2f
xwpm pm vss cparasitic c=2f
xwpt pt vss cparasitic c=2f
xws1 s1 vss cparasitic c=2f
xws2 s2 vss cparasitic c=2f
xwdn dn vss cparasitic c=2f
xwdp dp vss cparasitic c=2f
xwdm dm vss cparasitic c=2f
xwdt dt vss cparasitic c=2f
.ends clockgen_phase

.subckt clockgen vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib rstl rp1 rp1b rp2 rp2b ch chb

* clock input
xckn vdd vss clk ckn clockgen_inv
xck vdd vss ckn ck clockgen_inv

* cross-coupled phases
* Each phase waits for the other's delayed copy to fall, and then for an inverter and a slow gate, so the non-overlap is the lag plus 1.2 ns (ff_hot) to 3.1 ns (ss_hot).
xfb1a vdd vss p1d f1n clockgen_inv
xfb1b vdd vss f1n f1 clockgen_slow l=0.5u side=6u $ large capacitor, as edges on the NOR output couple back through its PMOS gate
xfb2a vdd vss p2d f2n clockgen_inv
xfb2b vdd vss f2n f2 clockgen_slow l=0.5u side=6u
xnor1 vdd vss ckn f2 a1 clockgen_nor2
xnor2 vdd vss ck f1 a2 clockgen_nor2
xphase1 vdd vss a1 p1 p1b p1d p1db clockgen_phase
xphase2 vdd vss a2 p2 p2b p2d p2db clockgen_phase

* reset retiming
* The flip-flops take p2b as their clock, so rsti moves after p2 has fallen and before p1 rises. rp1 and rp2 then never glitch.
xrstn vdd vss rst rstn clockgen_inv
xrstp vdd vss rstn rstd clockgen_inv
xdff1 vdd vss rstd p2b p2 rs1 rs1b clockgen_dff
xdff2 vdd vss rs1 p2b p2 rl rlb clockgen_dff
xbufi vdd vss rs1b rsti clockgen_inv wn=1u wp=2u $ 50 fF of reset switch gates
xbufib vdd vss rs1 rstib clockgen_inv wn=1u wp=2u
xbufl vdd vss rlb rstl clockgen_inv wn=1u wp=2u

* reset-short clocks
xnand1 vdd vss rsti p1 n1 clockgen_nand2
xinv1 vdd vss n1 n1b clockgen_inv
xtg1 vdd vss n1 n1t clockgen_tg
xbuf1 vdd vss n1t rp1 clockgen_inv wn=1u wp=2u $ drives one bootstrap clock input
xbuf1b vdd vss n1b rp1b clockgen_inv wn=1u wp=2u
xnand2 vdd vss rsti p2 n2 clockgen_nand2
xinv2 vdd vss n2 n2b clockgen_inv
xtg2 vdd vss n2 n2t clockgen_tg
xbuf2 vdd vss n2t rp2 clockgen_inv wn=1u wp=2u
xbuf2b vdd vss n2b rp2b clockgen_inv wn=1u wp=2u

* chopper clock at fs/2
* The flip-flop toggles when p1 falls, so ch and chb swap 0.3 to 0.8 ns later, once the sampling
* right plates are off, and OTA1 has the rest of the gap to settle before p2. Toggled by p1d, it
* would have only the 1.2 ns between p1d and p2 at ff_hot. It is not reset, because either state
* is right.
xdffc vdd vss cqb p1b p1 cq cqb clockgen_dff
xbufc1 vdd vss cq cn clockgen_inv wn=1u wp=2u
xbufc2 vdd vss cn ch clockgen_drv $ four chopper gates, about 0.4 pF with the wire
xbufcb1 vdd vss cqb cbn clockgen_inv wn=1u wp=2u
xbufcb2 vdd vss cbn chb clockgen_drv

* wiring
xwcq cq vss cparasitic c=2f
xwcqb cqb vss cparasitic c=2f
xwcn cn vss cparasitic c=2f
xwcbn cbn vss cparasitic c=2f
xwch ch vss cparasitic c=10f
xwchb chb vss cparasitic c=10f
xwckn ckn vss cparasitic c=2f
xwck ck vss cparasitic c=2f
xwf1n f1n vss cparasitic c=2f
xwf1 f1 vss cparasitic c=2f
xwf2n f2n vss cparasitic c=2f
xwf2 f2 vss cparasitic c=2f
xwa1 a1 vss cparasitic c=2f
xwa2 a2 vss cparasitic c=2f
xwrstn rstn vss cparasitic c=2f
xwrstd rstd vss cparasitic c=2f
xwrs1 rs1 vss cparasitic c=2f
xwrs1b rs1b vss cparasitic c=2f
xwrl rl vss cparasitic c=2f
xwrlb rlb vss cparasitic c=2f
xwn1 n1 vss cparasitic c=2f
xwn1b n1b vss cparasitic c=2f
xwn1t n1t vss cparasitic c=2f
xwn2 n2 vss cparasitic c=2f
xwn2b n2b vss cparasitic c=2f
xwn2t n2t vss cparasitic c=2f
xwclk clk vss cparasitic c=10f
xwrst rst vss cparasitic c=10f
xwp1 p1 vss cparasitic c=10f
xwp1b p1b vss cparasitic c=10f
xwp1d p1d vss cparasitic c=10f
xwp1db p1db vss cparasitic c=10f
xwp2 p2 vss cparasitic c=10f
xwp2b p2b vss cparasitic c=10f
xwp2d p2d vss cparasitic c=10f
xwp2db p2db vss cparasitic c=10f
xwrsti rsti vss cparasitic c=10f
xwrstib rstib vss cparasitic c=10f
xwrstl rstl vss cparasitic c=10f
xwrp1 rp1 vss cparasitic c=10f
xwrp1b rp1b vss cparasitic c=10f
xwrp2 rp2 vss cparasitic c=10f
xwrp2b rp2b vss cparasitic c=10f

.ends clockgen
