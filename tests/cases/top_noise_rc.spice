* Noise stand-in: every stage is a sine behind an RC, so its noise is kT/C
.subckt isspra_bias vdd vss iref fb rep vbn
rref vdd iref 8k
rfb fb rep 1
rrep rep vss 1k
rvbn vbn vss 1k
.ends isspra_bias

.subckt isspra_inbuf vdd vss inp inn vbn outp outn
rinp inp vss 1k
rinn inn vss 1k
vsp sp vss sin(0 0.2 {fin})
vsn sn vss sin(0 -0.2 {fin})
rp sp outp 1k
rn sn outn 1k
cp outp vss 100f
cn outn vss 100f
.ends isspra_inbuf

.subckt isspra_div2a vdd vss vbn clkp clkn outp outn
vsp sp vss sin(0 0.2 {fin/2})
vsn sn vss sin(0 -0.2 {fin/2})
rp sp mp 2k
rn sn mn 2k
cp mp vss 50f
cn mn vss 50f
routp outp vss 1k
routn outn vss 1k
.ends isspra_div2a

.subckt isspra_div2b vdd vss vbn clkp clkn outp outn
vsp sp vss sin(0 0.2 {fin/4})
vsn sn vss sin(0 -0.2 {fin/4})
rp sp mp 1k
rn sn mn 1k
cp mp vss 200f
cn mn vss 200f
routp outp vss 1k
routn outn vss 1k
.ends isspra_div2b

* The converter adds its rail's voltage to its own output
.subckt isspra_d2s vdd vss vddq vbn inp inn out
rinp inp vss 1k
rinn inn vss 1k
vsa sa vss sin(0 0.4 {fin/4})
ra sa own 1k
ca own vss 100f
erail an own vddq vss 1
rout out vss 1k
.ends isspra_d2s

* The rail is a noisy resistor into a capacitor three times the converter's
.subckt isspra_rail vdd vss vbn vddq
vlevel level vss 1.4
rr level vddq 10k
cr vddq vss 300f
.ends isspra_rail

.subckt isspra_top vdd vss inp inn iref div8 out
xinbuf vdd vss inp inn vbn ck1p ck1n isspra_inbuf
xdiv2a vdd vss vbn ck1p ck1n ck2p ck2n isspra_div2a
xdiv2b vdd vss vbn ck2p ck2n q2p q2n isspra_div2b
xrail vdd vss vbn vddq isspra_rail
xd2s vdd vss vddq vbn q2p q2n out isspra_d2s
xbias vdd vss iref rep rep vbn isspra_bias
* Pin terminations
rterminp inp vss 1k
rterminn inn vss 1k
rtermiref iref vss 1k
.ends isspra_top
