* StrongARM comparator with set-reset output latch

.subckt comparator vdd vss inp inn clk rst q qb

* input pair and clocked tail
xmtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; strong switch, tail near vss
* L = 0.5u has the lowest NMOS threshold of the kit, so the pair still conducts with its
* gates at 0.55 V at ss and -40 C.
xmip dip inp tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; low VT, matched pair
xmin din inn tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; low VT, matched pair

* regenerative latch
xmna xa xb dip vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; fast regeneration
xmnb xb xa din vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; fast regeneration
xmpa xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; fast regeneration
xmpb xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; fast regeneration

* precharge while clk is low
xmra xa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; small, low kickback
xmrb xb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; small, low kickback
xmrc dip clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clears pair memory
xmrd din clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clears pair memory

* buffers
* Each latch node drives one small inverter, so its load does not depend on the state of
* the output latch. A state-dependent load there gives several mV of offset.
xmia1 ya xa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; light load on xa
xmia2 ya xa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; light load on xa
xmib1 yb xb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; light load on xb
xmib2 yb xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; light load on xb
xmia3 sa ya vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; drives the latch
xmia4 sa ya vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; drives the latch
xmib3 sb yb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; drives the latch
xmib4 sb yb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; drives the latch

* output latch: q = not(sa and qb or rst), qb = not(sb and q)
xmsa1 q sa sq vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; series pair
xmsa2 sq qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsa3 q rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; forces q low
xmpa1 q sa pq vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; parallel pair
xmpa2 q qb pq vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa3 pq rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; series, twice as wide
xmsb1 qb sb sqb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsb2 sqb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpb1 qb sb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wiring
xw1 vdd vss cparasitic c=10f
xw2 inp vss cparasitic c=10f
xw3 inn vss cparasitic c=10f
xw4 clk vss cparasitic c=10f
xw5 rst vss cparasitic c=10f
xw6 q vss cparasitic c=10f
xw7 qb vss cparasitic c=10f
xw8 tail vss cparasitic c=10f
xw9 dip vss cparasitic c=2f
xw10 din vss cparasitic c=2f
xw11 xa vss cparasitic c=2f
xw12 xb vss cparasitic c=2f
xw13 sq vss cparasitic c=2f
xw14 sqb vss cparasitic c=2f
xw15 pq vss cparasitic c=2f
xw16 ya vss cparasitic c=2f
xw17 yb vss cparasitic c=2f
xw18 sa vss cparasitic c=2f
xw19 sb vss cparasitic c=2f

.ends comparator
