* reference decoupling, 15 pF in four MIM pieces

.subckt refdecap ref vss

* Each piece sits behind a short silicided poly resistor. A single 100 um plate has only the
* model's 55 mOhm in front of it, and the femtosecond node that it leaves on the reference
* stopped the charge_transfer transient in some mismatch samples. With 1.6 Ohm a piece the
* decoupling still reaches the DAC within 6 ps, against its 17 ns transfer.
xr1 ref t1 vss rsil w=10u l=1u        ; 1.6 Ohm, 0.7 of body and 0.45 at each end
xr2 ref t2 vss rsil w=10u l=1u
xr3 ref t3 vss rsil w=10u l=1u
xr4 ref t4 vss rsil w=10u l=1u

* pieces
xc1 t1 vss cap_cmim w=50u l=50u       ; 3.75 pF each, 15 pF in all
xc2 t2 vss cap_cmim w=50u l=50u
xc3 t3 vss cap_cmim w=50u l=50u
xc4 t4 vss cap_cmim w=50u l=50u

.ends refdecap
