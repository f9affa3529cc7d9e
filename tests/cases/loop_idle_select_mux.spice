* Loop stand-in: the select and the mux are idle
.subckt isspra_select vdd vss vbn div8 clkp clkn selp seln
rselp selp vss 1k
rseln seln vss 1k
.ends isspra_select

.subckt isspra_mux vdd vss vbn ap an bp bn selp seln outp outn
routp outp vss 1k
routn outn vss 1k
.ends isspra_mux
