illtrim feedback and summing-node capacitance of the i half's two banks at every code
.include $ROOT/cells/integrator_iq.sp
.include $ROOT/benches/loads.sp

vdd vdd 0 {vdd}
vcm vcm 0 0.65

* bias cell, two outputs for the second core and the rest on diode loads
xbias vdd 0 ibias_i ibias_q ibias_node_i ibias_node_q ib4 ib5 ib6 ib7 ib8 ib9 bias
xl4 ib4 0 bias_load
xl5 ib5 0 bias_load
xl6 ib6 0 bias_load
xl7 ib7 0 bias_load
xl8 ib8 0 bias_load
xl9 ib9 0 bias_load

* code bits, set to 0 or 1 by the loop and scaled to the supply
vl0 l0 0 0
vl1 l1 0 0
vl2 l2 0 0
vl3 l3 0 0
vl4 l4 0 0
vl5 l5 0 0
eb0 b0 0 l0 0 {vdd}
eb1 b1 0 l1 0 {vdd}
eb2 b2 0 l2 0 {vdd}
eb3 b3 0 l3 0 {vdd}
eb4 b4 0 l4 0 {vdd}
eb5 b5 0 l5 0 {vdd}

* i outputs driven in antiphase, the ota's drive pins joined to them as the level above joins
* them. Each summing node's current is then its own bank's, less its coupling to the other output,
* as in the filter.
vop outp_i 0 dc 0.65 ac 1
von outn_i 0 dc 0.65 ac 1 180
vsp sump_i 0 0.65
vsn sumn_i 0 0.65

* q half held
vqop outp_q 0 0.65
vqon outn_q 0 0.65
vqsp sump_q 0 0.65
vqsn sumn_q 0 0.65

xcore vdd 0 ibias_i ibias_q vcm sump_i sumn_i outp_i outn_i outp_i outn_i
+ sump_q sumn_q outp_q outn_q outp_q outn_q 0 b0 b1 b2 b3 b4 b5 integrator_iq

* second core for the summing node's own capacitance, the diagonal term of the node equations.
* Its i summing nodes are driven in antiphase and its outputs held at ac ground, while the ota's
* drive pins reach the outputs only through inductors. The ota then runs open loop at ac and its
* drive pins swing -A times the input, as in the filter, so the input pair's gate-drain
* capacitance is not multiplied by a first stage whose output is held. At dc the inductors close
* the loop through the outputs to the summing nodes, and the cmfb senses what the ota drives.
vnp anp 0 dc 0 ac 1
vnn ann 0 dc 0 ac 1 180
cnp anp nsump_i 1m
cnn ann nsumn_i 1m
lnfp noutn_i nsump_i 1k
lnfn noutp_i nsumn_i 1k
lndp ndrivep_i noutp_i 1k
lndn ndriven_i noutn_i 1k
cnop noutp_i 0 1m
cnon noutn_i 0 1m

* its q half the same, without drive
cnqp nsump_q 0 1m
cnqn nsumn_q 0 1m
lnqfp noutn_q nsump_q 1k
lnqfn noutp_q nsumn_q 1k
lnqdp ndrivep_q noutp_q 1k
lnqdn ndriven_q noutn_q 1k
cnqop noutp_q 0 1m
cnqon noutn_q 0 1m

xnode vdd 0 ibias_node_i ibias_node_q vcm nsump_i nsumn_i ndrivep_i ndriven_i noutp_i noutn_i
+ nsump_q nsumn_q ndrivep_q ndriven_q noutp_q noutn_q 0 b0 b1 b2 b3 b4 b5 integrator_iq
.nodeset v(nsump_i)=0.65 v(nsumn_i)=0.65 v(ndrivep_i)=0.65 v(ndriven_i)=0.65 v(noutp_i)=0.65 v(noutn_i)=0.65
.nodeset v(nsump_q)=0.65 v(nsumn_q)=0.65 v(ndrivep_q)=0.65 v(ndriven_q)=0.65 v(noutp_q)=0.65 v(noutn_q)=0.65

.control
set num_threads=1
save i(vsp) i(vsn) i(vnp) i(vnn)
echo "code sump_outn sumn_outp sump_node sumn_node sump_node_hf sumn_node_hf" > bank.txt
let code = 0
while code < 64
  foreach bit 0 1 2 3 4 5
    let level = floor(code/2^$bit) - 2*floor(code/2^($bit + 1))
    alter vl$bit dc = $&level
  end
  * 1 MHz, and 100 MHz where a lead in series with the bank hides most of the bank side from the
  * summing node, so the fall between the two sets the split. ngspice gives a single point for lin 2.
  ac lin 3 1e6 100e6
  let omega = 2*pi*real(frequency)
  let last = length(omega) - 1
  let isp = imag(i(vsp))
  let isn = imag(i(vsn))
  let inp = imag(i(vnp))
  let inn = imag(i(vnn))
  * farads, with the sign of the current that outn's antiphase drive gives the sump bank
  let sump_outn = -isp[0]/omega[0]
  let sumn_outp = isn[0]/omega[0]
  * farads, each summing node's current over its own drive
  let sump_node = -inp[0]/omega[0]
  let sumn_node = inn[0]/omega[0]
  let sump_node_hf = -inp[last]/omega[last]
  let sumn_node_hf = inn[last]/omega[last]
  echo "$&code $&sump_outn $&sumn_outp $&sump_node $&sumn_node $&sump_node_hf $&sumn_node_hf" >> bank.txt
  destroy
  let code = code + 1
end
.endc
.end
