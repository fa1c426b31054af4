* two-stage fully differential Miller OTA with switched-capacitor CMFB
.subckt ota vdd vss inp inn outp outn ibias vocm p1 p1b p2 p2b rst k=1

* junction areas of an even-finger device
.func oas(w,n) {w/n*(0.68u+(n-2)*0.19u)}
.func ops(w,n) {2*(w/n*(n+2)/2+0.68u+(n-2)*0.19u)}

* bias
xmpb ibias ibias vdd vdd sg13_lv_pmos w={k*20u} l=2u ng=2 as={oas(k*20u,2)} ad={0.19u*k*20u} ps={ops(k*20u,2)} pd={k*20u+0.76u} $ diode for 10 uA * k, 10 um fingers as the whole PMOS family
xmpv cascode ibias vdd vdd sg13_lv_pmos w={k*11.2u} l=2u ng=1 as={0.34u*k*11.2u} ad={0.34u*k*11.2u} ps={2*(k*11.2u+0.34u)} pd={2*(k*11.2u+0.34u)} $ 5.6 uA through the cascode level into the level diode
xmnv vb vb vss vss sg13_lv_nmos w={k*3u} l=1.5u ng=1 as={0.34u*k*3u} ad={0.34u*k*3u} ps={2*(k*3u+0.34u)} pd={2*(k*3u+0.34u)} $ finger and density of xmn6c, so vb is its gate level
xcbp ibias vdd cap_cmim w=26u l=26u $ 1 pF, PMOS gates follow vdd
xcbv vb vss cap_cmim w=26u l=26u $ 1 pF

* cascode level
* xmnk stacks one cascode VGS on vb at a sixth of the cascodes' density, so the drivers' drains sit
* 50 to 60 mV under the loads' drains at every corner and the mirror ratio holds.
xmnk cascode cascode vb vss sg13_lv_nmos w={k*20u} l=0.5u ng=4 as={0.19u*k*20u} ad={oas(k*20u,4)} ps={k*20u+1.52u} pd={ops(k*20u,4)} $ xmn6k's fingers
xcbc cascode vss cap_cmim w=26u l=26u $ 1 pF, holds the level through common-mode kicks on the outputs

* first stage
xmpt tail ibias vdd vdd sg13_lv_pmos w={k*120u} l=2u ng=12 as={oas(k*120u,12)} ad={0.19u*k*120u} ps={ops(k*120u,12)} pd={k*120u+4.56u} $ 60 uA, long for a high tail impedance
xmp1a x1n inp tail tail sg13_lv_pmos w={k*60u} l=1u ng=6 as={oas(k*60u,6)} ad={0.19u*k*60u} ps={ops(k*60u,6)} pd={k*60u+2.28u} $ 30 uA * k a side, weak inversion for gm/Id, 1 um for the stage's output resistance
xmp1b x1n inp tail tail sg13_lv_pmos w={k*60u} l=1u ng=6 as={oas(k*60u,6)} ad={0.19u*k*60u} ps={ops(k*60u,6)} pd={k*60u+2.28u} $ second half of the inp side
xmp2a x1p inn tail tail sg13_lv_pmos w={k*60u} l=1u ng=6 as={oas(k*60u,6)} ad={0.19u*k*60u} ps={ops(k*60u,6)} pd={k*60u+2.28u} $ matched to xmp1a
xmp2b x1p inn tail tail sg13_lv_pmos w={k*60u} l=1u ng=6 as={oas(k*60u,6)} ad={0.19u*k*60u} ps={ops(k*60u,6)} pd={k*60u+2.28u} $ matched to xmp1b
xmn3a x1n lg vss vss sg13_lv_nmos w={k*10u} l=1.5u ng=2 as={oas(k*10u,2)} ad={0.19u*k*10u} ps={ops(k*10u,2)} pd={k*10u+0.76u} $ long for flicker, same L and finger as xmn6
xmn3b x1n lg vss vss sg13_lv_nmos w={k*10u} l=1.5u ng=2 as={oas(k*10u,2)} ad={0.19u*k*10u} ps={ops(k*10u,2)} pd={k*10u+0.76u} $ second half of the x1n load
xmn4a x1p lg vss vss sg13_lv_nmos w={k*10u} l=1.5u ng=2 as={oas(k*10u,2)} ad={0.19u*k*10u} ps={ops(k*10u,2)} pd={k*10u+0.76u} $ matched to xmn3a
xmn4b x1p lg vss vss sg13_lv_nmos w={k*10u} l=1.5u ng=2 as={oas(k*10u,2)} ad={0.19u*k*10u} ps={ops(k*10u,2)} pd={k*10u+0.76u} $ matched to xmn3b

