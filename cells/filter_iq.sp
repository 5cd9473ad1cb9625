.include $ROOT/cells/integrator_iq.sp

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
* 1844 ohm plus the 50 ohm source is R/2.64, which restores the 0.46 dB that the otas' 47 dB loop gain takes from the 8 dB passband
xrin1p_i inp_i s1p_i vss rppd w=2u l=14.0u b=0
xrin1n_i inn_i s1n_i vss rppd w=2u l=14.0u b=0
xrf1p_i o1n_i s1p_i vss rppd w=2u l=38.4u b=0
xrf1n_i o1p_i s1n_i vss rppd w=2u l=38.4u b=0
xr2p_i o1p_i s2p_i vss rppd w=2u l=38.4u b=0
xr2n_i o1n_i s2n_i vss rppd w=2u l=38.4u b=0
xrqp_i o2n_i s2p_i vss rppd w=2u l=38.4u b=0
xrqn_i o2p_i s2n_i vss rppd w=2u l=38.4u b=0
xr3p_i o2p_i s3p_i vss rppd w=2u l=38.4u b=0
xr3n_i o2n_i s3n_i vss rppd w=2u l=38.4u b=0
* crossed, so the biquad loop is negative
xrfbp_i outn_i s2p_i vss rppd w=2u l=38.4u b=0
xrfbn_i outp_i s2n_i vss rppd w=2u l=38.4u b=0

* q channel network
* 1844 ohm plus the 50 ohm source is R/2.64, which restores the 0.46 dB that the otas' 47 dB loop gain takes from the 8 dB passband
xrin1p_q inp_q s1p_q vss rppd w=2u l=14.0u b=0
xrin1n_q inn_q s1n_q vss rppd w=2u l=14.0u b=0
xrf1p_q o1n_q s1p_q vss rppd w=2u l=38.4u b=0
xrf1n_q o1p_q s1n_q vss rppd w=2u l=38.4u b=0
xr2p_q o1p_q s2p_q vss rppd w=2u l=38.4u b=0
xr2n_q o1n_q s2n_q vss rppd w=2u l=38.4u b=0
xrqp_q o2n_q s2p_q vss rppd w=2u l=38.4u b=0
xrqn_q o2p_q s2n_q vss rppd w=2u l=38.4u b=0
xr3p_q o2p_q s3p_q vss rppd w=2u l=38.4u b=0
xr3n_q o2n_q s3n_q vss rppd w=2u l=38.4u b=0
* crossed, so the biquad loop is negative
xrfbp_q outn_q s2p_q vss rppd w=2u l=38.4u b=0
xrfbn_q outp_q s2n_q vss rppd w=2u l=38.4u b=0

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
