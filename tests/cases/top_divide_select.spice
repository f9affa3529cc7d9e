* Stand-in that divides by 8 while div8 is high and by 4 while it is low, drawing 1.2 and 1.0 mA
.subckt isspra_top vdd vss inp inn iref div8 out
vby4 by4 vss pulse(0 {vdd} {1.3/fin} 20p 20p {2/fin-20p} {4/fin})
vby8 by8 vss pulse(0 {vdd} {1.3/fin} 20p 20p {4/fin-20p} {8/fin})
bout out vss v = v(div8, vss) > 0.5*v(vdd, vss) ? v(by8) : v(by4)
rsupply vdd vss 1.8k
bsupply vdd vss i = v(div8, vss) > 0.5*v(vdd, vss) ? 0.2m : 0
* Divider nets that the benches kick
rck2p ck2p vss 1k
rck2n ck2n vss 1k
rq2p q2p vss 1k
rq2n q2n vss 1k
rq3p q3p vss 1k
* Pin terminations
rterminp inp vss 1k
rterminn inn vss 1k
rtermiref iref vss 1k
.ends isspra_top

* Kit inverter that drives div8
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
by Y VGND v = v(VPWR, VGND)*(v(A, VGND) < 0.5*v(VPWR, VGND) ? 1 : 0)
.ends sky130_fd_sc_hd__inv_1
