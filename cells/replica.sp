.subckt replica vdd vss ibias_r ibias_d vcm refp refn steer reverse rst c0 c1 c2 c3 c4 c5 rampp rampn thp thn

* integrator, i half measures and q half idles as a matched dummy
xint vdd vss ibias_r ibias_d vcm sump sumn rampp rampn rampp rampn dsump dsumn doutp doutn doutp doutn
+ rst c0 c1 c2 c3 c4 c5 integrator_iq

* input resistors, 3R a side, always on the references
xrp1 refp rp1 vss rppd w=2u l=38.4u b=0 ; same unit as the filter's R
xrp2 rp1 rp2 vss rppd w=2u l=38.4u b=0
xrp3 rp2 endp vss rppd w=2u l=38.4u b=0
xrn1 refn rn1 vss rppd w=2u l=38.4u b=0
xrn2 rn1 rn2 vss rppd w=2u l=38.4u b=0
xrn3 rn2 endn vss rppd w=2u l=38.4u b=0

* steering decode
xinvrev reverse_n reverse vdd vss sg13g2_inv_1
xnandfwd fwd_n steer reverse_n vdd vss sg13g2_nand2_1
xnandcross cross_n steer reverse vdd vss sg13g2_nand2_1
xbuffwd gate_fwd fwd_n vdd vss sg13g2_buf_8 ; sharp edges keep the window width equal at both ends
xbufcross gate_cross cross_n vdd vss sg13g2_buf_8
xbufdump gate_dump steer vdd vss sg13g2_buf_8

* steering switches
* The n-wells sit on vcm, so each switch sees no body effect and its Ron does not move with
* the supply. Drains face the summing nodes for the smaller junction there.
xmfp sump gate_fwd endp vcm sg13_lv_pmos w=160u l=0.13u ng=16 ; 81 ohm at slow_cold, 0.54 % of 3R
xmfn sumn gate_fwd endn vcm sg13_lv_pmos w=160u l=0.13u ng=16
xmcp sumn gate_cross endp vcm sg13_lv_pmos w=160u l=0.13u ng=16
xmcn sump gate_cross endn vcm sg13_lv_pmos w=160u l=0.13u ng=16
xmdp vcm gate_dump endp vcm sg13_lv_pmos w=160u l=0.13u ng=16 ; same Ron, so the reference load never changes
xmdn vcm gate_dump endn vcm sg13_lv_pmos w=160u l=0.13u ng=16

* dummy half inputs, 3R to vcm
xrdp1 vcm rdp1 vss rppd w=2u l=38.4u b=0
xrdp2 rdp1 rdp2 vss rppd w=2u l=38.4u b=0
xrdp3 rdp2 dsump vss rppd w=2u l=38.4u b=0
xrdn1 vcm rdn1 vss rppd w=2u l=38.4u b=0
xrdn2 rdn1 rdn2 vss rppd w=2u l=38.4u b=0
xrdn3 rdn2 dsumn vss rppd w=2u l=38.4u b=0

* threshold divider, k = 44/48 from 2 + 44 + 2 quarter-length units
* The filter's integrators carry sum(G)/wu on each summing node, which the replica's does not see, so
* the decision sits 18 % above the ideal ramp of 10 MHz and lands near 9.93 MHz on the filter.
* thp and thn keep a 2.4 kohm source for the auto-zero.
xtp1 refp tp1 vss rppd w=2u l=9.6u b=0 ; quarter of the filter unit
xtp2 tp1 thp vss rppd w=2u l=9.6u b=0
xtm1 thp tm1 vss rppd w=2u l=9.6u b=0
xtm2 tm1 tm2 vss rppd w=2u l=9.6u b=0
xtm3 tm2 tm3 vss rppd w=2u l=9.6u b=0
xtm4 tm3 tm4 vss rppd w=2u l=9.6u b=0
xtm5 tm4 tm5 vss rppd w=2u l=9.6u b=0
xtm6 tm5 tm6 vss rppd w=2u l=9.6u b=0
xtm7 tm6 tm7 vss rppd w=2u l=9.6u b=0
xtm8 tm7 tm8 vss rppd w=2u l=9.6u b=0
xtm9 tm8 tm9 vss rppd w=2u l=9.6u b=0
xtm10 tm9 tm10 vss rppd w=2u l=9.6u b=0
xtm11 tm10 tm11 vss rppd w=2u l=9.6u b=0
xtm12 tm11 tm12 vss rppd w=2u l=9.6u b=0
xtm13 tm12 tm13 vss rppd w=2u l=9.6u b=0
xtm14 tm13 tm14 vss rppd w=2u l=9.6u b=0
xtm15 tm14 tm15 vss rppd w=2u l=9.6u b=0
xtm16 tm15 tm16 vss rppd w=2u l=9.6u b=0
xtm17 tm16 tm17 vss rppd w=2u l=9.6u b=0
xtm18 tm17 tm18 vss rppd w=2u l=9.6u b=0
xtm19 tm18 tm19 vss rppd w=2u l=9.6u b=0
xtm20 tm19 tm20 vss rppd w=2u l=9.6u b=0
xtm21 tm20 tm21 vss rppd w=2u l=9.6u b=0
xtm22 tm21 tm22 vss rppd w=2u l=9.6u b=0
xtm23 tm22 tm23 vss rppd w=2u l=9.6u b=0
xtm24 tm23 tm24 vss rppd w=2u l=9.6u b=0
xtm25 tm24 tm25 vss rppd w=2u l=9.6u b=0
xtm26 tm25 tm26 vss rppd w=2u l=9.6u b=0
xtm27 tm26 tm27 vss rppd w=2u l=9.6u b=0
xtm28 tm27 tm28 vss rppd w=2u l=9.6u b=0
xtm29 tm28 tm29 vss rppd w=2u l=9.6u b=0
xtm30 tm29 tm30 vss rppd w=2u l=9.6u b=0
xtm31 tm30 tm31 vss rppd w=2u l=9.6u b=0
xtm32 tm31 tm32 vss rppd w=2u l=9.6u b=0
xtm33 tm32 tm33 vss rppd w=2u l=9.6u b=0
xtm34 tm33 tm34 vss rppd w=2u l=9.6u b=0
xtm35 tm34 tm35 vss rppd w=2u l=9.6u b=0
xtm36 tm35 tm36 vss rppd w=2u l=9.6u b=0
xtm37 tm36 tm37 vss rppd w=2u l=9.6u b=0
xtm38 tm37 tm38 vss rppd w=2u l=9.6u b=0
xtm39 tm38 tm39 vss rppd w=2u l=9.6u b=0
xtm40 tm39 tm40 vss rppd w=2u l=9.6u b=0
xtm41 tm40 tm41 vss rppd w=2u l=9.6u b=0
xtm42 tm41 tm42 vss rppd w=2u l=9.6u b=0
xtm43 tm42 tm43 vss rppd w=2u l=9.6u b=0
xtm44 tm43 thn vss rppd w=2u l=9.6u b=0
xtn1 thn tn1 vss rppd w=2u l=9.6u b=0
xtn2 tn1 refn vss rppd w=2u l=9.6u b=0

* estimated wiring
cwsp sump vss 20f
cwsn sumn vss 20f
cwep endp vss 20f
cwen endn vss 20f
cwgf gate_fwd vss 20f
cwgc gate_cross vss 20f
cwgd gate_dump vss 20f

.ends
