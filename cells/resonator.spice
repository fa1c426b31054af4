* resonator: INT2's held output into INT1's summing nodes, -g y2 with g = Cr/Ci1 = 6e-4

.subckt resonator vdd vss y2p y2n sp sn vcmx p1 p1d p1db p2 p2d p2db

* Cr, 12.0 fF each: 11.6 fF of area and 0.45 fF of edge at 2.78 um square. Its ratio to Ci1 moves
* only with the edge term over the corners (both are MIM), 0.4% a sigma in mismatch, and the
* loop's SQNR is flat within about 1 dB from 5e-4 to 8e-4 of Ci1.
XCrp rp_r rp_l cap_cmim w=2.78u l=2.78u
XCrn rn_r rn_l cap_cmim w=2.78u l=2.78u

* left plates sample y2 crossed in p1d, so the charge lands with the opposite sign
XBp vdd vss p1d p1db y2n rp_l bootstrap w=2u cw=10u
XBn vdd vss p1d p1db y2p rn_l bootstrap w=2u cw=10u

* Shorting the left plates in p2d leaves both at the mean of y2p and y2n, so only the
* differential charge reaches the summing nodes, and plate parasitics cancel by symmetry.
XBs vdd vss p2d p2db rp_l rn_l bootstrap w=2u cw=10u

* right plates: vcmx in p1, summing node in p2
XM1p rp_r p1 vcmx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1n rn_r p1 vcmx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2p rp_r p2 sp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2n rn_r p2 sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
XW1 rp_r vss cparasitic c=2f
XW2 rn_r vss cparasitic c=2f
XW3 rp_l vss cparasitic c=3f
XW4 rn_l vss cparasitic c=3f
.ends resonator
