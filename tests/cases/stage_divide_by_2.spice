* Ideal divide-by-2 stand-in, differential outputs
.subckt isspra_div2a vdd vss vbn clkp clkn outp outn
voutp outp vss pulse(0 1 {1.3/fin} 20p 20p {1/fin-20p} {2/fin})
vone one vss 1
eoutn outn one outp vss -1
.ends isspra_div2a
