.subckt ota vdd vss ibias inp inn outp outn cmc kick

* bias
xm0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 2.5 ua/um, sets every mirror's density
xm1 pbias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
xm2 pbias pbias vdd vdd sg13_lv_pmos w=6.5u l=3u ng=1 ; 6.5 rather than 6 um, because xm1 sits at a larger vds than xm0 and gives about 7 % more
xm18 cbias pbias vdd vdd sg13_lv_pmos w=6.5u l=3u ng=1
xm19 cbias cbias vss vss sg13_lv_nmos w=1u l=4u ng=1 ; quarter-length diode, leaves the sinks about 0.24 v

* input pair
xm3 tail ibias vss vss sg13_lv_nmos w=80u l=1u ng=20 ; 200 ua, fingers as wide as the reference's
xm4 firstn inp tail vss sg13_lv_nmos w=64u l=1.5u ng=8 ; 96 um2 for flicker, and 1.5 um because its output resistance sets the first stage's gain
xm5 firstp inn tail vss sg13_lv_nmos w=64u l=1.5u ng=8

* first-stage loads, fixed and from the cmfb
xm6 firstn pbias vdd vdd sg13_lv_pmos w=36u l=3u ng=6 ; 60 ua, long for flicker and wide for saturation at ff, 1.08 v, 85 c
xm7 firstp pbias vdd vdd sg13_lv_pmos w=36u l=3u ng=6
xm8 firstn cmc vdd vdd sg13_lv_pmos w=24u l=1u ng=4 ; 40 ua at balance and 80 ua at most, so both loads reach 1.4 times the pair's current
xm9 firstp cmc vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* second stage
xm10 outp firstn vdd vdd sg13_lv_pmos w=192u l=0.3u ng=16 ; 2 ua/um, holds the first stage near 0.53 v at slow_cold so the pair keeps its vds
xm11 outn firstp vdd vdd sg13_lv_pmos w=192u l=0.3u ng=16
xm12 sinkp ibias vss vss sg13_lv_nmos w=160u l=1u ng=32 ; 400 ua
xm13 sinkn ibias vss vss sg13_lv_nmos w=160u l=1u ng=32
xm16 outp cbias sinkp vss sg13_lv_nmos w=80u l=0.5u ng=8 ; cascode, the sink alone would take 7 db of gain
xm17 outn cbias sinkn vss sg13_lv_nmos w=80u l=0.5u ng=8

* miller compensation
xrzp firstn zp vss rppd w=1u l=4.2u b=0 ; 1.2 kohm, zero near the output pole with the drawn core's 0.65 pf of wiring on each output
xrzn firstp zn vss rppd w=1u l=4.2u b=0
xccp zp outp cap_cmim w=34.6u l=34.6u ; 1.8 pf, 60 deg or more at fast_hot on the extracted core, which adds 1 pf to each output
xccn zn outn cap_cmim w=34.6u l=34.6u

* start-up
xm14 firstn kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; overrides both loads when on
xm15 firstp kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends
