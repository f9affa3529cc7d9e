* Stopped stand-in, its outputs held apart
.subckt isspra_div2a vdd vss vbn clkp clkn outp outn
voutp outp vss 0.6
voutn outn vss 0.4
.ends isspra_div2a
