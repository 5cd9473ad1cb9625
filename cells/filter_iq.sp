* lossy integrator: input resistors, rf across the bank
* 1.89 kohm plus the 50 ohm source is R/2.58 rather than R/2.51, which makes up the 0.26 dB that
* the otas' finite gain takes from the 8 dB passband
.subckt lossy_network inp inn sump sumn outp outn vss
xrinp inp sump vss rppd w=4u l=28.9u b=0 ; four times the unit's area, since these two set each channel's gain and so the image rejection
xrinn inn sumn vss rppd w=4u l=28.9u b=0
xrfp outn sump vss rppd w=4u l=76.8u b=0
xrfn outp sumn vss rppd w=4u l=76.8u b=0
.ends

* tow-thomas a: r2 from the lossy integrator, rq across the bank
.subckt biquad_a_network inp inn sump sumn outp outn vss
xr2p inp sump vss rppd w=2u l=38.4u b=0
xr2n inn sumn vss rppd w=2u l=38.4u b=0
xrqp outn sump vss rppd w=2u l=38.4u b=0
xrqn outp sumn vss rppd w=2u l=38.4u b=0
.ends

* tow-thomas b: r3 from tow-thomas a, and a pad across the summing nodes
* The pad carries no signal, since both ends are virtual grounds, but it brings b's summing-node
* load sum(G)/wu closer to tow-thomas a's, so a slow or fast ota moves the two integrators of the
* biquad more alike and the q that they set moves less.
.subckt biquad_b_network inp inn sump sumn vss
xr3p inp sump vss rppd w=2u l=38.4u b=0
xr3n inn sumn vss rppd w=2u l=38.4u b=0
* one device, since klu refuses a .nodeset on a node that only rppd bodies touch
xrpad sump sumn vss rppd w=2u l=153.6u b=0 ; four unit lengths, 2r to the common mode a side
.ends

* tow-thomas b back to a, crossed so the biquad loop is negative
.subckt biquad_feedback outp outn sump sumn vss
xrfbp outn sump vss rppd w=2u l=38.4u b=0
xrfbn outp sumn vss rppd w=2u l=38.4u b=0
.ends

.subckt filter_iq vdd vss vcm inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+ ib0 ib1 ib2 ib3 ib4 ib5 b0 b1 b2 b3 b4 b5

* lossy integrator, tow-thomas a, tow-thomas b
xs1 vdd vss ib0 ib1 vcm s1p_i s1n_i o1p_i o1n_i o1p_i o1n_i
+ s1p_q s1n_q o1p_q o1n_q o1p_q o1n_q
+ vss b0 b1 b2 b3 b4 b5 integrator_iq
xs2 vdd vss ib2 ib3 vcm s2p_i s2n_i o2p_i o2n_i o2p_i o2n_i
+ s2p_q s2n_q o2p_q o2n_q o2p_q o2n_q
+ vss b0 b1 b2 b3 b4 b5 integrator_iq
xs3 vdd vss ib4 ib5 vcm s3p_i s3n_i outp_i outn_i outp_i outn_i
+ s3p_q s3n_q outp_q outn_q outp_q outn_q
+ vss b0 b1 b2 b3 b4 b5 integrator_iq

* i channel network
xn1_i inp_i inn_i s1p_i s1n_i o1p_i o1n_i vss lossy_network
xn2_i o1p_i o1n_i s2p_i s2n_i o2p_i o2n_i vss biquad_a_network
xn3_i o2p_i o2n_i s3p_i s3n_i vss biquad_b_network
xfb_i outp_i outn_i s2p_i s2n_i vss biquad_feedback

* q channel network
xn1_q inp_q inn_q s1p_q s1n_q o1p_q o1n_q vss lossy_network
xn2_q o1p_q o1n_q s2p_q s2n_q o2p_q o2n_q vss biquad_a_network
xn3_q o2p_q o2n_q s3p_q s3n_q vss biquad_b_network
xfb_q outp_q outn_q s2p_q s2n_q vss biquad_feedback

* estimated wire loads between stages
cw_o1p_i o1p_i vss 40f
cw_o1n_i o1n_i vss 40f
cw_o2p_i o2p_i vss 40f
cw_o2n_i o2n_i vss 40f
cw_o1p_q o1p_q vss 40f
cw_o1n_q o1n_q vss 40f
cw_o2p_q o2p_q vss 40f
cw_o2n_q o2n_q vss 40f

.ends filter_iq
