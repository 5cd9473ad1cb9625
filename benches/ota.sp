ota open-loop gain, gain-bandwidth and input noise in its integrator
.include $ROOT/cells/integrator_iq.sp

* 100 kohm across each bank closes the loop at dc, and 100 kohm inputs from a differential
* source set the output level, so the gain is read at mid-swing and at both ends of the swing
.subckt swing vdd vdiff_i=0 vdiff_q=0
iref_i vdd ibias_i dc 10u
iref_q vdd ibias_q dc 10u
vcmsrc vcmin 0 0.65
rcm vcmin vcm 50
vip_i ip_i 0 dc {0.65 + vdiff_i/2} ac 0.5
vin_i in_i 0 dc {0.65 - vdiff_i/2} ac -0.5
vip_q ip_q 0 dc {0.65 + vdiff_q/2} ac 0.5
vin_q in_q 0 dc {0.65 - vdiff_q/2} ac -0.5
rip_i ip_i sump_i 100k
rin_i in_i sumn_i 100k
rip_q ip_q sump_q 100k
rin_q in_q sumn_q 100k
rfp_i sump_i outn_i 100k
rfn_i sumn_i outp_i 100k
rfp_q sump_q outn_q 100k
rfn_q sumn_q outp_q 100k
xint vdd 0 ibias_i ibias_q vcm sump_i sumn_i outp_i outn_i outp_i outn_i
+ sump_q sumn_q outp_q outn_q outp_q outn_q 0 0 0 0 0 0 0 integrator_iq
.nodeset v(outp_i)={0.65 + vdiff_i/2} v(outn_i)={0.65 - vdiff_i/2} v(sump_i)=0.65 v(sumn_i)=0.65
.nodeset v(outp_q)={0.65 + vdiff_q/2} v(outn_q)={0.65 - vdiff_q/2} v(sump_q)=0.65 v(sumn_q)=0.65
.ends

* the loop is closed at dc by noiseless resistors across the banks, so the output noise is the
* ota's own input noise up to the loop bandwidth
.subckt quiet vdd
iref_i vdd ibias_i dc 10u
iref_q vdd ibias_q dc 10u
vcmsrc vcmin 0 dc 0.65 ac 1
rcm vcmin vcm 50
rfp_i sump_i outn_i 100k noisy=0
rfn_i sumn_i outp_i 100k noisy=0
rfp_q sump_q outn_q 100k noisy=0
rfn_q sumn_q outp_q 100k noisy=0
xint vdd 0 ibias_i ibias_q vcm sump_i sumn_i outp_i outn_i outp_i outn_i
+ sump_q sumn_q outp_q outn_q outp_q outn_q 0 0 0 0 0 0 0 integrator_iq
.nodeset v(outp_i)=0.65 v(outn_i)=0.65 v(outp_q)=0.65 v(outn_q)=0.65
.ends

* start-up from outputs stuck at vdd (i half) and at 0 v (q half), released by the transient
.subckt stuck vdd
iref_i vdd ibias_i dc 10u
iref_q vdd ibias_q dc 10u
vcmsrc vcmin 0 0.65
rcm vcmin vcm 50
rfp_i sump_i outn_i 100k
rfn_i sumn_i outp_i 100k
rfp_q sump_q outn_q 100k
rfn_q sumn_q outp_q 100k
xint vdd 0 ibias_i ibias_q vcm sump_i sumn_i outp_i outn_i outp_i outn_i
+ sump_q sumn_q outp_q outn_q outp_q outn_q 0 0 0 0 0 0 0 integrator_iq
.ic v(outp_i)={vdd} v(outn_i)={vdd} v(sump_i)={vdd} v(sumn_i)={vdd}
.ic v(outp_q)=0 v(outn_q)=0 v(sump_q)=0 v(sumn_q)=0
.ends

vdd vdd 0 {vdd}

* i half at 0.85 and 0.45 v, q half the reverse, and both at mid-swing in the second copy
xends vdd swing vdiff_i=0.4 vdiff_q=-0.4
xmid vdd swing
xquiet vdd quiet
xstuck vdd stuck

.control
set num_threads=1
op
let level = v(xmid.outp_i) - v(xmid.outn_i)
echo "out_diff_v = $&level"
let level = v(xends.outp_i) - v(xends.outn_i)
echo "out_diff_v = $&level"
let level = v(xends.outp_q) - v(xends.outn_q)
echo "out_diff_v = $&level"

ac dec 20 10 1e10
let mid = (v(xmid.outp_i) - v(xmid.outn_i)) / (v(xmid.sump_i) - v(xmid.sumn_i))
let high = (v(xends.outp_i) - v(xends.outn_i)) / (v(xends.sump_i) - v(xends.sumn_i))
let low = (v(xends.outp_q) - v(xends.outn_q)) / (v(xends.sump_q) - v(xends.sumn_q))
wrdata ota_gain.txt real(mid) imag(mid) real(high) imag(high) real(low) imag(low)

* ngspice runs a noise analysis only with its sparse solver, not with klu
option sparse
noise v(xquiet.outp_i, xquiet.outn_i) v.xquiet.vcmsrc dec 10 1e4 1e8
setplot noise1
wrdata ota_noise.txt onoise_spectrum

tran 2n 3u
let last = length(time) - 1
if time[last] < 2.99e-6
  echo "start-up transient stopped early"
else
  let level = (v(xstuck.outp_i)[last] + v(xstuck.outn_i)[last]) / 2
  echo "stuck_cm_v = $&level"
  let level = (v(xstuck.outp_q)[last] + v(xstuck.outn_q)[last]) / 2
  echo "stuck_cm_v = $&level"
end
.endc
.end
