* Second-stage stand-in whose slave still carries a tenth of its tail on the high side
.subckt isspra_div2b vdd vss vbn clkp clkn outp outn
vmp mp vss pwl(0 0 {tramp} {vdd})
vmn mn vss pwl(0 0 {tramp} {vdd-0.35})
voutp outp vss pwl(0 0 {tramp} {vdd-0.45})
voutn outn vss pwl(0 0 {tramp} {vdd-0.05})
.ends isspra_div2b
