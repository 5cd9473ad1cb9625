.subckt comparator vdd vss ibias rampp rampn thp thn vcm az share strobe cmp

* bias
xm1 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 $ diode for the 10 ua input
xm2 tail ibias vss vss sg13_lv_nmos w=40u l=1u ng=20 $ 200 ua tail, twenty units, so the inputs settle within the auto-zero period

* preamplifier
xm3 pren inp tail vss sg13_lv_nmos w=40u l=0.3u ng=8 $ 0.75 ua/sq, near weak inversion for gain
xm4 prep inn tail vss sg13_lv_nmos w=40u l=0.3u ng=8
xr1 vdd pren vss rppd w=2u l=28u b=0 $ 3.8 kohm, 0.38 v drop at tt keeps the switch node near 0.8 v
xr2 vdd prep vss rppd w=2u l=28u b=0

* auto-zero, each input tied to its own drain
xm5 inp azb pren vdd sg13_lv_pmos w=16u l=0.13u ng=2 $ about 1.5 kohm at slow_cold with body effect
xm6 inn azb prep vdd sg13_lv_pmos w=16u l=0.13u ng=2
xm7 azb az vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives both switch gates
xm8 azb az vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* sampling capacitors
* The bottom plate (minus) goes on the driven side to keep its parasitic off the floating inputs.
xc1 inp rampp cap_cmim w=26u l=26u $ 1.02 pf, the ramp stays on it
xc2 inn rampn cap_cmim w=26u l=26u
xc3 inp thrp cap_cmim w=26u l=26u $ equal to the ramp capacitor
xc4 inn thrn cap_cmim w=26u l=26u

* threshold plates, thp/thn before share and vcm after
xm9 thrp shareb thp vss sg13_lv_nmos w=4u l=0.13u ng=1 $ transmission gates, thp and thn reach 0.38 to 0.92 v
xm10 thrp share thp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xm11 thrn shareb thn vss sg13_lv_nmos w=4u l=0.13u ng=1
xm12 thrn share thn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xm13 thrp share vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 $ low and alike on both sides, since a resistance difference turns common-mode settling into an offset
xm14 thrp shareb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2
xm15 thrn share vcm vss sg13_lv_nmos w=4u l=0.13u ng=1
xm16 thrn shareb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2
xm17 shareb share vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm18 shareb share vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* strongarm latch
xm19 latch_tail strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xm20 fallp prep latch_tail vss sg13_lv_nmos w=4u l=0.25u ng=1 $ 1 um2 keeps its offset under the preamp's gain
xm21 falln pren latch_tail vss sg13_lv_nmos w=4u l=0.25u ng=1
xm22 latp latn fallp vss sg13_lv_nmos w=1u l=0.13u ng=1
xm23 latn latp falln vss sg13_lv_nmos w=1u l=0.13u ng=1
xm24 latp latn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm25 latn latp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm26 latp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm27 latn strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm28 fallp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ no memory from the last decision
xm29 falln strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* sr latch behind equal inverters
* The inverters give the strongarm the same load whatever the sr latch holds, to avoid an offset that follows the last decision.
xm30 setb latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm31 setb latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm32 resetb latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm33 resetb latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm34 hold setb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm35 hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm36 hold setb nor_p vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm37 nor_p holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm38 holdb resetb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm39 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm40 holdb resetb nor_n vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm41 nor_n hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* output
xm42 cmp hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm43 cmp hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
