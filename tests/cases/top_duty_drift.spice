* Stand-in whose duty cycle creeps up by about two points every 100 ns
.subckt isspra_top vdd vss inp inn iref div8 out
bout out vss v = {vdd} * (sin(2*pi*fin/4*time) > 0.25 - 0.6*time/1u ? 1 : 0)
rsupply vdd vss 1.8k
* Divider nets that the duty bench kicks
rck2p ck2p vss 1k
rck2n ck2n vss 1k
rq2p q2p vss 1k
rq2n q2n vss 1k
* Pin terminations
rterminp inp vss 1k
rterminn inn vss 1k
rtermiref iref vss 1k
.ends isspra_top

* Kit inverter that drives div8
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
by Y VGND v = v(VPWR, VGND)*(v(A, VGND) < 0.5*v(VPWR, VGND) ? 1 : 0)
.ends sky130_fd_sc_hd__inv_1
