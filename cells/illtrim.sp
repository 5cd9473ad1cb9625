.include $ROOT/cells/integrator_iq.sp
.include $ROOT/cells/filter_iq.sp
.include $ROOT/cells/replica.sp

* the search logic, illtrim_cal, comes from its gate netlist or a co-simulation
.subckt tuning vdd vss vcm refp refn clk rst_n done c0 c1 c2 c3 c4 c5
+ ib0 ib1 ib2 ib3 ib4 ib5

* bias, one spare output
xbias vdd vss ib0 ib1 ib2 ib3 ib4 ib5 ib_rep ib_dummy ib_cmp ib_spare bias

* search logic
xlogic vdd vss clk rst_n cmp rst_int reverse steer az share strobe
+ cr0 cr1 cr2 cr3 cr4 cr5 c0 c1 c2 c3 c4 c5 done illtrim_cal

* buffers to the replica and comparator
xbuf_rst rst_buf rst_int vdd vss sg13g2_buf_1
xbuf_rev reverse_buf reverse vdd vss sg13g2_buf_1
xbuf_steer steer_buf steer vdd vss sg13g2_buf_1
xbuf_az az_buf az vdd vss sg13g2_buf_1
xbuf_share share_buf share vdd vss sg13g2_buf_1
xbuf_strobe strobe_buf strobe vdd vss sg13g2_buf_1
xbuf_cr0 crb0 cr0 vdd vss sg13g2_buf_1
xbuf_cr1 crb1 cr1 vdd vss sg13g2_buf_1
xbuf_cr2 crb2 cr2 vdd vss sg13g2_buf_1
xbuf_cr3 crb3 cr3 vdd vss sg13g2_buf_1
xbuf_cr4 crb4 cr4 vdd vss sg13g2_buf_1
xbuf_cr5 crb5 cr5 vdd vss sg13g2_buf_1

* replica and comparator
xrep vdd vss ib_rep ib_dummy vcm refp refn steer_buf reverse_buf rst_buf
+ crb0 crb1 crb2 crb3 crb4 crb5 rampp rampn thp thn replica
xcmp vdd vss ib_cmp rampp rampn thp thn vcm az_buf share_buf strobe_buf cmp comparator

* wire loads on the ramp and threshold lines
cw_rampp rampp vss 30f
cw_rampn rampn vss 30f
cw_thp thp vss 30f
cw_thn thn vss 30f

.ends tuning

.subckt illtrim vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q vcm refp refn
+ clk rst_n done code0 code1 code2 code3 code4 code5

xcal vdd vss vcm refp refn clk rst_n done code0 code1 code2 code3 code4 code5
+ ib0 ib1 ib2 ib3 ib4 ib5 tuning

* code buffers, each drives twelve banks across both channels
xbuf_code0 cb0 code0 vdd vss sg13g2_buf_4
xbuf_code1 cb1 code1 vdd vss sg13g2_buf_4
xbuf_code2 cb2 code2 vdd vss sg13g2_buf_4
xbuf_code3 cb3 code3 vdd vss sg13g2_buf_4
xbuf_code4 cb4 code4 vdd vss sg13g2_buf_4
xbuf_code5 cb5 code5 vdd vss sg13g2_buf_4

* code lines run the length of the filter
cw_cb0 cb0 vss 100f
cw_cb1 cb1 vss 100f
cw_cb2 cb2 vss 100f
cw_cb3 cb3 vss 100f
cw_cb4 cb4 vss 100f
cw_cb5 cb5 vss 100f

xfilt vdd vss vcm inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+ ib0 ib1 ib2 ib3 ib4 ib5 cb0 cb1 cb2 cb3 cb4 cb5 filter_iq

.ends illtrim
