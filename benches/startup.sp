bias start-up from a supply ramp and from the zero-current state

.include $ROOT/benches/loads.sp

* bias with every output on a diode load, the first through a current probe
.subckt loaded_bias vdd vss
xbias vdd vss out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 bias
vprobe out0 load0 0
xl0 load0 vss bias_load
xl1 out1 vss bias_load
xl2 out2 vss bias_load
xl3 out3 vss bias_load
xl4 out4 vss bias_load
xl5 out5 vss bias_load
xl6 out6 vss bias_load
xl7 out7 vss bias_load
xl8 out8 vss bias_load
xl9 out9 vss bias_load
.ends

* supply ramp, live at dc
vramp vdd_ramp 0 dc {vdd} pwl(0 0 1u {vdd})
xramp vdd_ramp 0 loaded_bias

* supply already up, core held at zero current
vcold vdd_cold 0 dc {vdd}
xcold vdd_cold 0 loaded_bias

.nodeset v(xramp.xbias.ngate)=0.4 v(xramp.xbias.pgate)={vdd-0.5} v(xramp.xbias.sense)={vdd}
.nodeset v(xcold.xbias.ngate)=0.4 v(xcold.xbias.pgate)={vdd-0.5} v(xcold.xbias.sense)={vdd}

* the transient's own operating point holds the core at zero current, then lets go at t = 0
.ic v(xcold.xbias.pgate)={vdd} v(xcold.xbias.ngate)=0 v(xcold.xbias.degen)=0 v(xcold.xbias.sense)=0

.control
set num_threads=1

* live operating point
op
let live_ramp = i(v.xramp.vprobe)
let live_cold = i(v.xcold.vprobe)
let ref_ramp = @n.xramp.xbias.xm1.nsg13_lv_nmos[ids]
let ref_cold = @n.xcold.xbias.xm1.nsg13_lv_nmos[ids]
let live = min(vecmin(live_ramp), vecmin(live_cold))
let ref = min(vecmin(ref_ramp), vecmin(ref_cold))
set live_ramp = "$&live_ramp"
set live_cold = "$&live_cold"
set live = "$&live"
set ref = "$&ref"
echo "live reference $&ref_ramp $&ref_cold, output $&live_ramp $&live_cold"

* both starts
save i(v.xramp.vprobe) i(v.xcold.vprobe)
tran 2n 3u
let start_ramp = -1
let start_cold = -1
meas tran start_ramp find i(v.xramp.vprobe) at=3u
meas tran start_cold find i(v.xcold.vprobe) at=2u

* leakage over leakage must not pass, so a dead operating point prints nothing
if $ref >= 5u and $live >= 5u and start_ramp > -0.5 and start_cold > -0.5
  let ratio_ramp = start_ramp / $live_ramp
  let ratio_cold = start_cold / $live_cold
  echo "iref_ratio = $&ratio_ramp"
  echo "iref_ratio = $&ratio_cold"
else
  echo "no live operating point or no start measured"
end
.endc

.end
