* Common-mode levels from the reference ladder

.subckt cmref refp refn vss vcmx vocm

* refp to vocm, six units
* Every resistor is the same 25 k unit, so the taps are set by unit counts alone.
xr1 refp top1 vss rppd w=0.5u l=50u         ; 25 k unit, 2 uA ladder
xr2 top1 top2 vss rppd w=0.5u l=50u         ; 25 k unit, 2 uA ladder
xr3 top2 top3 vss rppd w=0.5u l=50u         ; 25 k unit, 2 uA ladder
xr4 top3 top4 vss rppd w=0.5u l=50u         ; 25 k unit, 2 uA ladder
xr5 top4 top5 vss rppd w=0.5u l=50u         ; 25 k unit, 2 uA ladder
xr6 top5 vocm vss rppd w=0.5u l=50u         ; 25 k unit, 2 uA ladder

* vocm to refn, six units
xr7 vocm mid1 vss rppd w=0.5u l=50u         ; 25 k unit, 2 uA ladder
xr8 mid1 mid2 vss rppd w=0.5u l=50u         ; 25 k unit, 2 uA ladder
xr9 mid2 mid3 vss rppd w=0.5u l=50u         ; 25 k unit, 2 uA ladder
xr10 mid3 mid4 vss rppd w=0.5u l=50u        ; 25 k unit, 2 uA ladder
xr11 mid4 mid5 vss rppd w=0.5u l=50u        ; 25 k unit, 2 uA ladder
xr12 mid5 refn vss rppd w=0.5u l=50u        ; 25 k unit, 2 uA ladder

* refn to vcmx one unit, vcmx to vss four, so vcmx = 0.8 refn
xr13 refn vcmx vss rppd w=0.5u l=50u        ; 25 k unit, 2 uA ladder
xr14 vcmx bot1 vss rppd w=0.5u l=50u        ; 25 k unit, 2 uA ladder
xr15 bot1 bot2 vss rppd w=0.5u l=50u        ; 25 k unit, 2 uA ladder
xr16 bot2 bot3 vss rppd w=0.5u l=50u        ; 25 k unit, 2 uA ladder
xr17 bot3 vss vss rppd w=0.5u l=50u         ; 25 k unit, 2 uA ladder

* decoupling
xcocm vocm vss cap_cmim w=65u l=65u         ; 6 pF, holds vocm through CMFB refresh
xccmx1 vcmx vss cap_cmim w=65u l=65u        ; 6 pF each, Cs plates and resets
xccmx2 vcmx vss cap_cmim w=65u l=65u        ; 6 pF each, Cs plates and resets

* wiring
xw1 refp vss cparasitic c=10f
xw2 refn vss cparasitic c=10f
xw3 vocm vss cparasitic c=10f
xw4 vcmx vss cparasitic c=10f
xw5 top1 vss cparasitic c=2f
xw6 top2 vss cparasitic c=2f
xw7 top3 vss cparasitic c=2f
xw8 top4 vss cparasitic c=2f
xw9 top5 vss cparasitic c=2f
xw10 mid1 vss cparasitic c=2f
xw11 mid2 vss cparasitic c=2f
xw12 mid3 vss cparasitic c=2f
xw13 mid4 vss cparasitic c=2f
xw14 mid5 vss cparasitic c=2f
xw15 bot1 vss cparasitic c=2f
xw16 bot2 vss cparasitic c=2f
xw17 bot3 vss cparasitic c=2f

.ends cmref
