integrator and cmfb loop stability, codes 0 and 63, each filter position with its load

* each case has its own vcm and bias, because an injection would disturb a shared one
* integrators without a resistor across the bank get 100 kohm there, only to give the operating
* point a dc path; its pole sits near 0.4 mhz, three decades below the unity-gain frequency
* each case is opened between the ota's outputs and everything they drive, in two copies that
* inject a voltage and a current into the p side alone (middlebrook); the circuit is symmetric,
* so p minus n gives the differential response and p plus n the common-mode one
.include $ROOT/cells/integrator.sp

* newton needs a guess for every case, and the bank switches slow it down further, so the first
* operating point gets more iterations; the guesses follow the operating point over the corners
.option itl1=500

.subckt probe drivep driven outp outn v=0 i=0
vpp outp drivep dc 0 ac {v}
vpn outn driven dc 0
ipp 0 drivep dc 0 ac {i}
.ends

.subckt unit a b vss
xr a b vss rppd w=1u l=19.2u b=0
.ends

* lossy integrator: r/2.51 in, rf1 across the bank, r2 of the next stage
.subckt lossy vdd b0 b1 b2 b3 b4 b5 v=0 i=0 on=0
iref vdd ibias dc 10u
vcmsrc vcmin 0 0.65
rcm vcmin vcm 50
xint vdd 0 ibias vcm sump sumn drivep driven outp outn 0 b0 b1 b2 b3 b4 b5 integrator
xprobe drivep driven outp outn probe v={v} i={i}
.nodeset v(outp)=0.66 v(outn)=0.66 v(drivep)=0.66 v(driven)=0.66 v(sump)=0.66 v(sumn)=0.66 v(xint.kick)=0.02
.nodeset v(xint.xota.firstn)={1.57*vdd-1.26} v(xint.xota.firstp)={1.57*vdd-1.26} v(xint.cmc)={1.35*vdd-1.17}
.nodeset v(xint.xota.tail)={0.57*vdd-0.39} v(xint.xcmfb.tail)={0.57*vdd-0.41} v(xint.xcmfb.dump)={1.25*vdd-1.02}
.nodeset v(ibias)={0.99-0.533*vdd} v(xint.xota.pbias)={1.2*vdd-1.0} v(xint.xcmfb.mirror)=0.43
.nodeset v(xint.xbankp.plate0)=0.65 v(xint.xbankp.plate1)=0.65 v(xint.xbankp.plate2)=0.65 v(xint.xbankp.plate3)=0.65 v(xint.xbankp.plate4)=0.65 v(xint.xbankp.plate5)=0.65 v(xint.xbankn.plate0)=0.65 v(xint.xbankn.plate1)=0.65 v(xint.xbankn.plate2)=0.65 v(xint.xbankn.plate3)=0.65 v(xint.xbankn.plate4)=0.65 v(xint.xbankn.plate5)=0.65
.nodeset v(xint.xbankp.b0n)={vdd*(1-on)} v(xint.xbankp.b1n)={vdd*(1-on)} v(xint.xbankp.b2n)={vdd*(1-on)} v(xint.xbankp.b3n)={vdd*(1-on)} v(xint.xbankp.b4n)={vdd*(1-on)} v(xint.xbankp.b5n)={vdd*(1-on)} v(xint.xbankn.b0n)={vdd*(1-on)} v(xint.xbankn.b1n)={vdd*(1-on)} v(xint.xbankn.b2n)={vdd*(1-on)} v(xint.xbankn.b3n)={vdd*(1-on)} v(xint.xbankn.b4n)={vdd*(1-on)} v(xint.xbankn.b5n)={vdd*(1-on)}
xrinp vcm sump 0 rppd w=1u l=7.6u b=0
xrinn vcm sumn 0 rppd w=1u l=7.6u b=0
xrfp sump outn 0 unit
xrfn sumn outp 0 unit
xr2p outp vcm 0 unit
xr2n outn vcm 0 unit
.ends

