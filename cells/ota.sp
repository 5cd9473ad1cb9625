.subckt ota vdd vss ibias inp inn outp outn cmc kick

* bias
xm0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 2.5 ua/um, sets every mirror's density
xm1 pbias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 10 ua into the load reference
xm2 pbias pbias vdd vdd sg13_lv_pmos w=1.4u l=1u ng=1 ; load reference, 1/5.7 of a fixed load

* input pair
xm3 tail ibias vss vss sg13_lv_nmos w=80u l=1u ng=16 ; 200 ua, long for the mirror, vds 0.22 v at slow_cold
xm4 firstn inp tail vss sg13_lv_nmos w=48u l=0.5u ng=12 ; moderate inversion for gm at a low tail
xm5 firstp inn tail vss sg13_lv_nmos w=48u l=0.5u ng=12

* first-stage loads, fixed and from the cmfb
xm6 firstn pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 57 ua, long for low gm and flicker
xm7 firstp pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xm8 firstn cmc vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; 43 ua at balance, short to keep the cmfb pole high
xm9 firstp cmc vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* second stage
xm10 outp firstn vdd vdd sg13_lv_pmos w=64u l=0.3u ng=16 ; wide for 0.23 v headroom at the top of the swing
xm11 outn firstp vdd vdd sg13_lv_pmos w=64u l=0.3u ng=16
xm12 outp ibias vss vss sg13_lv_nmos w=120u l=1u ng=24 ; 300 ua
xm13 outn ibias vss vss sg13_lv_nmos w=120u l=1u ng=24

* miller compensation
xrzp firstn zp vss rppd w=1u l=4.8u b=0 ; 1.3 kohm, zero near the output pole with 1.5 pf
xrzn firstp zn vss rppd w=1u l=4.8u b=0
xccp zp outp cap_cmim w=23u l=23u ; 0.8 pf
xccn zn outn cap_cmim w=23u l=23u

* start-up
xm14 firstn kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; overrides both loads when on
xm15 firstp kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends
