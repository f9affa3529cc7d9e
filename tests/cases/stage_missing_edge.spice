* Divide-by-2 stand-in that drops its 50th output pulse after the settle time at 2 GHz
.subckt isspra_div2a vdd vss vbn clkp clkn outp outn
voutp outp gap pulse(0 1 {1.3/fin} 20p 20p {1/fin-20p} {2/fin})
vgap gap vss pulse(0 -1 {141.0/fin} 20p 20p {1.6/fin} 1)
vone one vss 1
eoutn outn one outp vss -1
.ends isspra_div2a