* cross-coupled pair
* Each side is a series string of seven fingers of the loads' own width and length, a fixed 1/28
* of the loads' current at every corner. It cancels 0.66 of the conductance at x1p and x1n at
* ss_cold and 0.49 to 0.53 at the hot corners, 0.72 with its current 10% high. Above 1 the first
* stage latches, so keep the string and the loads of one finger when resizing.
xmx1g x1n x1p sx1_6 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.19u*k*5u} ad={0.34u*k*5u} ps={k*5u+0.38u} pd={2*(k*5u+0.34u)} $ seven load fingers in series, about 0.25 uA * k
xmx1f sx1_6 x1p sx1_5 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.19u*k*5u} ad={0.19u*k*5u} ps={k*5u+0.38u} pd={k*5u+0.38u} $ as xmx1g
xmx1e sx1_5 x1p sx1_4 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.34u*k*5u} ad={0.19u*k*5u} ps={2*(k*5u+0.34u)} pd={k*5u+0.38u} $ as xmx1g
xmx1d sx1_4 x1p sx1_3 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.19u*k*5u} ad={0.34u*k*5u} ps={k*5u+0.38u} pd={2*(k*5u+0.34u)} $ as xmx1g
xmx1c sx1_3 x1p sx1_2 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.19u*k*5u} ad={0.19u*k*5u} ps={k*5u+0.38u} pd={k*5u+0.38u} $ as xmx1g
xmx1b sx1_2 x1p sx1_1 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.19u*k*5u} ad={0.19u*k*5u} ps={k*5u+0.38u} pd={k*5u+0.38u} $ as xmx1g
xmx1a sx1_1 x1p vss vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.34u*k*5u} ad={0.19u*k*5u} ps={2*(k*5u+0.34u)} pd={k*5u+0.38u} $ as xmx1g
xmx2g x1p x1n sx2_6 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.19u*k*5u} ad={0.34u*k*5u} ps={k*5u+0.38u} pd={2*(k*5u+0.34u)} $ matched to xmx1g
xmx2f sx2_6 x1n sx2_5 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.19u*k*5u} ad={0.19u*k*5u} ps={k*5u+0.38u} pd={k*5u+0.38u} $ matched to xmx1f
xmx2e sx2_5 x1n sx2_4 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.34u*k*5u} ad={0.19u*k*5u} ps={2*(k*5u+0.34u)} pd={k*5u+0.38u} $ matched to xmx1e
xmx2d sx2_4 x1n sx2_3 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.19u*k*5u} ad={0.34u*k*5u} ps={k*5u+0.38u} pd={2*(k*5u+0.34u)} $ matched to xmx1d
xmx2c sx2_3 x1n sx2_2 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.19u*k*5u} ad={0.19u*k*5u} ps={k*5u+0.38u} pd={k*5u+0.38u} $ matched to xmx1c
xmx2b sx2_2 x1n sx2_1 vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.19u*k*5u} ad={0.19u*k*5u} ps={k*5u+0.38u} pd={k*5u+0.38u} $ matched to xmx1b
xmx2a sx2_1 x1n vss vss sg13_lv_nmos w={k*5u} l=1.5u ng=1 as={0.34u*k*5u} ad={0.19u*k*5u} ps={2*(k*5u+0.34u)} pd={k*5u+0.38u} $ matched to xmx1a

* reset clamp
* While the integrator is in reset its OTA runs open loop, and the offset times the gain
* latches the cross-coupled pair. Shorting the first-stage outputs holds it balanced.
xmrs x1p rst x1n vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ under 5 kOhm at ss, a few fF on x1

* local common mode of the first stage
xrsp x1p mid vss rppd w=0.5u l=1900u $ 1 MOhm, well above the stage output resistance
xrsn x1n mid vss rppd w=0.5u l=1900u $ 1 MOhm
xcsp mid x1p cap_cmim w={k*20u} l=10u $ 0.3 pF * k, bridges xrsp above the load gate capacitance
xcsn mid x1n cap_cmim w={k*20u} l=10u $ 0.3 pF * k
xrlg mid lg vss rppd w=0.5u l=0.5u $ 0.4 kOhm, test point of the local loop

