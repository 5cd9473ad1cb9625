.subckt bias vdd vss iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 iout9

* beta multiplier
xm1 ngate ngate vss vss sg13_lv_nmos w=4u l=2u ng=1 $ unit device, 5 ua/sq near moderate inversion
xm2 pgate ngate degen vss sg13_lv_nmos w=16u l=2u ng=4 $ four units, k = 4
xr1 degen vss vss rppd w=1u l=38u b=0 $ sets 10 ua, gm = const / r
xm3 ngate pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 1 ua/sq keeps vsg near 0.55 v at ss, 1.08 v
xm4 pgate pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ matches xm3

* start-up
xm5 sense pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ 2 ua copy overrides the pull-down when live
xm6 sense vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 $ weak pull-down, about 1 ua when live
xm7 ngate sense vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ kicks ngate while the core carries no current

* outputs, one instance each so that every copy mismatches on its own
xo0 iout0 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 1:1 with xm4
xo1 iout1 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xo2 iout2 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xo3 iout3 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xo4 iout4 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xo5 iout5 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xo6 iout6 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xo7 iout7 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xo8 iout8 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xo9 iout9 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
.ends
