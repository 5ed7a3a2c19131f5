.subckt hustune_analog inp inn outp outn vcm ibias tone ref sel pol b0 b1 b2 b3 b4 up dn vdd vss

* BIAS
Xbias ibias nfilter ncompsq ncompref npd vdd vss hustune_bias

* FILTER AND TONE INJECTION
Xmux tone ref sel tonep tonen refp refn vcm vdd vss hustune_mux
Xfilter inp inn tonep tonen sel outp outn b0 b1 b2 b3 b4 vcm nfilter vdd vss hustune_filter

* COMPARATORS
* mirror-image pair so that their delays cancel
Xcompsq outp outn pol a ncompsq vdd vss hustune_comp
Xcompref refp refn pol b ncompref vdd vss hustune_comp

* DETECTOR
Xpd a b up dn npd vdd vss hustune_pd

* WIRE LOADS
* estimated routing between blocks
Cwtp tonep vss 15f
Cwtn tonen vss 15f
Cwrp refp vss 10f
Cwrn refn vss 10f
Cwa a vss 5f
Cwb b vss 5f
.ends