* tow-thomas a: r2 in, rq across the bank, feedback r from b, r3 of the next stage
.subckt biquad_a vdd b0 b1 b2 b3 b4 b5 v=0 i=0 on=0
iref vdd ibias dc 10u
vcmsrc vcmin 0 0.65
rcm vcmin vcm 50
xint vdd 0 ibias vcm sump sumn drivep driven outp outn 0 b0 b1 b2 b3 b4 b5 integrator
xprobe drivep driven outp outn probe v={v} i={i}
.nodeset v(outp)=0.66 v(outn)=0.66 v(drivep)=0.66 v(driven)=0.66 v(sump)=0.66 v(sumn)=0.66 v(xint.kick)=0.02
.nodeset v(xint.xota.firstn)={1.57*vdd-1.26} v(xint.xota.firstp)={1.57*vdd-1.26} v(xint.cmc)={1.35*vdd-1.17}
.nodeset v(xint.xota.tail)={0.57*vdd-0.39} v(xint.xcmfb.tail)={0.57*vdd-0.41} v(xint.xcmfb.dump)={1.25*vdd-1.02}
.nodeset v(ibias)={0.99-0.533*vdd} v(xint.xota.pbias)={1.2*vdd-1.0} v(xint.xcmfb.mirror)=0.43
.nodeset v(xint.xbankp.plate0)=0.65 v(xint.xbankp.plate1)=0.65 v(xint.xbankp.plate2)=0.65 v(xint.xbankp.plate3)=0.65 v(xint.xbankp.plate4)=0.65 v(xint.xbankp.plate5)=0.65 v(xint.xbankn.plate0)=0.65 v(xint.xbankn.plate1)=0.65 v(xint.xbankn.plate2)=0.65 v(xint.xbankn.plate3)=0.65 v(xint.xbankn.plate4)=0.65 v(xint.xbankn.plate5)=0.65
.nodeset v(xint.xbankp.b0n)={vdd*(1-on)} v(xint.xbankp.b1n)={vdd*(1-on)} v(xint.xbankp.b2n)={vdd*(1-on)} v(xint.xbankp.b3n)={vdd*(1-on)} v(xint.xbankp.b4n)={vdd*(1-on)} v(xint.xbankp.b5n)={vdd*(1-on)} v(xint.xbankn.b0n)={vdd*(1-on)} v(xint.xbankn.b1n)={vdd*(1-on)} v(xint.xbankn.b2n)={vdd*(1-on)} v(xint.xbankn.b3n)={vdd*(1-on)} v(xint.xbankn.b4n)={vdd*(1-on)} v(xint.xbankn.b5n)={vdd*(1-on)}
xr2p vcm sump 0 unit
xr2n vcm sumn 0 unit
xrbp vcm sump 0 unit
xrbn vcm sumn 0 unit
xrqp sump outn 0 unit
xrqn sumn outp 0 unit
xr3p outp vcm 0 unit
xr3n outn vcm 0 unit
.ends

