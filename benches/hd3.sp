illtrim hd3 of one channel at code 32, 1 MHz at 0.8 Vpp differential output
.include $ROOT/cells/filter_iq.sp
.include $ROOT/benches/loads.sp

* 0.4 V peak out over the 8 dB passband gain
.param ftone=1e6 apeak={0.4/2.512/2}

vdd vdd 0 {vdd}
vvcm vcm_src 0 0.65
rvcm vcm_src vcm 50

xbias vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 bias_four_spare

* code 32
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 {vdd}

* tone on i, q quiet
vip ip 0 sin(0.65 {apeak} {ftone})
vin in 0 sin(0.65 {-apeak} {ftone})
rsp ip inp_i 50
rsn in inn_i 50
rqp vcm inp_q 50
rqn vcm inn_q 50

xfilt vdd 0 vcm inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q ib0 ib1 ib2 ib3 ib4 ib5
+ b0 b1 b2 b3 b4 b5 filter_iq

* adc input
xload_i outp_i outn_i 0 adc_load
xload_q outp_q outn_q 0 adc_load

.control
set num_threads=1
save v(outp_i) v(outn_i)
tran 0.5n 4u
wrdata hd3.txt v(outp_i) v(outn_i)
.endc
.end
