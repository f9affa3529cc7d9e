* Second-stage stand-in, master 0.35 V and slave 0.45 V apart under vdd
.subckt isspra_div2b vdd vss vbn clkp clkn outp outn
vmp mp vss pwl(0 0 {tramp} {vdd})
vmn mn vss pwl(0 0 {tramp} {vdd-0.35})
voutp outp vss pwl(0 0 {tramp} {vdd-0.45})
voutn outn vss pwl(0 0 {tramp} {vdd})
.ends isspra_div2b
