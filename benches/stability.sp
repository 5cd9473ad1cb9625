integrator and cmfb loop stability, codes 0 and 63, each filter position with its load
.include $ROOT/cells/integrator_iq.sp
.include $ROOT/cells/filter_iq.sp
.include $ROOT/benches/loads.sp

* Each case is one integrator_iq opened between its ota outputs and everything they drive, on the
* p side of each half. Middlebrook's double injection: one ac run drives the voltage source of one
* half's probe, another its current source, and every other source is off in both, so that the
* coupling between the i and q halves of the drawn core carries no injection into the other's
* measurement. The p and n sides are alike, so p minus n gives the differential loop and p plus n
* the common-mode one. vcm is ideal here so that no case disturbs another.
.subckt probe drivep driven outp outn
vpp outp drivep dc 0 ac 0
vpn outn driven dc 0
ipp 0 drivep dc 0 ac 0
.ends

.subckt halves vdd vcm rst b0 b1 b2 b3 b4 b5 sump_i sumn_i outp_i outn_i sump_q sumn_q outp_q outn_q
iref_i vdd ibias_i dc 10u
iref_q vdd ibias_q dc 10u
xint vdd 0 ibias_i ibias_q vcm sump_i sumn_i drivep_i driven_i outp_i outn_i
+ sump_q sumn_q drivep_q driven_q outp_q outn_q rst b0 b1 b2 b3 b4 b5 integrator_iq
xprobe_i drivep_i driven_i outp_i outn_i probe
xprobe_q drivep_q driven_q outp_q outn_q probe
.nodeset v(drivep_i)=0.65 v(driven_i)=0.65 v(drivep_q)=0.65 v(driven_q)=0.65
.ends

* lossy integrator fed from the 50 ohm source, tow-thomas a's input as its load
.subckt lossy_side vcm sump sumn outp outn
rsp vcm inp 50
rsn vcm inn 50
xnet inp inn sump sumn outp outn 0 lossy_network
xload outp outn vcm vcm vcm vcm 0 biquad_a_network
.ends

* tow-thomas a with the feedback from b, tow-thomas b's input as its load
.subckt biquad_a_side vcm sump sumn outp outn
xnet vcm vcm sump sumn outp outn 0 biquad_a_network
xfeedback vcm vcm sump sumn 0 biquad_feedback
xload outp outn vcm vcm 0 biquad_b_network
.ends

* tow-thomas b with the feedback to a and the adc as its load; 100 kohm across each bank gives
* the operating point a dc path, and its pole sits three decades below the loop's unity gain
.subckt biquad_b_side vcm sump sumn outp outn
xnet vcm vcm sump sumn 0 biquad_b_network
xload outp outn vcm vcm 0 biquad_feedback
xadc outp outn 0 adc_load
rdcp sump outn 100k
rdcn sumn outp 100k
.ends

* replica: steering switches off with their drains on the summing nodes, the comparator's ramp
* capacitors on the outputs (bottom plate on the ramp, as drawn there)
.subckt replica_side vdd vcm sump sumn outp outn
xmfp sump vdd vcm vcm sg13_lv_pmos w=160u l=0.13u ng=16
xmcn sump vdd vcm vcm sg13_lv_pmos w=160u l=0.13u ng=16
xmfn sumn vdd vcm vcm sg13_lv_pmos w=160u l=0.13u ng=16
xmcp sumn vdd vcm vcm sg13_lv_pmos w=160u l=0.13u ng=16
xcp vcm outp cap_cmim w=31u l=31u
xcn vcm outn cap_cmim w=31u l=31u
rdcp sump outn 100k
rdcn sumn outp 100k
.ends

* Newton needs more iterations and a path to ground at every node to find the operating point
* of ten cases at slow_cold; without them ngspice falls back to a transient. 10 gohm moves no margin.
.option rshunt=1e10 itl1=500

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vcm vcm 0 0.65

* code 0 and 63 in each position
xlossy0 vdd vcm 0 0 0 0 0 0 0 lossy0_sp_i lossy0_sn_i lossy0_op_i lossy0_on_i lossy0_sp_q lossy0_sn_q lossy0_op_q lossy0_on_q halves
xlossy0_i vcm lossy0_sp_i lossy0_sn_i lossy0_op_i lossy0_on_i lossy_side
xlossy0_q vcm lossy0_sp_q lossy0_sn_q lossy0_op_q lossy0_on_q lossy_side
xlossy63 vdd vcm 0 hi hi hi hi hi hi lossy63_sp_i lossy63_sn_i lossy63_op_i lossy63_on_i lossy63_sp_q lossy63_sn_q lossy63_op_q lossy63_on_q halves
xlossy63_i vcm lossy63_sp_i lossy63_sn_i lossy63_op_i lossy63_on_i lossy_side
xlossy63_q vcm lossy63_sp_q lossy63_sn_q lossy63_op_q lossy63_on_q lossy_side

xbqa0 vdd vcm 0 0 0 0 0 0 0 bqa0_sp_i bqa0_sn_i bqa0_op_i bqa0_on_i bqa0_sp_q bqa0_sn_q bqa0_op_q bqa0_on_q halves
xbqa0_i vcm bqa0_sp_i bqa0_sn_i bqa0_op_i bqa0_on_i biquad_a_side
xbqa0_q vcm bqa0_sp_q bqa0_sn_q bqa0_op_q bqa0_on_q biquad_a_side
xbqa63 vdd vcm 0 hi hi hi hi hi hi bqa63_sp_i bqa63_sn_i bqa63_op_i bqa63_on_i bqa63_sp_q bqa63_sn_q bqa63_op_q bqa63_on_q halves
xbqa63_i vcm bqa63_sp_i bqa63_sn_i bqa63_op_i bqa63_on_i biquad_a_side
xbqa63_q vcm bqa63_sp_q bqa63_sn_q bqa63_op_q bqa63_on_q biquad_a_side

