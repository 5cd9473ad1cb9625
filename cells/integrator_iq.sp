.include $ROOT/cells/integrator.sp

.subckt integrator_iq vdd vss ibias_i ibias_q vcm
+ sump_i sumn_i drivep_i driven_i outp_i outn_i sump_q sumn_q drivep_q driven_q outp_q outn_q
+ rst b0 b1 b2 b3 b4 b5
xi vdd vss ibias_i vcm sump_i sumn_i drivep_i driven_i outp_i outn_i rst b0 b1 b2 b3 b4 b5 integrator
xq vdd vss ibias_q vcm sump_q sumn_q drivep_q driven_q outp_q outn_q rst b0 b1 b2 b3 b4 b5 integrator
.ends
