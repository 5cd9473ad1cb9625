.subckt cmfb vdd vss ibias outp outn vcm cmc kick

* output sense
xr1 outp sense vss rppd w=0.5u l=88u b=0 ; 45 kohm, 40 kohm or more at every corner
xr2 outn sense vss rppd w=0.5u l=88u b=0
xc1 outp sense cap_cmim w=8.2u l=8.2u ; 100 ff bypass, keeps the sense pole out of the loop against the sense node's 50 ff of wiring
xc2 outn sense cap_cmim w=8.2u l=8.2u

* error amplifier
xm1 tail ibias vss vss sg13_lv_nmos w=16u l=1u ng=4 ; 40 ua from the ota's reference
xm2 cmc sense tail vss sg13_lv_nmos w=6u l=0.5u ng=1
xm3 dump vcm tail vss sg13_lv_nmos w=6u l=0.5u ng=1
xm4 cmc cmc vdd vdd sg13_lv_pmos w=12u l=1u ng=2 ; half of each controlled load; wide so that xm2 stays saturated at ff, 1.08 v, 85 c
xm5 dump dump vdd vdd sg13_lv_pmos w=12u l=1u ng=2

* start-up
* With the outputs far below vcm the input pair may be off for good, because the loads then
* hold the first stage at vdd. Kick rises once the vcm side carries four times the sense side's
* current, whatever the tail current, and the ota then pulls its first stage down. With the
* outputs stuck high the sense side takes the whole tail, and the controlled loads then give
* 1.4 times the pair's current, which pulls the first stage up.
xm6 kick dump vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ; half of the vcm side
xm8 mirror cmc vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ; half of the sense side
xm9 mirror mirror vss vss sg13_lv_nmos w=2u l=1u ng=1
xm7 kick mirror vss vss sg13_lv_nmos w=8u l=1u ng=2 ; four times the sense side

.ends
