.subckt bank sum out b0 b1 b2 b3 b4 b5 vdd vss

* fixed part, 33 units
xcf0 sum out cap_cmim w=4.805u l=4.805u ; 35.4 ff unit, plus plate on the virtual ground
xcf1 sum out cap_cmim w=4.805u l=4.805u
xcf2 sum out cap_cmim w=4.805u l=4.805u
xcf3 sum out cap_cmim w=4.805u l=4.805u
xcf4 sum out cap_cmim w=4.805u l=4.805u
xcf5 sum out cap_cmim w=4.805u l=4.805u
xcf6 sum out cap_cmim w=4.805u l=4.805u
xcf7 sum out cap_cmim w=4.805u l=4.805u
xcf8 sum out cap_cmim w=4.805u l=4.805u
xcf9 sum out cap_cmim w=4.805u l=4.805u
xcf10 sum out cap_cmim w=4.805u l=4.805u
xcf11 sum out cap_cmim w=4.805u l=4.805u
xcf12 sum out cap_cmim w=4.805u l=4.805u
xcf13 sum out cap_cmim w=4.805u l=4.805u
xcf14 sum out cap_cmim w=4.805u l=4.805u
xcf15 sum out cap_cmim w=4.805u l=4.805u
xcf16 sum out cap_cmim w=4.805u l=4.805u
xcf17 sum out cap_cmim w=4.805u l=4.805u
xcf18 sum out cap_cmim w=4.805u l=4.805u
xcf19 sum out cap_cmim w=4.805u l=4.805u
xcf20 sum out cap_cmim w=4.805u l=4.805u
xcf21 sum out cap_cmim w=4.805u l=4.805u
xcf22 sum out cap_cmim w=4.805u l=4.805u
xcf23 sum out cap_cmim w=4.805u l=4.805u
xcf24 sum out cap_cmim w=4.805u l=4.805u
xcf25 sum out cap_cmim w=4.805u l=4.805u
xcf26 sum out cap_cmim w=4.805u l=4.805u
xcf27 sum out cap_cmim w=4.805u l=4.805u
xcf28 sum out cap_cmim w=4.805u l=4.805u
xcf29 sum out cap_cmim w=4.805u l=4.805u
xcf30 sum out cap_cmim w=4.805u l=4.805u
xcf31 sum out cap_cmim w=4.805u l=4.805u
xcf32 sum out cap_cmim w=4.805u l=4.805u

* bit 0
xmi0p b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi0n b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms0 sum b0n plate0 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; 3 um per unit, 2.2 kohm * 39 ff = 0.28 ns at slow_cold
xmtn0 plate0 b0n out vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; parks an off bit on the output
xmtp0 plate0 b0 out vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc0u0 plate0 out cap_cmim w=4.805u l=4.805u

* bit 1
xmi1p b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi1n b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms1 sum b1n plate1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmtn1 plate1 b1n out vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtp1 plate1 b1 out vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc1u0 plate1 out cap_cmim w=4.805u l=4.805u
xc1u1 plate1 out cap_cmim w=4.805u l=4.805u

* bit 2
xmi2p b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi2n b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms2 sum b2n plate2 vdd sg13_lv_pmos w=12u l=0.13u ng=1 ; 12 um fingers from here on, as drawn; the on-resistance is set by the total width
xmtn2 plate2 b2n out vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtp2 plate2 b2 out vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc2u0 plate2 out cap_cmim w=4.805u l=4.805u
xc2u1 plate2 out cap_cmim w=4.805u l=4.805u
xc2u2 plate2 out cap_cmim w=4.805u l=4.805u
xc2u3 plate2 out cap_cmim w=4.805u l=4.805u

* bit 3
xmi3p b3n b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi3n b3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms3 sum b3n plate3 vdd sg13_lv_pmos w=24u l=0.13u ng=2
xmtn3 plate3 b3n out vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtp3 plate3 b3 out vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc3u0 plate3 out cap_cmim w=4.805u l=4.805u
xc3u1 plate3 out cap_cmim w=4.805u l=4.805u
xc3u2 plate3 out cap_cmim w=4.805u l=4.805u
xc3u3 plate3 out cap_cmim w=4.805u l=4.805u
xc3u4 plate3 out cap_cmim w=4.805u l=4.805u
xc3u5 plate3 out cap_cmim w=4.805u l=4.805u
xc3u6 plate3 out cap_cmim w=4.805u l=4.805u
xc3u7 plate3 out cap_cmim w=4.805u l=4.805u

