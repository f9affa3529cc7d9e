* Second-stage stand-in with its slave at the symmetric point
.subckt isspra_div2b vdd vss vbn clkp clkn outp outn
vmp mp vss pwl(0 0 {tramp} {vdd})
vmn mn vss pwl(0 0 {tramp} {vdd-0.35})
voutp outp vss pwl(0 0 {tramp} {vdd-0.2})
voutn outn vss pwl(0 0 {tramp} {vdd-0.2})
.ends isspra_div2b
