* Divide-by-2 stand-in with one extra output pulse in the low half of its 30th cycle at 2 GHz
.subckt isspra_div2a vdd vss vbn clkp clkn outp outn
voutp outp glitch pulse(0 1 {1.3/fin} 20p 20p {1/fin-20p} {2/fin})
vglitch glitch vss pulse(0 1 {100.5/fin} 20p 20p {0.4/fin} 1)
vone one vss 1
eoutn outn one outp vss -1
.ends isspra_div2a
