* Beta-multiplier bias reference with start-up and OTA current sinks

.subckt bias vdd vss ib_ota1 ib_ota2

* beta multiplier core
xm3 vng vpg vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   ; long, mirror accuracy
xm4 vpg vpg vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   ; long, mirror accuracy
xm1 vng vng vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   ; unit finger, 2.4 uA at tt
xm2 vd2 vng vres vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u            ; four units, K = 4
* The core sets its current with only 80 mV across the resistor, so xm2 is cascoded.
* Without it, threshold shift with drain voltage moved the current by 50 %/V of supply.
xmc2 vpg vcas vd2 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u           ; holds vd2 near 0.45 V
* The core's current goes as 1/(mu R^2), and mobility falls with temperature. On rppd alone
* (170 ppm/K) the OTAs would draw 1.8 times their tt current at the hot fast corners, where OTA1's
* gain falls with its current, and 0.56 times at ss_cold. rsil (+3100 ppm/K) takes 70% of R, so
* its rise with temperature holds the hot corners to 1.5 times and lifts ss_cold to 0.69 times.
xr1 vres vr1 vss rppd w=0.5u l=20u                                                               ; 10.4 k
xr2 vr1 vss vss rsil w=0.5u l=1800u                                                              ; 25 k, sets 2.4 uA at tt with xr1

* cascode bias
xmcp vcas vpg vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u                 ; copy of xm3
xmcd vcas vcas vss vss sg13_lv_nmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; narrow, vcas about 0.53 V

* start-up
* The pull-up keeps a few tens of nA flowing after start-up. Its gate is on vng, so it
* is at full strength only while the core is off.
xmpull kick vng vdd vdd sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u         ; weak, 45 nA at tt
xmsense kick vng vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; overpowers the pull-up
xmkick vpg kick vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; low leakage when off

* decoupling
xcp vdd vpg cap_cmim w=20u l=20u                                                                 ; PMOS gates follow vdd
xcn vng vss cap_cmim w=20u l=20u                                                                 ; NMOS gates follow vss

* current sinks
xmout1 vo1 vng vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u          ; four units, 9.5 uA at tt
xmout2 vo2 vng vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; one unit, 2.4 uA at tt
xmco1 ib_ota1 vcas vo1 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u      ; cascode, supply rejection
xmco2 ib_ota2 vcas vo2 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; cascode, supply rejection

* wiring
xw1 vdd vss cparasitic c=10f
xw2 ib_ota1 vss cparasitic c=10f
xw3 ib_ota2 vss cparasitic c=10f
xw4 vng vss cparasitic c=5f
xw5 vpg vss cparasitic c=5f
xw6 vcas vss cparasitic c=5f
xw7 vres vss cparasitic c=2f
xw8 vr1 vss cparasitic c=5f
xw9 vd2 vss cparasitic c=2f
xw10 kick vss cparasitic c=2f
xw11 vo1 vss cparasitic c=2f
xw12 vo2 vss cparasitic c=2f

.ends bias
