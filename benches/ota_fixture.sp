* 100 kohm across each bank closes the loop at dc, and 100 kohm inputs from a differential
* source set the output level, so the gain is read at mid-swing and at both ends of the swing
.subckt swing vdd vdiff_i=0 vdiff_q=0
xbias vdd 0 ibias_i ibias_q bias_eight_spare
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
xbias vdd 0 ibias_i ibias_q bias_eight_spare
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
xbias vdd 0 ibias_i ibias_q bias_eight_spare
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
* the op, ac and noise analyses solve this copy too, which from all nodes at 0 v needs gmin
* stepping. The nodesets only guide newton, and the transient still starts from the .ic values.
.nodeset v(outp_i)=0.65 v(outn_i)=0.65 v(outp_q)=0.65 v(outn_q)=0.65
.ends
