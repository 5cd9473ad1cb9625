illtrim filter from all nodes at 0 V, supply first and vcm late
.include $ROOT/cells/integrator_iq.sp
.include $ROOT/cells/filter_iq.sp
.include $ROOT/benches/loads.sp

vdd vdd 0 pwl(0 0 1u {vdd})
vvcm vcm_src 0 pwl(0 0 1.5u 0 2u 0.65)
rvcm vcm_src vcm 50

xbias vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 bias_four_spare

* code 63, the slowest loops
vb0 b0 0 pwl(0 0 1u {vdd})
vb1 b1 0 pwl(0 0 1u {vdd})
vb2 b2 0 pwl(0 0 1u {vdd})
vb3 b3 0 pwl(0 0 1u {vdd})
vb4 b4 0 pwl(0 0 1u {vdd})
vb5 b5 0 pwl(0 0 1u {vdd})

* mixer outputs follow vcm
rsp_i vcm_src inp_i 50
rsn_i vcm_src inn_i 50
rsp_q vcm_src inp_q 50
rsn_q vcm_src inn_q 50

xfilt vdd 0 vcm inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q ib0 ib1 ib2 ib3 ib4 ib5
+ b0 b1 b2 b3 b4 b5 filter_iq

xload_i outp_i outn_i 0 adc_load
xload_q outp_q outn_q 0 adc_load

.control
set num_threads=1
save v(xfilt.o1p_i) v(xfilt.o1n_i) v(xfilt.o2p_i) v(xfilt.o2n_i) v(outp_i) v(outn_i)
+ v(xfilt.o1p_q) v(xfilt.o1n_q) v(xfilt.o2p_q) v(xfilt.o2n_q) v(outp_q) v(outn_q)
tran 1n 4u
let cm1i = (v(xfilt.o1p_i) + v(xfilt.o1n_i)) / 2
let cm2i = (v(xfilt.o2p_i) + v(xfilt.o2n_i)) / 2
let cm3i = (v(outp_i) + v(outn_i)) / 2
let cm1q = (v(xfilt.o1p_q) + v(xfilt.o1n_q)) / 2
let cm2q = (v(xfilt.o2p_q) + v(xfilt.o2n_q)) / 2
let cm3q = (v(outp_q) + v(outn_q)) / 2
let last = length(time) - 1
if time[last] < 3.99e-6
  echo "transient stopped early"
else
  let value = cm1i[last]
  echo "out_cm_v = $&value"
  let value = cm2i[last]
  echo "out_cm_v = $&value"
  let value = cm3i[last]
  echo "out_cm_v = $&value"
  let value = cm1q[last]
  echo "out_cm_v = $&value"
  let value = cm2q[last]
  echo "out_cm_v = $&value"
  let value = cm3q[last]
  echo "out_cm_v = $&value"
end
.endc
.end