* tow-thomas b: r3 in, feedback r to a, adc input 1 pf a side and 20 kohm differential
.subckt biquad_b vdd b0 b1 b2 b3 b4 b5 v=0 i=0 on=0
iref vdd ibias dc 10u
vcmsrc vcmin 0 0.65
rcm vcmin vcm 50
xint vdd 0 ibias vcm sump sumn drivep driven outp outn 0 b0 b1 b2 b3 b4 b5 integrator
xprobe drivep driven outp outn probe v={v} i={i}
.nodeset v(outp)=0.66 v(outn)=0.66 v(drivep)=0.66 v(driven)=0.66 v(sump)=0.66 v(sumn)=0.66 v(xint.kick)=0.02
.nodeset v(xint.xota.firstn)={1.57*vdd-1.26} v(xint.xota.firstp)={1.57*vdd-1.26} v(xint.cmc)={1.35*vdd-1.17}
.nodeset v(xint.xota.tail)={0.57*vdd-0.39} v(xint.xcmfb.tail)={0.57*vdd-0.41} v(xint.xcmfb.dump)={1.25*vdd-1.02}
.nodeset v(ibias)={0.99-0.533*vdd} v(xint.xota.pbias)={1.2*vdd-1.0} v(xint.xcmfb.mirror)=0.43
.nodeset v(xint.xbankp.plate0)=0.65 v(xint.xbankp.plate1)=0.65 v(xint.xbankp.plate2)=0.65 v(xint.xbankp.plate3)=0.65 v(xint.xbankp.plate4)=0.65 v(xint.xbankp.plate5)=0.65 v(xint.xbankn.plate0)=0.65 v(xint.xbankn.plate1)=0.65 v(xint.xbankn.plate2)=0.65 v(xint.xbankn.plate3)=0.65 v(xint.xbankn.plate4)=0.65 v(xint.xbankn.plate5)=0.65
.nodeset v(xint.xbankp.b0n)={vdd*(1-on)} v(xint.xbankp.b1n)={vdd*(1-on)} v(xint.xbankp.b2n)={vdd*(1-on)} v(xint.xbankp.b3n)={vdd*(1-on)} v(xint.xbankp.b4n)={vdd*(1-on)} v(xint.xbankp.b5n)={vdd*(1-on)} v(xint.xbankn.b0n)={vdd*(1-on)} v(xint.xbankn.b1n)={vdd*(1-on)} v(xint.xbankn.b2n)={vdd*(1-on)} v(xint.xbankn.b3n)={vdd*(1-on)} v(xint.xbankn.b4n)={vdd*(1-on)} v(xint.xbankn.b5n)={vdd*(1-on)}
xr3p vcm sump 0 unit
xr3n vcm sumn 0 unit
xrfp outp vcm 0 unit
xrfn outn vcm 0 unit
xradcp outp adc 0 rppd w=1u l=38.4u b=0
xradcn outn adc 0 rppd w=1u l=38.4u b=0
cadcp outp 0 1p
cadcn outn 0 1p
rdcp sump outn 100k
rdcn sumn outp 100k
.ends

