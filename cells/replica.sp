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

* threshold divider, k = 40/42 from a quarter-length unit, 10 filter units and a quarter-length unit
* The filter's integrators carry sum(G)/wu on each summing node, which the replica's does not see, so
* the decision sits 23 % above the ideal ramp of 10 MHz and lands near 9.95 MHz on the filter.
* The quarter units at the ends set only 5 % of the ratio, so their other length costs no matching,
* and thp and thn keep a 1.2 kohm source for the auto-zero.
xtp1 refp thp vss rppd w=2u l=9.6u b=0 ; quarter of the filter unit
xtm1 thp tm1 vss rppd w=2u l=38.4u b=0 ; filter unit
xtm2 tm1 tm2 vss rppd w=2u l=38.4u b=0
xtm3 tm2 tm3 vss rppd w=2u l=38.4u b=0
xtm4 tm3 tm4 vss rppd w=2u l=38.4u b=0
xtm5 tm4 tm5 vss rppd w=2u l=38.4u b=0
xtm6 tm5 tm6 vss rppd w=2u l=38.4u b=0
xtm7 tm6 tm7 vss rppd w=2u l=38.4u b=0
xtm8 tm7 tm8 vss rppd w=2u l=38.4u b=0
xtm9 tm8 tm9 vss rppd w=2u l=38.4u b=0
xtm10 tm9 thn vss rppd w=2u l=38.4u b=0
xtn1 thn refn vss rppd w=2u l=9.6u b=0

* estimated wiring
cwsp sump vss 20f
cwsn sumn vss 20f
cwep endp vss 20f
cwen endn vss 20f
cwgf gate_fwd vss 20f
cwgc gate_cross vss 20f
cwgd gate_dump vss 20f

.ends
