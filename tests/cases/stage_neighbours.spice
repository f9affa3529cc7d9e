* Neighbours of div2a: terminated buffer, bias and second stage
.subckt isspra_inbuf vdd vss inp inn vbn outp outn
rterminp inp vss 50
rterminn inn vss 50
routp outp vss 10k
routn outn vss 10k
.ends isspra_inbuf

.subckt isspra_bias vdd vss iref fb rep vbn
rtermiref iref vdd 10k
rfb fb vss 10k
rvbn vdd vbn 10k
rvss vbn vss 10k
.ends isspra_bias

.subckt isspra_div2b vdd vss vbn clkp clkn outp outn
rclkp clkp vss 10k
rclkn clkn vss 10k
routp outp vss 10k
routn outn vss 10k
.ends isspra_div2b
