* Stand-in that only follows its clock
.subckt isspra_div2a vdd vss vbn clkp clkn outp outn
voutp outp vss pulse(0 1 {1.3/fin} 20p 20p {0.5/fin-20p} {1/fin})
vone one vss 1
eoutn outn one outp vss -1
.ends isspra_div2a