xbqb0 vdd vcm 0 0 0 0 0 0 0 bqb0_sp_i bqb0_sn_i bqb0_op_i bqb0_on_i bqb0_sp_q bqb0_sn_q bqb0_op_q bqb0_on_q halves
xbqb0_i vcm bqb0_sp_i bqb0_sn_i bqb0_op_i bqb0_on_i biquad_b_side
xbqb0_q vcm bqb0_sp_q bqb0_sn_q bqb0_op_q bqb0_on_q biquad_b_side
xbqb63 vdd vcm 0 hi hi hi hi hi hi bqb63_sp_i bqb63_sn_i bqb63_op_i bqb63_on_i bqb63_sp_q bqb63_sn_q bqb63_op_q bqb63_on_q halves
xbqb63_i vcm bqb63_sp_i bqb63_sn_i bqb63_op_i bqb63_on_i biquad_b_side
xbqb63_q vcm bqb63_sp_q bqb63_sn_q bqb63_op_q bqb63_on_q biquad_b_side

xhold0 vdd vcm 0 0 0 0 0 0 0 hold0_sp_i hold0_sn_i hold0_op_i hold0_on_i hold0_sp_q hold0_sn_q hold0_op_q hold0_on_q halves
xhold0_i vdd vcm hold0_sp_i hold0_sn_i hold0_op_i hold0_on_i replica_side
xhold0_q vdd vcm hold0_sp_q hold0_sn_q hold0_op_q hold0_on_q replica_side
xhold63 vdd vcm 0 hi hi hi hi hi hi hold63_sp_i hold63_sn_i hold63_op_i hold63_on_i hold63_sp_q hold63_sn_q hold63_op_q hold63_on_q halves
xhold63_i vdd vcm hold63_sp_i hold63_sn_i hold63_op_i hold63_on_i replica_side
xhold63_q vdd vcm hold63_sp_q hold63_sn_q hold63_op_q hold63_on_q replica_side

xreset0 vdd vcm hi 0 0 0 0 0 0 reset0_sp_i reset0_sn_i reset0_op_i reset0_on_i reset0_sp_q reset0_sn_q reset0_op_q reset0_on_q halves
xreset0_i vdd vcm reset0_sp_i reset0_sn_i reset0_op_i reset0_on_i replica_side
xreset0_q vdd vcm reset0_sp_q reset0_sn_q reset0_op_q reset0_on_q replica_side
xreset63 vdd vcm hi hi hi hi hi hi hi reset63_sp_i reset63_sn_i reset63_op_i reset63_on_i reset63_sp_q reset63_sn_q reset63_op_q reset63_on_q halves
xreset63_i vdd vcm reset63_sp_i reset63_sn_i reset63_op_i reset63_on_i replica_side
xreset63_q vdd vcm reset63_sp_q reset63_sn_q reset63_op_q reset63_on_q replica_side

.control
set num_threads=1
set cases = ( lossy0 lossy63 bqa0 bqa63 bqb0 bqb63 hold0 hold63 reset0 reset63 )
set halves = ( i q )
foreach c $cases
  foreach h $halves
    save v(x{$c}.drivep_{$h}) v(x{$c}.driven_{$h}) v({$c}_op_{$h}) v({$c}_on_{$h})
    save v.x{$c}.xprobe_{$h}.vpp#branch v.x{$c}.xprobe_{$h}.vpn#branch
  end
end

* run 1 drives the voltage source of one half's probe, run 2 its current source; the post step
* forms the loop gain from tv and ti
foreach hn 1 2
  set h = $halves[$hn]
  foreach run 1 2
    foreach c $cases
      foreach gn 1 2
        set g = $halves[$gn]
        alter @v.x{$c}.xprobe_{$g}.vpp[acmag] = 0
        alter @i.x{$c}.xprobe_{$g}.ipp[acmag] = 0
      end
      if $run = 1
        alter @v.x{$c}.xprobe_{$h}.vpp[acmag] = 1
      else
        alter @i.x{$c}.xprobe_{$h}.ipp[acmag] = 1
      end
    end
    ac dec 20 1e3 1e10
    foreach c $cases
      foreach mode 1 -1
        if $mode > 0
          set loop = diff
        else
          set loop = cm
        end
        if $run = 1
          let drive = v(x{$c}.drivep_{$h}) - $mode*v(x{$c}.driven_{$h})
          let load = v({$c}_op_{$h}) - $mode*v({$c}_on_{$h})
          let tv = -drive/load
          wrdata stability_{$c}_{$h}_{$loop}_v.txt real(tv) imag(tv)
        else
          let share = -(v.x{$c}.xprobe_{$h}.vpp#branch - $mode*v.x{$c}.xprobe_{$h}.vpn#branch)
          let ti = (1 - share)/share
          wrdata stability_{$c}_{$h}_{$loop}_i.txt real(ti) imag(ti)
        end
      end
    end
    destroy
  end
end
.endc
.end
