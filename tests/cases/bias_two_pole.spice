* Loop stand-in: the bias is a two-pole amplifier from fb to rep, the other cells are idle
.param gain=1000 pole1=10k pole2=5meg
.subckt isspra_bias vdd vss iref fb rep vbn
rref vdd iref 8k
egain first vss fb vss {-gain}
rfirst first pole 1k
cfirst pole vss {1/(6.283185307179586*1k*pole1)}
ebuffer second vss pole vss 1
rsecond second rep 1k
csecond rep vss {1/(6.283185307179586*1k*pole2)}
rvbn vbn vss 1k
.ends isspra_bias

.subckt isspra_inbuf vdd vss inp inn vbn outp outn
rinp inp vss 1k
rinn inn vss 1k
routp outp vss 1k
routn outn vss 1k
.ends isspra_inbuf

.subckt isspra_div2a vdd vss vbn clkp clkn outp outn
routp outp vss 1k
routn outn vss 1k
.ends isspra_div2a

.subckt isspra_div2b vdd vss vbn clkp clkn outp outn
routp outp vss 1k
routn outn vss 1k
.ends isspra_div2b

.subckt isspra_d2s vdd vss vddq vbn inp inn out
rout out vss 1k
.ends isspra_d2s

.subckt isspra_rail vdd vss vbn vddq
rvddq vddq vss 1k
.ends isspra_rail
