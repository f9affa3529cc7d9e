* Converter stand-in whose out is on time but whose amplifier lags its input by half an output period
.subckt isspra_top vdd vss inp inn iref div8 out
vqn qn vss 1.6
vq qp qn pulse(-0.2 0.2 {1/fin} 10p 10p {2/fin-10p} {4/fin})
xd2s vdd vss converter_amplifier
vout out vss pulse(0 {vdd} {1/fin+200p} 10p 10p {2/fin+40p} {4/fin})
rsupply vdd vss 1.8k
* Divider nets that the bench kicks
rck2p ck2p vss 1k
rck2n ck2n vss 1k
rq2p q2p vss 1k
rq2n q2n vss 1k
* Pin terminations
rterminp inp vss 1k
rterminn inn vss 1k
rtermiref iref vss 1k
rtermdiv8 div8 vss 1k
.ends isspra_top

* Amplifier output half an output period late
.subckt converter_amplifier vdd vss
van an vss pulse(0.5 1.3 {3/fin+50p} 10p 10p {2/fin+10p} {4/fin})
.ends converter_amplifier

* Kit inverter stand-in
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
bout Y VGND v = v(A, VGND) > 0.5*v(VPWR, VGND) ? 0 : v(VPWR, VGND)
.ends sky130_fd_sc_hd__inv_1
