* reference decoupling, 15 pF in four MIM pieces

.subckt refdecap ref vss

* straps
* Each piece has its own strap to the reference, drawn here as 1.6 Ohm of silicided poly (the
* kit's rsil) because the kit's wire resistor cannot be listed as a cell. A single plate with only
* the model's 55 mOhm in front of it leaves a sub-picosecond node on the reference, which stopped
* transients in some mismatch samples. Behind its strap a piece still reaches the DAC within 6 ps.
xr1 ref t1 vss rsil w=10u l=1u $ 1.6 Ohm, 0.7 of body and 0.45 at each end
xr2 ref t2 vss rsil w=10u l=1u
xr3 ref t3 vss rsil w=10u l=1u
xr4 ref t4 vss rsil w=10u l=1u

* pieces
xc1 t1 vss cap_cmim w=50u l=50u $ 3.75 pF each, 15 pF in all
xc2 t2 vss cap_cmim w=50u l=50u
xc3 t3 vss cap_cmim w=50u l=50u
xc4 t4 vss cap_cmim w=50u l=50u

.ends refdecap
