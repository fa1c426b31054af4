* OTA1: two-stage fully differential Miller OTA with switched-capacitor CMFB, the first
* integrator's amplifier; the ota cell at k = 1 in drawn sizes with a larger input pair and a
* common-mode servo in place of its level diode, chopped at fs/2 around its first stage, wire loads
* come from extraction
.subckt ota1 vdd vss inp inn outp outn ibias vocm p1 p1b p2 p2b rst ch chb

* bias
xmpb ibias ibias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ diode for 10 uA, 10 um fingers as the whole PMOS family
xcbp ibias vdd cap_cmim w=26u l=26u $ 1 pF, PMOS gates follow vdd

* first stage
xmpt tail ibias vdd vdd sg13_lv_pmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ 60 uA, long for a high tail impedance
xmp1a x1n gp tail tail sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ 30 uA a side in weak inversion; the chopper takes the flicker, but at 30 um the gain at 0.64 V fell 1.4 dB at ss_hot
xmp1b x1n gp tail tail sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ second half of the gp side
xmp2a x1p gn tail tail sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ matched to xmp1a
xmp2b x1p gn tail tail sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ matched to xmp1b
xmn3a x1n lg vss vss sg13_lv_nmos w=10u l=1.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ long for flicker, same L and finger as xmn6
xmn3b x1n lg vss vss sg13_lv_nmos w=10u l=1.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ second half of the x1n load
xmn4a x1p lg vss vss sg13_lv_nmos w=10u l=1.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matched to xmn3a
xmn4b x1p lg vss vss sg13_lv_nmos w=10u l=1.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matched to xmn3b

* input chopper
* ch and chb swap at p1's fall, in the gap before p2, so a whole integrating phase and the next
* sampling phase see one state. Only this chopper's channel charge lands on the summing nodes, so
* it is kept small and symmetric: the two devices of a node take and give back about the same charge.
xcia gp ch inp vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ 0.24 kOhm at ss_cold, its thermal noise under a third of the pair's
xcib gn ch inn vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ matched to xcia
xcic gn chb inp vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ crossed, matched to xcia
xcid gp chb inn vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ crossed, matched to xcia

* output chopper
* The first-stage outputs sit at the loads' VGS (0.2 to 0.5 V over corners), where short NMOS
* barely conduct at ss_cold, so these are 1 um long for the lower threshold. Their charge stays
* inside the OTA and settles out within the gap.
xcoa x2n ch x1n vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ under 2 kOhm, x1's pole stays well above the loop crossing
xcob x2p ch x1p vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ matched to xcoa
xcoc x2p chb x1n vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ crossed, matched to xcoa
xcod x2n chb x1p vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ crossed, matched to xcoa

* cross-coupled pair
* Each side is a series string of eight fingers of the loads' own width and length, so its
* current is a fixed 1/32 of the loads' at every corner. It cancels 0.64 of the conductance at x1p
* and x1n at ss_cold and about 0.5 at the hot corners, 0.71 with its current 10% high. Above 1 the
* first stage latches, so keep the string and the loads of one finger when resizing.
xmx1h x1n x1p sx1_7 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=1.7p ps=5.38u pd=10.68u $ eight load fingers in series, about 0.9 uA
xmx1g sx1_7 x1p sx1_6 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u $ as xmx1h
xmx1f sx1_6 x1p sx1_5 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u $ as xmx1h
xmx1e sx1_5 x1p sx1_4 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=1.7p ad=0.95p ps=10.68u pd=5.38u $ as xmx1h
xmx1d sx1_4 x1p sx1_3 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=1.7p ps=5.38u pd=10.68u $ as xmx1h
xmx1c sx1_3 x1p sx1_2 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u $ as xmx1h
xmx1b sx1_2 x1p sx1_1 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u $ as xmx1h
xmx1a sx1_1 x1p vss vss sg13_lv_nmos w=5u l=1.5u ng=1 as=1.7p ad=0.95p ps=10.68u pd=5.38u $ as xmx1h
xmx2h x1p x1n sx2_7 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=1.7p ps=5.38u pd=10.68u $ matched to xmx1h
xmx2g sx2_7 x1n sx2_6 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u $ matched to xmx1g
xmx2f sx2_6 x1n sx2_5 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u $ matched to xmx1f
xmx2e sx2_5 x1n sx2_4 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=1.7p ad=0.95p ps=10.68u pd=5.38u $ matched to xmx1e
xmx2d sx2_4 x1n sx2_3 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=1.7p ps=5.38u pd=10.68u $ matched to xmx1d
xmx2c sx2_3 x1n sx2_2 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u $ matched to xmx1c
xmx2b sx2_2 x1n sx2_1 vss sg13_lv_nmos w=5u l=1.5u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u $ matched to xmx1b
xmx2a sx2_1 x1n vss vss sg13_lv_nmos w=5u l=1.5u ng=1 as=1.7p ad=0.95p ps=10.68u pd=5.38u $ matched to xmx1a

