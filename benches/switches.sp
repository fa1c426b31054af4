* switch on-resistance over each node's range, with the real gate drive (written by benches/gen_switches.py)

.csparam phase={0.5/fclk}

* supplies, clock and levels
* clk is high for the on-phase, from a quarter period on, and drives every switch gate at full swing.
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_src 0 pulse({vdd} 0 {0.25/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
xdrv_n1 clk clk_src vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdrv_p1 clk clk_src vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdrv_n2 clkb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdrv_p2 clkb clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
vrefp refp 0 0.85
vrefn refn 0 0.25
vqhi qhi 0 {vdd}
vqlo qlo 0 0

* INT1 input bootstrap
xboot1_0 vdd vss clk clkb boot1_0_in boot1_0_out bootstrap
vi_boot1_0 boot1_0_in 0 0.25
vo_boot1_0 boot1_0_out 0 0.260
xboot1_1 vdd vss clk clkb boot1_1_in boot1_1_out bootstrap
vi_boot1_1 boot1_1_in 0 0.35
vo_boot1_1 boot1_1_out 0 0.360
xboot1_2 vdd vss clk clkb boot1_2_in boot1_2_out bootstrap
vi_boot1_2 boot1_2_in 0 0.45
vo_boot1_2 boot1_2_out 0 0.460
xboot1_3 vdd vss clk clkb boot1_3_in boot1_3_out bootstrap
vi_boot1_3 boot1_3_in 0 0.55
vo_boot1_3 boot1_3_out 0 0.560
xboot1_4 vdd vss clk clkb boot1_4_in boot1_4_out bootstrap
vi_boot1_4 boot1_4_in 0 0.65
vo_boot1_4 boot1_4_out 0 0.660
xboot1_5 vdd vss clk clkb boot1_5_in boot1_5_out bootstrap
vi_boot1_5 boot1_5_in 0 0.75
vo_boot1_5 boot1_5_out 0 0.760
xboot1_6 vdd vss clk clkb boot1_6_in boot1_6_out bootstrap
vi_boot1_6 boot1_6_in 0 0.85
vo_boot1_6 boot1_6_out 0 0.860

* INT2 input bootstrap
xboot2_0 vdd vss clk clkb boot2_0_in boot2_0_out bootstrap w=2u cw=10u
vi_boot2_0 boot2_0_in 0 0.17
vo_boot2_0 boot2_0_out 0 0.180
xboot2_1 vdd vss clk clkb boot2_1_in boot2_1_out bootstrap w=2u cw=10u
vi_boot2_1 boot2_1_in 0 0.265
vo_boot2_1 boot2_1_out 0 0.275
xboot2_2 vdd vss clk clkb boot2_2_in boot2_2_out bootstrap w=2u cw=10u
vi_boot2_2 boot2_2_in 0 0.36
vo_boot2_2 boot2_2_out 0 0.370
xboot2_3 vdd vss clk clkb boot2_3_in boot2_3_out bootstrap w=2u cw=10u
vi_boot2_3 boot2_3_in 0 0.455
vo_boot2_3 boot2_3_out 0 0.465
xboot2_4 vdd vss clk clkb boot2_4_in boot2_4_out bootstrap w=2u cw=10u
vi_boot2_4 boot2_4_in 0 0.55
vo_boot2_4 boot2_4_out 0 0.560
xboot2_5 vdd vss clk clkb boot2_5_in boot2_5_out bootstrap w=2u cw=10u
vi_boot2_5 boot2_5_in 0 0.645
vo_boot2_5 boot2_5_out 0 0.655
xboot2_6 vdd vss clk clkb boot2_6_in boot2_6_out bootstrap w=2u cw=10u
vi_boot2_6 boot2_6_in 0 0.74
vo_boot2_6 boot2_6_out 0 0.750
xboot2_7 vdd vss clk clkb boot2_7_in boot2_7_out bootstrap w=2u cw=10u
vi_boot2_7 boot2_7_in 0 0.835
vo_boot2_7 boot2_7_out 0 0.845
xboot2_8 vdd vss clk clkb boot2_8_in boot2_8_out bootstrap w=2u cw=10u
vi_boot2_8 boot2_8_in 0 0.93
vo_boot2_8 boot2_8_out 0 0.940

* resonator bootstraps, y2 and the left-plate short
xbootres_0 vdd vss clk clkb bootres_0_in bootres_0_out bootstrap w=2u cw=10u
vi_bootres_0 bootres_0_in 0 0.17
vo_bootres_0 bootres_0_out 0 0.180
xbootres_1 vdd vss clk clkb bootres_1_in bootres_1_out bootstrap w=2u cw=10u
vi_bootres_1 bootres_1_in 0 0.265
vo_bootres_1 bootres_1_out 0 0.275
xbootres_2 vdd vss clk clkb bootres_2_in bootres_2_out bootstrap w=2u cw=10u
vi_bootres_2 bootres_2_in 0 0.36
vo_bootres_2 bootres_2_out 0 0.370
xbootres_3 vdd vss clk clkb bootres_3_in bootres_3_out bootstrap w=2u cw=10u
vi_bootres_3 bootres_3_in 0 0.455
vo_bootres_3 bootres_3_out 0 0.465
xbootres_4 vdd vss clk clkb bootres_4_in bootres_4_out bootstrap w=2u cw=10u
vi_bootres_4 bootres_4_in 0 0.55
vo_bootres_4 bootres_4_out 0 0.560
xbootres_5 vdd vss clk clkb bootres_5_in bootres_5_out bootstrap w=2u cw=10u
vi_bootres_5 bootres_5_in 0 0.645
vo_bootres_5 bootres_5_out 0 0.655
xbootres_6 vdd vss clk clkb bootres_6_in bootres_6_out bootstrap w=2u cw=10u
vi_bootres_6 bootres_6_in 0 0.74
vo_bootres_6 bootres_6_out 0 0.750
xbootres_7 vdd vss clk clkb bootres_7_in bootres_7_out bootstrap w=2u cw=10u
vi_bootres_7 bootres_7_in 0 0.835
vo_bootres_7 bootres_7_out 0 0.845
xbootres_8 vdd vss clk clkb bootres_8_in bootres_8_out bootstrap w=2u cw=10u
vi_bootres_8 bootres_8_in 0 0.93
vo_bootres_8 bootres_8_out 0 0.940

* reset short bootstrap
xbootrst_0 vdd vss clk clkb bootrst_0_in bootrst_0_out bootstrap w=4u cw=12u
vi_bootrst_0 bootrst_0_in 0 0.2
vo_bootrst_0 bootrst_0_out 0 0.210
xbootrst_1 vdd vss clk clkb bootrst_1_in bootrst_1_out bootstrap w=4u cw=12u
vi_bootrst_1 bootrst_1_in 0 0.3
vo_bootrst_1 bootrst_1_out 0 0.310
xbootrst_2 vdd vss clk clkb bootrst_2_in bootrst_2_out bootstrap w=4u cw=12u
vi_bootrst_2 bootrst_2_in 0 0.4
vo_bootrst_2 bootrst_2_out 0 0.410
xbootrst_3 vdd vss clk clkb bootrst_3_in bootrst_3_out bootstrap w=4u cw=12u
vi_bootrst_3 bootrst_3_in 0 0.5
vo_bootrst_3 bootrst_3_out 0 0.510
xbootrst_4 vdd vss clk clkb bootrst_4_in bootrst_4_out bootstrap w=4u cw=12u
vi_bootrst_4 bootrst_4_in 0 0.6
vo_bootrst_4 bootrst_4_out 0 0.610
xbootrst_5 vdd vss clk clkb bootrst_5_in bootrst_5_out bootstrap w=4u cw=12u
vi_bootrst_5 bootrst_5_in 0 0.7
vo_bootrst_5 bootrst_5_out 0 0.710
xbootrst_6 vdd vss clk clkb bootrst_6_in bootrst_6_out bootstrap w=4u cw=12u
vi_bootrst_6 bootrst_6_in 0 0.8
vo_bootrst_6 bootrst_6_out 0 0.810
xbootrst_7 vdd vss clk clkb bootrst_7_in bootrst_7_out bootstrap w=4u cw=12u
vi_bootrst_7 bootrst_7_in 0 0.9
vo_bootrst_7 bootrst_7_out 0 0.910

* INT1 plate switches, vcmx and summing node
xplate1_0 plate1_0_out clk plate1_0_in vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
vi_plate1_0 plate1_0_in 0 0.1
vo_plate1_0 plate1_0_out 0 0.110
xplate1_1 plate1_1_out clk plate1_1_in vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
vi_plate1_1 plate1_1_in 0 0.2
vo_plate1_1 plate1_1_out 0 0.210
xplate1_2 plate1_2_out clk plate1_2_in vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
vi_plate1_2 plate1_2_in 0 0.3
vo_plate1_2 plate1_2_out 0 0.310

* INT2 plate switches
xplate2_0 plate2_0_out clk plate2_0_in vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
vi_plate2_0 plate2_0_in 0 0.1
vo_plate2_0 plate2_0_out 0 0.110
xplate2_1 plate2_1_out clk plate2_1_in vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
vi_plate2_1 plate2_1_in 0 0.2
vo_plate2_1 plate2_1_out 0 0.210
xplate2_2 plate2_2_out clk plate2_2_in vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
vi_plate2_2 plate2_2_in 0 0.3
vo_plate2_2 plate2_2_out 0 0.310

* resonator plate switches
xplater_0 plater_0_out clk plater_0_in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vi_plater_0 plater_0_in 0 0.1
vo_plater_0 plater_0_out 0 0.110
xplater_1 plater_1_out clk plater_1_in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vi_plater_1 plater_1_in 0 0.2
vo_plater_1 plater_1_out 0 0.210
xplater_2 plater_2_out clk plater_2_in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vi_plater_2 plater_2_in 0 0.3
vo_plater_2 plater_2_out 0 0.310

* summing-node reset
xsumrst_0 sumrst_0_out clk sumrst_0_in vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vi_sumrst_0 sumrst_0_in 0 0.1
vo_sumrst_0 sumrst_0_out 0 0.110
xsumrst_1 sumrst_1_out clk sumrst_1_in vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vi_sumrst_1 sumrst_1_in 0 0.2
vo_sumrst_1 sumrst_1_out 0 0.210
xsumrst_2 sumrst_2_out clk sumrst_2_in vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vi_sumrst_2 sumrst_2_in 0 0.3
vo_sumrst_2 sumrst_2_out 0 0.310

* first-stage reset clamp
xclamp_0 clamp_0_out clk clamp_0_in vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vi_clamp_0 clamp_0_in 0 0.2
vo_clamp_0 clamp_0_out 0 0.210
xclamp_1 clamp_1_out clk clamp_1_in vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vi_clamp_1 clamp_1_in 0 0.3
vo_clamp_1 clamp_1_out 0 0.310
xclamp_2 clamp_2_out clk clamp_2_in vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vi_clamp_2 clamp_2_in 0 0.4
vo_clamp_2 clamp_2_out 0 0.410
xclamp_3 clamp_3_out clk clamp_3_in vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vi_clamp_3 clamp_3_in 0 0.5
vo_clamp_3 clamp_3_out 0 0.510

* OTA1 input chopper at the summing nodes
xchopin_0 chopin_0_out clk chopin_0_in vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
vi_chopin_0 chopin_0_in 0 0.1
vo_chopin_0 chopin_0_out 0 0.110
xchopin_1 chopin_1_out clk chopin_1_in vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
vi_chopin_1 chopin_1_in 0 0.2
vo_chopin_1 chopin_1_out 0 0.210
xchopin_2 chopin_2_out clk chopin_2_in vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
vi_chopin_2 chopin_2_in 0 0.3
vo_chopin_2 chopin_2_out 0 0.310

* OTA1 output chopper at the first-stage outputs
xchopout_0 chopout_0_out clk chopout_0_in vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
vi_chopout_0 chopout_0_in 0 0.2
vo_chopout_0 chopout_0_out 0 0.210
xchopout_1 chopout_1_out clk chopout_1_in vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
vi_chopout_1 chopout_1_in 0 0.3
vo_chopout_1 chopout_1_out 0 0.310
xchopout_2 chopout_2_out clk chopout_2_in vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
vi_chopout_2 chopout_2_in 0 0.4
vo_chopout_2 chopout_2_out 0 0.410
xchopout_3 chopout_3_out clk chopout_3_in vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
vi_chopout_3 chopout_3_in 0 0.5
vo_chopout_3 chopout_3_out 0 0.510

* CMFB refresh to vb and cmc
xcmlevel_0 cmlevel_0_out clk cmlevel_0_in vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vi_cmlevel_0 cmlevel_0_in 0 0.25
vo_cmlevel_0 cmlevel_0_out 0 0.260
xcmlevel_1 cmlevel_1_out clk cmlevel_1_in vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vi_cmlevel_1 cmlevel_1_in 0 0.3
vo_cmlevel_1 cmlevel_1_out 0 0.310
xcmlevel_2 cmlevel_2_out clk cmlevel_2_in vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vi_cmlevel_2 cmlevel_2_in 0 0.35
vo_cmlevel_2 cmlevel_2_out 0 0.360
xcmlevel_3 cmlevel_3_out clk cmlevel_3_in vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vi_cmlevel_3 cmlevel_3_in 0 0.4
vo_cmlevel_3 cmlevel_3_out 0 0.410
xcmlevel_4 cmlevel_4_out clk cmlevel_4_in vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vi_cmlevel_4 cmlevel_4_in 0 0.45
vo_cmlevel_4 cmlevel_4_out 0 0.460
xcmlevel_5 cmlevel_5_out clk cmlevel_5_in vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vi_cmlevel_5 cmlevel_5_in 0 0.5
vo_cmlevel_5 cmlevel_5_out 0 0.510

* CMFB refresh to vocm
xcmvocm_0 cmvocm_0_out clk cmvocm_0_in vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vi_cmvocm_0 cmvocm_0_in 0 0.55
vo_cmvocm_0 cmvocm_0_out 0 0.560

* CMFB refresh to the outputs
xcmout_0n cmout_0_out clk cmout_0_in vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmout_0p cmout_0_out clkb cmout_0_in vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vi_cmout_0 cmout_0_in 0 0.17
vo_cmout_0 cmout_0_out 0 0.180
xcmout_1n cmout_1_out clk cmout_1_in vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmout_1p cmout_1_out clkb cmout_1_in vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vi_cmout_1 cmout_1_in 0 0.265
vo_cmout_1 cmout_1_out 0 0.275
xcmout_2n cmout_2_out clk cmout_2_in vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmout_2p cmout_2_out clkb cmout_2_in vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vi_cmout_2 cmout_2_in 0 0.36
vo_cmout_2 cmout_2_out 0 0.370
xcmout_3n cmout_3_out clk cmout_3_in vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmout_3p cmout_3_out clkb cmout_3_in vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vi_cmout_3 cmout_3_in 0 0.455
vo_cmout_3 cmout_3_out 0 0.465
xcmout_4n cmout_4_out clk cmout_4_in vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmout_4p cmout_4_out clkb cmout_4_in vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vi_cmout_4 cmout_4_in 0 0.55
vo_cmout_4 cmout_4_out 0 0.560
xcmout_5n cmout_5_out clk cmout_5_in vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmout_5p cmout_5_out clkb cmout_5_in vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vi_cmout_5 cmout_5_in 0 0.645
vo_cmout_5 cmout_5_out 0 0.655
xcmout_6n cmout_6_out clk cmout_6_in vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmout_6p cmout_6_out clkb cmout_6_in vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vi_cmout_6 cmout_6_in 0 0.74
vo_cmout_6 cmout_6_out 0 0.750
xcmout_7n cmout_7_out clk cmout_7_in vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmout_7p cmout_7_out clkb cmout_7_in vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vi_cmout_7 cmout_7_in 0 0.835
vo_cmout_7 cmout_7_out 0 0.845
xcmout_8n cmout_8_out clk cmout_8_in vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmout_8p cmout_8_out clkb cmout_8_in vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vi_cmout_8 cmout_8_in 0 0.93
vo_cmout_8 cmout_8_out 0 0.940

* DACs, both codes
xdac1_hi vdd vss qhi qlo clk clkb refp refn dac1_hi_lp dac1_hi_ln dac
vo_dac1_hi_lp dac1_hi_lp 0 0.84
vo_dac1_hi_ln dac1_hi_ln 0 0.26
xdac1_lo vdd vss qlo qhi clk clkb refp refn dac1_lo_lp dac1_lo_ln dac
vo_dac1_lo_ln dac1_lo_ln 0 0.84
vo_dac1_lo_lp dac1_lo_lp 0 0.26
xdac2_hi vdd vss qhi qlo clk clkb refp refn dac2_hi_lp dac2_hi_ln dac wp=4u wn=2u
vo_dac2_hi_lp dac2_hi_lp 0 0.84
vo_dac2_hi_ln dac2_hi_ln 0 0.26
xdac2_lo vdd vss qlo qhi clk clkb refp refn dac2_lo_lp dac2_lo_ln dac wp=4u wn=2u
vo_dac2_lo_ln dac2_lo_ln 0 0.84
vo_dac2_lo_lp dac2_lo_lp 0 0.26

* Every switch has 10 mV across it. The need is a tenth of a 240 ns phase over its capacitor
* (3 kOhm for 8 pF, 48 kOhm for 0.5 pF, 240 kOhm for the 0.1 pF CMFB refresh capacitor, 2 MOhm
* for the 12 fF resonator capacitor), 5 kOhm for a static switch, 0.3 kOhm for OTA1's input
* chopper, whose thermal noise adds to the pair's, and 2 kOhm for its output chopper, which
* sets a pole with the first-stage output's capacitance.
.control
* stop late in the second on-phase, after one recharge of the boost capacitors
let t_stop = 3.5 * phase - 10e-9
tran 0.2n $&t_stop
let last = length(time) - 1
let margin_min = 1e6

let ron_max = 0
foreach tag boot1_0 boot1_1 boot1_2 boot1_3 boot1_4 boot1_5 boot1_6
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 3.0 / ron_max
echo "ron_boot1_kohm = $&ron_max"
echo "margin_boot1 = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag boot2_0 boot2_1 boot2_2 boot2_3 boot2_4 boot2_5 boot2_6 boot2_7 boot2_8
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 48.0 / ron_max
echo "ron_boot2_kohm = $&ron_max"
echo "margin_boot2 = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag bootres_0 bootres_1 bootres_2 bootres_3 bootres_4 bootres_5 bootres_6 bootres_7 bootres_8
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 2000.0 / ron_max
echo "ron_bootres_kohm = $&ron_max"
echo "margin_bootres = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag bootrst_0 bootrst_1 bootrst_2 bootrst_3 bootrst_4 bootrst_5 bootrst_6 bootrst_7
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 5.0 / ron_max
echo "ron_bootrst_kohm = $&ron_max"
echo "margin_bootrst = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag plate1_0 plate1_1 plate1_2
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 3.0 / ron_max
echo "ron_plate1_kohm = $&ron_max"
echo "margin_plate1 = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag plate2_0 plate2_1 plate2_2
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 48.0 / ron_max
echo "ron_plate2_kohm = $&ron_max"
echo "margin_plate2 = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag plater_0 plater_1 plater_2
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 2000.0 / ron_max
echo "ron_plater_kohm = $&ron_max"
echo "margin_plater = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag sumrst_0 sumrst_1 sumrst_2
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 5.0 / ron_max
echo "ron_sumrst_kohm = $&ron_max"
echo "margin_sumrst = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag clamp_0 clamp_1 clamp_2 clamp_3
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 5.0 / ron_max
echo "ron_clamp_kohm = $&ron_max"
echo "margin_clamp = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag chopin_0 chopin_1 chopin_2
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 0.3 / ron_max
echo "ron_chopin_kohm = $&ron_max"
echo "margin_chopin = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag chopout_0 chopout_1 chopout_2 chopout_3
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 2.0 / ron_max
echo "ron_chopout_kohm = $&ron_max"
echo "margin_chopout = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag cmlevel_0 cmlevel_1 cmlevel_2 cmlevel_3 cmlevel_4 cmlevel_5
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 240.0 / ron_max
echo "ron_cmlevel_kohm = $&ron_max"
echo "margin_cmlevel = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag cmvocm_0
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 240.0 / ron_max
echo "ron_cmvocm_kohm = $&ron_max"
echo "margin_cmvocm = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag cmout_0 cmout_1 cmout_2 cmout_3 cmout_4 cmout_5 cmout_6 cmout_7 cmout_8
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 240.0 / ron_max
echo "ron_cmout_kohm = $&ron_max"
echo "margin_cmout = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag dac1_hi_lp dac1_lo_ln
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 3.0 / ron_max
echo "ron_dacp1_kohm = $&ron_max"
echo "margin_dacp1 = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag dac1_hi_ln dac1_lo_lp
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 3.0 / ron_max
echo "ron_dacn1_kohm = $&ron_max"
echo "margin_dacn1 = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag dac2_hi_lp dac2_lo_ln
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 48.0 / ron_max
echo "ron_dacp2_kohm = $&ron_max"
echo "margin_dacp2 = $&margin"
if margin < margin_min
  let margin_min = margin
end

let ron_max = 0
foreach tag dac2_hi_ln dac2_lo_lp
  let ron = 1e-5 / abs(i(vo_$tag)[last])
  if ron > ron_max
    let ron_max = ron
  end
end
let margin = 48.0 / ron_max
echo "ron_dacn2_kohm = $&ron_max"
echo "margin_dacn2 = $&margin"
if margin < margin_min
  let margin_min = margin
end

echo "margin_min = $&margin_min"
.endc

.end
