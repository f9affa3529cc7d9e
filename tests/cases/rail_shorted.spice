* Rail stand-in whose vddq is shorted to vdd, so it carries the whole tone
.subckt isspra_rail vdd vss vbn vddq
rvddq vdd vddq 0.1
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
