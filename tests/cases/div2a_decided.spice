* First-stage stand-in, both latches settled 0.4 V apart under a 0.2 V head
.subckt isspra_div2a vdd vss vbn clkp clkn outp outn
vtop top vss pwl(0 0 {tramp} {vdd-0.2})
vmp mp vss pwl(0 0 {tramp} {vdd-0.2})
vmn mn vss pwl(0 0 {tramp} {vdd-0.6})
voutp outp vss pwl(0 0 {tramp} {vdd-0.6})
voutn outn vss pwl(0 0 {tramp} {vdd-0.2})
.ends isspra_div2a
