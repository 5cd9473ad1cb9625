.subckt comparator vdd vss ibias rampp rampn thp thn vcm az share strobe cmp

* bias
xm1 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 $ diode for the 10 ua input
xm2 tail ibias vss vss sg13_lv_nmos w=40u l=1u ng=20 $ 200 ua tail, twenty units, so the inputs settle within the auto-zero period
xm44 tail2 ibias vss vss sg13_lv_nmos w=8u l=1u ng=4 $ 40 ua for the second stage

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

* second stage, ac-coupled
* Its inputs sit on its own drains during auto-zero, so the first stage's offset is stored on the
* coupling capacitors and only the second stage's, divided by its gain, remains.
xc5 prep in2p cap_cmim w=14u l=14u $ 0.29 pf, four times the second stage's input
xc6 pren in2n cap_cmim w=14u l=14u
xm45 outn2 in2p tail2 vss sg13_lv_nmos w=20u l=0.5u ng=4 $ 10 um2 for matching
xm46 outp2 in2n tail2 vss sg13_lv_nmos w=20u l=0.5u ng=4
xr3 vdd outn2 vss rppd w=1u l=72u b=0 $ 19 kohm, the same 0.38 v drop as the first stage
xr4 vdd outp2 vss rppd w=1u l=72u b=0
xm47 in2p azb2 outn2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm48 in2n azb2 outp2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm49 azd azb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ two inverters, so the second stage lets go after the first
xm50 azd azb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm51 azb2 azd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm52 azb2 azd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* sampling capacitors
* The bottom plate (minus) goes on the driven side to keep its parasitic off the floating inputs.
xc1 inp rampp cap_cmim w=31u l=31u $ 1.44 pf, the ramp stays on it
xc2 inn rampn cap_cmim w=31u l=31u
xc3 inp thrp cap_cmim w=31u l=31u $ equal to the ramp capacitor
xc4 inn thrn cap_cmim w=31u l=31u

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
* Every device that sets the decision is at least 2 um2, since the latch's offset reaches the ramp
* divided only by the two stages' gain.
xm19 latch_tail strobe vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xm20 fallp outp2 latch_tail vss sg13_lv_nmos w=64u l=0.5u ng=16
xm21 falln outn2 latch_tail vss sg13_lv_nmos w=64u l=0.5u ng=16
xm22 latp latn fallp vss sg13_lv_nmos w=8u l=1u ng=2
xm23 latn latp falln vss sg13_lv_nmos w=8u l=1u ng=2
xm24 latp latn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm25 latn latp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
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
