illtrim hd3 of one channel at codes 0 and 63, 1 MHz at 0.8 Vpp differential output
.include $ROOT/cells/integrator_iq.sp
.include $ROOT/cells/filter_iq.sp
.include $ROOT/benches/loads.sp

* 0.4 V peak out over the 8 dB passband gain
.param ftone=1e6 apeak={0.4/2.512/2}

* one filter with its own bias, source and load, at the code given by the bits
.subckt tone_filter vdd b0 b1 b2 b3 b4 b5 outp outn
vvcm vcm_src 0 0.65
rvcm vcm_src vcm 50
xbias vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 bias_four_spare

* tone on i, q quiet
vip ip 0 sin(0.65 {apeak} {ftone})
vin in 0 sin(0.65 {-apeak} {ftone})
rsp ip inp_i 50
rsn in inn_i 50
rqp vcm inp_q 50
rqn vcm inn_q 50

xfilt vdd 0 vcm inp_i inn_i inp_q inn_q outp outn outp_q outn_q ib0 ib1 ib2 ib3 ib4 ib5
+ b0 b1 b2 b3 b4 b5 filter_iq

* adc input
xload_i outp outn 0 adc_load
xload_q outp_q outn_q 0 adc_load
.nodeset v(outp)=0.65 v(outn)=0.65 v(outp_q)=0.65 v(outn_q)=0.65
.nodeset v(xfilt.o1p_i)=0.65 v(xfilt.o1n_i)=0.65 v(xfilt.o2p_i)=0.65 v(xfilt.o2n_i)=0.65
.nodeset v(xfilt.o1p_q)=0.65 v(xfilt.o1n_q)=0.65 v(xfilt.o2p_q)=0.65 v(xfilt.o2n_q)=0.65
.ends

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* codes 0 and 63 bracket every calibrated code
xcode0 vdd 0 0 0 0 0 0 out0p out0n tone_filter
xcode63 vdd hi hi hi hi hi hi out63p out63n tone_filter

.control
set num_threads=1
save v(out0p) v(out0n) v(out63p) v(out63n)
tran 0.5n 4u
* eight digits can print two time points alike
set numdgt=12
wrdata hd3.txt v(out0p) v(out0n) v(out63p) v(out63n)
.endc
.end
