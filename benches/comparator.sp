illtrim comparator offset at the ramp, by bisection over one calibration bit
.include $ROOT/benches/loads.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* delta is the ramp's excess over the threshold, differential
.param fclk=27e6 period={1/fclk} vcm=0.65 vth={0.7*40/42} delta=0
.param rstart={vcm-(vth+delta)/4} rstop={vcm+(vth+delta)/4}

vdd vdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50

* bias with its other outputs on diode loads
xbias vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib_cmp bias
xl0 ib0 0 bias_load
xl1 ib1 0 bias_load
xl2 ib2 0 bias_load
xl3 ib3 0 bias_load
xl4 ib4 0 bias_load
xl5 ib5 0 bias_load
xl6 ib6 0 bias_load
xl7 ib7 0 bias_load
xl8 ib8 0 bias_load
.nodeset v(xbias.ngate)=0.4 v(xbias.pgate)={vdd-0.5} v(xbias.sense)={vdd}

* replica outputs, one clock period of integration after auto-zero
vrampp rampp_src 0 pwl(0 {rstart} {period} {rstart} {2*period} {rstop})
vrampn rampn_src 0 pwl(0 {2*vcm-rstart} {period} {2*vcm-rstart} {2*period} {2*vcm-rstop})
rrampp rampp_src rampp 100
rrampn rampn_src rampn 100

* threshold through the divider's own source resistance
vthp thp_src 0 {vcm+vth/2}
vthn thn_src 0 {vcm-vth/2}
rthp thp_src thp 4.43k
rthn thn_src thn 4.43k

* phases as the logic gives them: auto-zero, integrate, share, strobe in the high half, decide
vaz az_src 0 pwl(0 {vdd} {period} {vdd} {period+0.1n} 0)
vshare share_src 0 pwl(0 0 {2*period} 0 {2*period+0.1n} {vdd})
vstrobe strobe_src 0 pwl(0 0 {3*period} 0 {3*period+0.1n} {vdd} {3.5*period} {vdd} {3.5*period+0.1n} 0)
raz az_src az_in 50
rshare share_src share_in 50
rstrobe strobe_src strobe_in 50
xbuf_az az az_in vdd 0 sg13g2_buf_1
xbuf_share share share_in vdd 0 sg13g2_buf_1
xbuf_strobe strobe strobe_in vdd 0 sg13g2_buf_1

* tuning wires
cw_rampp rampp 0 30f
cw_rampn rampn 0 30f
cw_thp thp 0 30f
cw_thn thn 0 30f

xcmp vdd 0 ib_cmp rampp rampn thp thn vcm az share strobe cmp comparator

* the logic's input
xlogic cmp_logic cmp vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(cmp) v(vdd) v(xcmp.latp) v(xcmp.latn)
set tread = 183.2e-9
set tstrobe = 111.1e-9

* the search needs a 0 below and a 1 above
set lo = -10e-3
set hi = 10e-3
set bad = 0
alterparam delta = $lo
reset
tran 100p $tread
let last = length(time) - 1
if v(cmp)[last] > v(vdd)[last] / 2
  echo "comparator reads 1 at -10 mV"
  set bad = 1
end
alterparam delta = $hi
reset
tran 100p $tread
let last = length(time) - 1
if v(cmp)[last] < v(vdd)[last] / 2
  echo "comparator reads 0 at +10 mV"
  set bad = 1
end

* bisection to 10 uV
if $bad = 0
  repeat 11
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam delta = $mid
    reset
    tran 100p $tread
    let last = length(time) - 1
    if v(cmp)[last] > v(vdd)[last] / 2
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let offset = ($lo + $hi) / 2 * 1e3
  echo "offset_mv = $&offset"

  * latch resolution for 0.1 % of the ramp above the offset
  let over = ($lo + $hi) / 2 + 0.54e-3
  set over = "$&over"
  alterparam delta = $over
  reset
  tran 100p $tread
  let half = v(vdd)[0] / 2
  let split = abs(v(xcmp.latp) - v(xcmp.latn))
  meas tran tdecide when split=$&half rise=1 from=$tstrobe
  let decide = (tdecide - $tstrobe) * 1e9
  echo "decide_ns = $&decide"
end
.endc
.end
