* Start-up stand-in: the replica swing steps to 400 mV and vddq to 1.3 V, each at a set time and settling
* with a set time constant, and out divides by 8 while div8 is high
.param swing_start=1.2u swing_tau=50n ignore_div8=0 rail_start=1.0u rail_tau=50n
.subckt isspra_top vdd vss inp inn iref div8 out
vstep step vss pwl(0 0 {swing_start} 0 {swing_start+1p} 0.4)
rstep step swing 1k
cstep swing vss {swing_tau/1k}
erep rep vdd swing vss -1
rrep rep vss 10k
rvbn vbn vss 1k
vrailstep railstep vss pwl(0 0 {rail_start} 0 {rail_start+1p} 1.3)
rrail railstep vddq 1k
crail vddq vss {rail_tau/1k}
vby4 by4 vss pulse(0 {vdd} {1.3/fin} 20p 20p {2/fin-20p} {4/fin})
vby8 by8 vss pulse(0 {vdd} {1.3/fin} 20p 20p {4/fin-20p} {8/fin})
bout out vss v = v(div8, vss) > 0.9 && {ignore_div8} == 0 ? v(by8) : v(by4)
* Divider nets that the start-up bench kicks
rck2p ck2p vss 1k
rq2p q2p vss 1k
* Pin terminations
rterminp inp vss 1k
rterminn inn vss 1k
rtermiref iref vss 1k
.ends isspra_top

* Kit inverter that drives div8
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
by Y VGND v = v(VPWR, VGND)*(v(A, VGND) < 0.5*v(VPWR, VGND) ? 1 : 0)
.ends sky130_fd_sc_hd__inv_1
