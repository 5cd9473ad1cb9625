illtrim whole circuit from power-up: calibration, then a 10 MHz tone in both channels
.include $ROOT/cells/illtrim.sp
.include $ROOT/benches/cosim/illtrim_cal.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include $ROOT/benches/power_up.sp
.include $ROOT/benches/loads.sp

.param ftone=10e6 atone=0.1

* 10 mhz tone, 0.2 V differential peak, from the mixer through 50 ohm a side
vip_i ip_i 0 sin(0.65 {atone} {ftone})
vin_i in_i 0 sin(0.65 {-atone} {ftone})
vip_q ip_q 0 sin(0.65 {atone} {ftone})
vin_q in_q 0 sin(0.65 {-atone} {ftone})
rsp_i ip_i inp_i 50
rsn_i in_i inn_i 50
rsp_q ip_q inp_q 50
rsn_q in_q inn_q 50

xdut vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q vcm refp refn
+ clk rst_n done code0 code1 code2 code3 code4 code5 illtrim

* adc input
xload_i outp_i outn_i 0 adc_load
xload_q outp_q outn_q 0 adc_load

.control
set num_threads=1
save v(clk) v(rst_n) v(done) v(xdut.xcal.strobe) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(ip_i) v(in_i) v(ip_q) v(in_q) v(outp_i) v(outn_i) v(outp_q) v(outn_q) i(vdd)
tran 1n 6u
* eight digits can print two time points alike
set numdgt=12
wrdata system.txt v(clk) v(rst_n) v(done) v(xdut.xcal.strobe) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(ip_i) v(in_i) v(ip_q) v(in_q) v(outp_i) v(outn_i) v(outp_q) v(outn_q) i(vdd)
.endc
.end
