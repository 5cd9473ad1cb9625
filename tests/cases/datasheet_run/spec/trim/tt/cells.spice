* The cells of bench trim
* integrator_iq, extracted by the project
* integrator_iq
.subckt integrator_iq vdd vss ibias_i ibias_q vcm
.ends
* ota
.subckt ota vdd vss ibias inp inn outp outn cmc kick
.ends
* bias
.subckt bias vdd vss iout0
.ends
* comparator
.subckt comparator vdd vss ibias rampp rampn thp thn vcm az share strobe cmp
.ends