* second stage
* The drivers are cascoded because the kit's NMOS reaches an intrinsic gain of only 35 at
* L = 1.5 um and 44 at 3 um. Longer drivers also load x1 and cost the phase margin.
xmn6 driverp x1n vss vss sg13_lv_nmos w={k*113.5u} l=1.5u ng=23 as={k*113.5u/23*(0.34u+22*0.19u)} ad={k*113.5u/23*(0.34u+22*0.19u)} ps={2*(k*113.5u/23*12+0.34u+22*0.19u)} pd={2*(k*113.5u/23*12+0.34u+22*0.19u)} $ 160 uA * k, 11.35 times the load, which puts out_cm within 2 mV of vocm at every corner
xmn7 drivern x1p vss vss sg13_lv_nmos w={k*113.5u} l=1.5u ng=23 as={k*113.5u/23*(0.34u+22*0.19u)} ad={k*113.5u/23*(0.34u+22*0.19u)} ps={2*(k*113.5u/23*12+0.34u+22*0.19u)} pd={2*(k*113.5u/23*12+0.34u+22*0.19u)} $ matched to xmn6
xmn6k outp cascode driverp vss sg13_lv_nmos w={k*100u} l=0.5u ng=20 as={0.19u*k*100u} ad={oas(k*100u,20)} ps={k*100u+7.6u} pd={ops(k*100u,20)} $ short, for little capacitance on driverp
xmn7k outn cascode drivern vss sg13_lv_nmos w={k*100u} l=0.5u ng=20 as={0.19u*k*100u} ad={oas(k*100u,20)} ps={k*100u+7.6u} pd={ops(k*100u,20)} $ matched to xmn6k
xmp8 outp ibias vdd vdd sg13_lv_pmos w={k*360u} l=2u ng=36 as={oas(k*360u,36)} ad={0.19u*k*360u} ps={ops(k*360u,36)} pd={k*360u+13.68u} $ 180 uA, driver plus CMFB share, pulls the output up after a DAC step
xmp9 outn ibias vdd vdd sg13_lv_pmos w={k*360u} l=2u ng=36 as={oas(k*360u,36)} ad={0.19u*k*360u} ps={ops(k*360u,36)} pd={k*360u+13.68u} $ matched to xmp8
xrzp x1n nzp vss rppd w=1u l={6.5u/k} $ 1.75 kOhm / k, zero in the left half plane; 2 kOhm left 56 deg at ss_cold with the cascodes
xrzn x1p nzn vss rppd w=1u l={6.5u/k} $ 1.75 kOhm / k
xccp nzp outp cap_cmim w={k*40u} l=40u $ 2.4 pF * k, about 20 MHz loop crossing at tt; the cascodes raised the mid-band loop gain 7% at 2.2 pF
xccn nzn outn cap_cmim w={k*40u} l=40u $ 2.4 pF * k

* common-mode feedback devices
xmn6c outp cmg vss vss sg13_lv_nmos w={k*10u} l=1.5u ng=2 as={oas(k*10u,2)} ad={0.19u*k*10u} ps={ops(k*10u,2)} pd={k*10u+0.76u} $ about 20 uA * k share of the second stage, the rest gives xmn6 its gm
xmn7c outn cmg vss vss sg13_lv_nmos w={k*10u} l=1.5u ng=2 as={oas(k*10u,2)} ad={0.19u*k*10u} ps={ops(k*10u,2)} pd={k*10u+0.76u} $ matched to xmn6c
xrcm cmc cmg vss rppd w=0.5u l=0.5u $ 0.4 kOhm, test point of the CM loop

* sense capacitors
* These and the refresh switches keep OTA1's size at every k, because the switches' charge
* injection would move OTA2's output common mode by tens of mV on quarter-size capacitors.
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

* wire loads
xw1 vdd vss cparasitic c=10f
xw2 inp vss cparasitic c=10f
xw3 inn vss cparasitic c=10f
xw4 outp vss cparasitic c=10f
xw5 outn vss cparasitic c=10f
xw6 ibias vss cparasitic c=10f
xw7 vocm vss cparasitic c=10f
xw8 p1 vss cparasitic c=10f
xw9 p1b vss cparasitic c=10f
xw10 p2 vss cparasitic c=10f
xw11 p2b vss cparasitic c=10f
xw26 rst vss cparasitic c=10f
xw27 cascode vss cparasitic c=5f
xw28 driverp vss cparasitic c=5f
xw29 drivern vss cparasitic c=5f
xw12 tail vss cparasitic c=10f
xw13 cmc vss cparasitic c=10f
xw14 cmg vss cparasitic c=10f
xw15 lg vss cparasitic c=10f
xw16 vb vss cparasitic c=10f
xw17 mid vss cparasitic c=5f
xw18 x1p vss cparasitic c=5f
xw19 x1n vss cparasitic c=5f
xw20 nzp vss cparasitic c=2f
xw21 nzn vss cparasitic c=2f
xw22 crp vss cparasitic c=2f
xw23 crn vss cparasitic c=2f
xw24 crgp vss cparasitic c=2f
xw25 crgn vss cparasitic c=2f
.ends ota