* reset clamp
* While the integrator is in reset its OTA runs open loop, and the offset times the gain
* latches the cross-coupled pair. Shorting the first-stage outputs holds it balanced.
xmrs x1p rst x1n vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ under 5 kOhm at ss, a few fF on x1

* local common mode of the first stage
xrsp x1p mid vss rppd w=0.5u l=1900u $ 1 MOhm, well above the stage output resistance
xrsn x1n mid vss rppd w=0.5u l=1900u $ 1 MOhm
xcsp mid x1p cap_cmim w=20u l=10u $ 0.3 pF, bridges xrsp above the load gate capacitance
xcsn mid x1n cap_cmim w=20u l=10u $ 0.3 pF
xrlg mid lg vss rppd w=0.5u l=0.5u $ 0.4 kOhm, test point of the local loop

* second stage
xmn6 outp x2n vss vss sg13_lv_nmos w=100u l=1.5u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u $ about 160 uA, mirrors the load
xmn7 outn x2p vss vss sg13_lv_nmos w=100u l=1.5u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u $ matched to xmn6
xmp8 outp ibias vdd vdd sg13_lv_pmos w=360u l=2u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u $ 180 uA, driver plus CMFB share, pulls the output up after a DAC step
xmp9 outn ibias vdd vdd sg13_lv_pmos w=360u l=2u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u $ matched to xmp8
xrzp x2n nzp vss rppd w=1u l=7.4u $ 2 kOhm, zero in the left half plane
xrzn x2p nzn vss rppd w=1u l=7.4u $ 2 kOhm
xccp nzp outp cap_cmim w=37u l=40u $ 2.2 pF, about 20 MHz loop crossing at tt
xccn nzn outn cap_cmim w=37u l=40u $ 2.2 pF

* common-mode feedback devices
xmn6c outp cmg vss vss sg13_lv_nmos w=10u l=1.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 15 to 30 uA share of the second stage, the rest gives xmn6 its gm
xmn7c outn cmg vss vss sg13_lv_nmos w=10u l=1.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matched to xmn6c
xrcm cmc cmg vss rppd w=0.5u l=0.5u $ 0.4 kOhm, test point of the CM loop

* common-mode servo
* The SC CMFB holds cmg - vb at out_cm - vocm, and a 1% error in the output branch's current
* balance moves cmg, and with it out_cm, by about 4 mV. This follower makes vb, the refresh level,
* the slow average of cmg, which brings out_cm onto vocm. Trim devices beside xmn6c and xmn7c
* would take width from the fast path of the CM loop and enlarge the out_cm step between phases.
xmst stail ibias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.25 uA, slews vb up in about 1.5 us at power-up
xmsa sdiode cmg stail vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ weak inversion, in the vdd well
xmsb vb vb stail vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ matched to xmsa, its gate on the output
xmsd sdiode sdiode vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long and narrow, so sdiode sits near vb
xmsm vb sdiode vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xmsd
xcbv vb vss cap_cmim w=26u l=26u $ 1 pF, about 0.6 MHz with xmsa and xmsb

* sense capacitors
xcmp cmc outp cap_cmim w=16.8u l=10u $ 0.25 pF
xcmn cmc outn cap_cmim w=16.8u l=10u $ as xcmp

* The refresh capacitors sit on vocm and vb in p1 and join the sense capacitors only in p2, so
* the kick of their charge falls into the integrating phase and never meets the comparator.
xcrp crgp crp cap_cmim w=8.4u l=8u $ 0.1 pF
xcrn crgn crn cap_cmim w=8.4u l=8u $ as xcrp
xsop crp p2 outp vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, low threshold for the lower swing
xsopb crp p2b outp vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, for the upper swing
xson crn p2 outn vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xsop
xsonb crn p2b outn vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsopb
xsgp crgp p2 cmc vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short, so little channel charge reaches cmc
xsgn crgn p2 cmc vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xsgp
xsvp crp p1 vocm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static 0.55 V
xsvn crn p1 vocm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xsvp
xsbp crgp p1 vb vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xsgp
xsbn crgn p1 vb vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xsgp

.ends ota1
