ota open-loop gain, gain-bandwidth and input noise in its integrator
.include $ROOT/cells/integrator_iq.sp

.include $ROOT/benches/loads.sp
.include $ROOT/benches/ota_fixture.sp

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

* back to klu for the transient. With the outputs held at the rails its operating point takes
* more than the default 100 newton iterations at fast_hot, and would otherwise need gmin stepping.
option klu itl1=200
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
