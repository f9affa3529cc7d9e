* Start-up stand-in: the replica swing steps to 400 mV at a set time and settles with a set time constant
.param swing_start=1.2u swing_tau=50n
.subckt isspra_top vdd vss inp inn iref div8 out
vstep step vss pwl(0 0 {swing_start} 0 {swing_start+1p} 0.4)
rstep step swing 1k
cstep swing vss {swing_tau/1k}
erep rep vdd swing vss -1
rrep rep vss 10k
rvbn vbn vss 1k
vout out vss pulse(0 {vdd} {1.3/fin} 20p 20p {2/fin-20p} {4/fin})
* Divider nets that the start-up bench kicks
rck2p ck2p vss 1k
rq2p q2p vss 1k
* Pin terminations
rterminp inp vss 1k
rterminn inn vss 1k
rtermiref iref vss 1k
.ends isspra_top
