* bootstrapped NMOS switch, gate held at in + vdd while clk is high

.subckt bootstrap vdd vss clk clkb in out w=10u cw=18u

* switch
xsw out gate in vss sg13_lv_nmos w={w} l=0.13u ng=2 as={w*0.34e-6} ad={w*0.19e-6} ps={2*w+1.36e-6} pd={w+0.76e-6} $ w sets on-resistance, two fingers

* boost capacitor and its charge path
xcb top bot cap_cmim w={cw} l={cw} $ about ten times the gate-node load
xchg top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges cb within a few ns
xbot bot clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ must beat xin at turn-off

* gate drive while on
xtop gate ctl top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lifts the gate in under 1 ns
xin bot gate in vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ only moves the bottom-plate load
xctlon ctl clk bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starts the turn-on
xctlhold ctl gate bot vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ weak, so xctloff wins at turn-off

* release while off
xctloff ctl clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overpowers xctlhold
xprot gate vdd mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeps mid below vdd
xoff mid clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast gate discharge

* wiring
xwtop top vss cparasitic c=3f
xwbot bot vss cparasitic c={cw*cw*0.06e-3}
xwgate gate vss cparasitic c=3f
xwctl ctl vss cparasitic c=2f
xwmid mid vss cparasitic c=2f
xwin in vss cparasitic c=10f
xwout out vss cparasitic c=10f
xwclk clk vss cparasitic c=10f
xwclkb clkb vss cparasitic c=10f

.ends bootstrap
