* Bias stand-in, a plain Rref and a fixed tail gate
.subckt isspra_bias vdd vss iref fb rep vbn
rref vdd iref 8k
rvbn vbn vss 1k
rfb fb rep 1
rrep rep vss 1k
.ends isspra_bias