* bit 4
xmi4p b4n b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi4n b4n b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms4 sum b4n plate4 vdd sg13_lv_pmos w=48u l=0.13u ng=4
xmtn4 plate4 b4n out vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtp4 plate4 b4 out vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc4u0 plate4 out cap_cmim w=4.805u l=4.805u
xc4u1 plate4 out cap_cmim w=4.805u l=4.805u
xc4u2 plate4 out cap_cmim w=4.805u l=4.805u
xc4u3 plate4 out cap_cmim w=4.805u l=4.805u
xc4u4 plate4 out cap_cmim w=4.805u l=4.805u
xc4u5 plate4 out cap_cmim w=4.805u l=4.805u
xc4u6 plate4 out cap_cmim w=4.805u l=4.805u
xc4u7 plate4 out cap_cmim w=4.805u l=4.805u
xc4u8 plate4 out cap_cmim w=4.805u l=4.805u
xc4u9 plate4 out cap_cmim w=4.805u l=4.805u
xc4u10 plate4 out cap_cmim w=4.805u l=4.805u
xc4u11 plate4 out cap_cmim w=4.805u l=4.805u
xc4u12 plate4 out cap_cmim w=4.805u l=4.805u
xc4u13 plate4 out cap_cmim w=4.805u l=4.805u
xc4u14 plate4 out cap_cmim w=4.805u l=4.805u
xc4u15 plate4 out cap_cmim w=4.805u l=4.805u

* bit 5
xmi5p b5n b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi5n b5n b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms5 sum b5n plate5 vdd sg13_lv_pmos w=96u l=0.13u ng=8
xmtn5 plate5 b5n out vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtp5 plate5 b5 out vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc5u0 plate5 out cap_cmim w=4.805u l=4.805u
xc5u1 plate5 out cap_cmim w=4.805u l=4.805u
xc5u2 plate5 out cap_cmim w=4.805u l=4.805u
xc5u3 plate5 out cap_cmim w=4.805u l=4.805u
xc5u4 plate5 out cap_cmim w=4.805u l=4.805u
xc5u5 plate5 out cap_cmim w=4.805u l=4.805u
xc5u6 plate5 out cap_cmim w=4.805u l=4.805u
xc5u7 plate5 out cap_cmim w=4.805u l=4.805u
xc5u8 plate5 out cap_cmim w=4.805u l=4.805u
xc5u9 plate5 out cap_cmim w=4.805u l=4.805u
xc5u10 plate5 out cap_cmim w=4.805u l=4.805u
xc5u11 plate5 out cap_cmim w=4.805u l=4.805u
xc5u12 plate5 out cap_cmim w=4.805u l=4.805u
xc5u13 plate5 out cap_cmim w=4.805u l=4.805u
xc5u14 plate5 out cap_cmim w=4.805u l=4.805u
xc5u15 plate5 out cap_cmim w=4.805u l=4.805u
xc5u16 plate5 out cap_cmim w=4.805u l=4.805u
xc5u17 plate5 out cap_cmim w=4.805u l=4.805u
xc5u18 plate5 out cap_cmim w=4.805u l=4.805u
xc5u19 plate5 out cap_cmim w=4.805u l=4.805u
xc5u20 plate5 out cap_cmim w=4.805u l=4.805u
xc5u21 plate5 out cap_cmim w=4.805u l=4.805u
xc5u22 plate5 out cap_cmim w=4.805u l=4.805u
xc5u23 plate5 out cap_cmim w=4.805u l=4.805u
xc5u24 plate5 out cap_cmim w=4.805u l=4.805u
xc5u25 plate5 out cap_cmim w=4.805u l=4.805u
xc5u26 plate5 out cap_cmim w=4.805u l=4.805u
xc5u27 plate5 out cap_cmim w=4.805u l=4.805u
xc5u28 plate5 out cap_cmim w=4.805u l=4.805u
xc5u29 plate5 out cap_cmim w=4.805u l=4.805u
xc5u30 plate5 out cap_cmim w=4.805u l=4.805u
xc5u31 plate5 out cap_cmim w=4.805u l=4.805u

.ends