* replica: inputs steered away, comparator ramp capacitors on the outputs
.subckt replica vdd rst b0 b1 b2 b3 b4 b5 v=0 i=0 on=0
iref vdd ibias dc 10u
vcmsrc vcmin 0 0.65
rcm vcmin vcm 50
xint vdd 0 ibias vcm sump sumn drivep driven outp outn rst b0 b1 b2 b3 b4 b5 integrator
xprobe drivep driven outp outn probe v={v} i={i}
.nodeset v(outp)=0.66 v(outn)=0.66 v(drivep)=0.66 v(driven)=0.66 v(sump)=0.66 v(sumn)=0.66 v(xint.kick)=0.02
.nodeset v(xint.xota.firstn)={1.57*vdd-1.26} v(xint.xota.firstp)={1.57*vdd-1.26} v(xint.cmc)={1.35*vdd-1.17}
.nodeset v(xint.xota.tail)={0.57*vdd-0.39} v(xint.xcmfb.tail)={0.57*vdd-0.41} v(xint.xcmfb.dump)={1.25*vdd-1.02}
.nodeset v(ibias)={0.99-0.533*vdd} v(xint.xota.pbias)={1.2*vdd-1.0} v(xint.xcmfb.mirror)=0.43
.nodeset v(xint.xbankp.plate0)=0.65 v(xint.xbankp.plate1)=0.65 v(xint.xbankp.plate2)=0.65 v(xint.xbankp.plate3)=0.65 v(xint.xbankp.plate4)=0.65 v(xint.xbankp.plate5)=0.65 v(xint.xbankn.plate0)=0.65 v(xint.xbankn.plate1)=0.65 v(xint.xbankn.plate2)=0.65 v(xint.xbankn.plate3)=0.65 v(xint.xbankn.plate4)=0.65 v(xint.xbankn.plate5)=0.65
.nodeset v(xint.xbankp.b0n)={vdd*(1-on)} v(xint.xbankp.b1n)={vdd*(1-on)} v(xint.xbankp.b2n)={vdd*(1-on)} v(xint.xbankp.b3n)={vdd*(1-on)} v(xint.xbankp.b4n)={vdd*(1-on)} v(xint.xbankp.b5n)={vdd*(1-on)} v(xint.xbankn.b0n)={vdd*(1-on)} v(xint.xbankn.b1n)={vdd*(1-on)} v(xint.xbankn.b2n)={vdd*(1-on)} v(xint.xbankn.b3n)={vdd*(1-on)} v(xint.xbankn.b4n)={vdd*(1-on)} v(xint.xbankn.b5n)={vdd*(1-on)}
rdcp sump outn 100k
rdcn sumn outp 100k
crampp outp 0 1.5p
crampn outn 0 1.5p
.ends

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* code 0 and 63, each with voltage and current injection
xlossy0v vdd 0 0 0 0 0 0 lossy v=1
xlossy0i vdd 0 0 0 0 0 0 lossy i=1
xlossy63v vdd hi hi hi hi hi hi lossy v=1 on=1
xlossy63i vdd hi hi hi hi hi hi lossy i=1 on=1
xbqa0v vdd 0 0 0 0 0 0 biquad_a v=1
xbqa0i vdd 0 0 0 0 0 0 biquad_a i=1
xbqa63v vdd hi hi hi hi hi hi biquad_a v=1 on=1
xbqa63i vdd hi hi hi hi hi hi biquad_a i=1 on=1
xbqb0v vdd 0 0 0 0 0 0 biquad_b v=1
xbqb0i vdd 0 0 0 0 0 0 biquad_b i=1
xbqb63v vdd hi hi hi hi hi hi biquad_b v=1 on=1
xbqb63i vdd hi hi hi hi hi hi biquad_b i=1 on=1
xhold0v vdd 0 0 0 0 0 0 0 replica v=1
xhold0i vdd 0 0 0 0 0 0 0 replica i=1
xhold63v vdd 0 hi hi hi hi hi hi replica v=1 on=1
xhold63i vdd 0 hi hi hi hi hi hi replica i=1 on=1
xreset0v vdd hi 0 0 0 0 0 0 replica v=1
xreset0i vdd hi 0 0 0 0 0 0 replica i=1
xreset63v vdd hi hi hi hi hi hi hi replica v=1 on=1
xreset63i vdd hi hi hi hi hi hi hi replica i=1 on=1

.control
set num_threads=1
set cases = ( lossy0 lossy63 bqa0 bqa63 bqb0 bqb63 hold0 hold63 reset0 reset63 )
save v(xlossy0v.xint.xota.tail)
foreach c $cases
  save v(x{$c}v.drivep) v(x{$c}v.driven) v(x{$c}v.outp) v(x{$c}v.outn)
  save v.x{$c}i.xprobe.vpp#branch v.x{$c}i.xprobe.vpn#branch
end
op
let vds = v(xlossy0v.xint.xota.tail)
if vds > 0.01
  let vds = vds*1000
  echo "tail_vds_mv = $&vds"
end
ac dec 20 1e3 1e10

foreach c $cases
  foreach mode 1 -1
    let drive = v(x{$c}v.drivep) - $mode*v(x{$c}v.driven)
    let load = v(x{$c}v.outp) - $mode*v(x{$c}v.outn)
    let tv = -drive/load
    let share = -(v.x{$c}i.xprobe.vpp#branch - $mode*v.x{$c}i.xprobe.vpn#branch)
    let ti = (1 - share)/share
    let t = (tv*ti - 1)/(tv + ti + 2)
    if $mode > 0
      wrdata stability_{$c}_diff.txt real(t) imag(t)
    else
      wrdata stability_{$c}_cm.txt real(t) imag(t)
    end
  end
end
.endc
.end
