* Rail stand-in whose vddq is still settling: 0.2 V above its level at the operating point, decaying
* with a 1 us time constant
.param rail_level=1.3
.subckt isspra_rail vdd vss vbn vddq
bvddq vddq vss v = {rail_level} + 0.2*exp(-time/1u)
rvbn vbn vss 1meg
.ends isspra_rail

* Bias stand-in: vbn at a fixed level
.subckt isspra_bias vdd vss iref fb rep vbn
vvbn vbn vss 0.8
rrep rep vss 10k
rtermiref iref vss 1k
.ends isspra_bias

* Converter stand-in: 0.2 mA and 100 fF on vddq
.subckt isspra_d2s vdd vss vddq vbn inp inn out
iload vddq vss 0.2m
cload vddq vss 100f
rout out vss 1k
rterminp inp vss 1k
rterminn inn vss 1k
.ends isspra_d2s
