* one-bit reference DAC onto the Cs left plates

.subckt dac vdd vss q qb p2d p2db refp refn lp ln wp=40u wn=20u rl=16u

* gating
xnandp_a nand_p_mid p2d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, doubled width
xnandp_b gate_pp q nand_p_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandp_c gate_pp p2d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandp_d gate_pp q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xnandn_a nand_n_mid p2d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandn_b gate_pn qb nand_n_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandn_c gate_pn p2d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandn_d gate_pn qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xnorp_a nor_p_mid p2db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, mobility and stack
xnorp_b gate_np q nor_p_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnorp_c gate_np p2db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnorp_d gate_np q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xnorn_a nor_n_mid p2db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnorn_b gate_nn qb nor_n_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnorn_c gate_nn p2db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnorn_d gate_nn qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference switches, transmission gates
* The NAND and NOR gates already give each switch's enable in both senses (gate_pp with gate_nn,
* gate_pn with gate_np). The complementary halves conduct little at 0.85 V and 0.25 V, so they are
* kept small; their channel charge cancels part of the main device's injection.
xrefp_lp lpr gate_pp refp vdd sg13_lv_pmos w={wp} l=0.13u ng=4 as={wp*0.265e-6} ad={wp*0.19e-6} ps={1.5*wp+2.12e-6} pd={wp+1.52e-6} $ refp at 0.85 V has little VSG
xrefp_lpn lpr gate_nn refp vss sg13_lv_nmos w={wn/2} l=0.13u ng=2 as={wn/2*0.34e-6} ad={wn/2*0.19e-6} ps={wn+1.36e-6} pd={wn/2+0.76e-6}
xrefn_lp lpr gate_np refn vss sg13_lv_nmos w={wn} l=0.13u ng=4 as={wn*0.265e-6} ad={wn*0.19e-6} ps={1.5*wn+2.12e-6} pd={wn+1.52e-6} $ refn at 0.25 V, full overdrive
xrefn_lpp lpr gate_pn refn vdd sg13_lv_pmos w={wp/4} l=0.13u ng=2 as={wp/4*0.34e-6} ad={wp/4*0.19e-6} ps={wp/2+1.36e-6} pd={wp/4+0.76e-6}
xrefp_ln lnr gate_pn refp vdd sg13_lv_pmos w={wp} l=0.13u ng=4 as={wp*0.265e-6} ad={wp*0.19e-6} ps={1.5*wp+2.12e-6} pd={wp+1.52e-6}
xrefp_lnn lnr gate_np refp vss sg13_lv_nmos w={wn/2} l=0.13u ng=2 as={wn/2*0.34e-6} ad={wn/2*0.19e-6} ps={wn+1.36e-6} pd={wn/2+0.76e-6}
xrefn_ln lnr gate_nn refn vss sg13_lv_nmos w={wn} l=0.13u ng=4 as={wn*0.265e-6} ad={wn*0.19e-6} ps={1.5*wn+2.12e-6} pd={wn+1.52e-6}
xrefn_lnp lnr gate_pp refn vdd sg13_lv_pmos w={wp/4} l=0.13u ng=2 as={wp/4*0.34e-6} ad={wp/4*0.19e-6} ps={wp/2+1.36e-6} pd={wp/4+0.76e-6}

* slope limit
* A bare switch moves the left plate in 3 ns, faster than OTA1 can follow, and the summing node
* fell 0.35 V, below ground. In series, 2.1 kOhm limits the first current to about OTA1's output
* current, at a 17 ns time constant on 8 pF. INT2 keeps the same resistor, 1 ns on 0.5 pF.
xrslp lpr lp vss rppd w=2u l={rl}
xrsln lnr ln vss rppd w=2u l={rl}

* wiring
xwlpr lpr vss cparasitic c=10f
xwlnr lnr vss cparasitic c=10f
xwpp gate_pp vss cparasitic c=3f
xwpn gate_pn vss cparasitic c=3f
xwnp gate_np vss cparasitic c=3f
xwnn gate_nn vss cparasitic c=3f
xwm1 nand_p_mid vss cparasitic c=2f
xwm2 nand_n_mid vss cparasitic c=2f
xwm3 nor_p_mid vss cparasitic c=2f
xwm4 nor_n_mid vss cparasitic c=2f
xwlp lp vss cparasitic c=10f
xwln ln vss cparasitic c=10f
xwrefp refp vss cparasitic c=10f
xwrefn refn vss cparasitic c=10f
xwq q vss cparasitic c=10f
xwqb qb vss cparasitic c=10f
xwp2d p2d vss cparasitic c=10f
xwp2db p2db vss cparasitic c=10f

.ends dac
