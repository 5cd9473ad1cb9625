* the ota drives drivep/driven, and the banks, the cmfb sense and the next stage hang on
* outp/outn; the level above joins the two, so a testbench can open the loop between them
.subckt integrator vdd vss ibias vcm sump sumn drivep driven outp outn rst b0 b1 b2 b3 b4 b5

xota vdd vss ibias sump sumn drivep driven cmc kick ota
xcmfb vdd vss ibias outp outn vcm cmc kick cmfb

* phase lead in series with each bank
* 6.75 unit widths at the unit's length, so the contacts scale with the body and the lead stays
* r/6.75 over process and temperature; it cancels the lag of an ota at 8 to 14 times the cutoff
xrleadp sump banksump vss rppd w=13.5u l=38.4u b=0 ; r/6.75, splits the shape error between slow_cold and fast_hot
xrleadn sumn banksumn vss rppd w=13.5u l=38.4u b=0

* feedback banks
xbankp banksump outn b0 b1 b2 b3 b4 b5 vdd vss bank
xbankn banksumn outp b0 b1 b2 b3 b4 b5 vdd vss bank

* reset from each summing node to its output
* across the bank alone it put the lead into the ota's unity-gain loop during reset, which left
* 53 degrees at fast_hot; the bank still empties, through the lead in 2 to 3 ns
xm1 rstn rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm2 rstn rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm3 sump rst outn vss sg13_lv_nmos w=4u l=0.13u ng=1 ; 10 ns on 4 pf is enough, the comparator samples its own start
xm4 sump rstn outn vdd sg13_lv_pmos w=8u l=0.13u ng=1
xm5 sumn rst outp vss sg13_lv_nmos w=4u l=0.13u ng=1
xm6 sumn rstn outp vdd sg13_lv_pmos w=8u l=0.13u ng=1

.ends

.subckt integrator_iq vdd vss ibias_i ibias_q vcm
+ sump_i sumn_i drivep_i driven_i outp_i outn_i sump_q sumn_q drivep_q driven_q outp_q outn_q
+ rst b0 b1 b2 b3 b4 b5
xi vdd vss ibias_i vcm sump_i sumn_i drivep_i driven_i outp_i outn_i rst b0 b1 b2 b3 b4 b5 integrator
xq vdd vss ibias_q vcm sump_q sumn_q drivep_q driven_q outp_q outn_q rst b0 b1 b2 b3 b4 b5 integrator
.ends
