* adc driver input, 1 pF a side and 20 kohm differential
.subckt adc_load outp outn vss
cp outp vss 1p
cn outn vss 1p
rd outp outn 20k
.ends

* stands in for an integrator half's bias input
.subckt bias_load ibias vss
xm ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends

* bias with the outputs that a deck leaves free on diode loads
.subckt bias_four_spare vdd vss ib0 ib1 ib2 ib3 ib4 ib5
xbias vdd vss ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 bias
xl6 ib6 vss bias_load
xl7 ib7 vss bias_load
xl8 ib8 vss bias_load
xl9 ib9 vss bias_load
.ends

* bias feeding one integrator pair, the other eight outputs on diode loads
.subckt bias_eight_spare vdd vss ib0 ib1
xbias vdd vss ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 bias
xl2 ib2 vss bias_load
xl3 ib3 vss bias_load
xl4 ib4 vss bias_load
xl5 ib5 vss bias_load
xl6 ib6 vss bias_load
xl7 ib7 vss bias_load
xl8 ib8 vss bias_load
xl9 ib9 vss bias_load
.ends
