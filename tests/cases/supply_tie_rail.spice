* Prescaler, quiet rail and CMOS reference stand-ins whose rising edges carry known TIEs
.param tie_top=2p tie_divider=0.5p tie_ref=6p stop_top=1 stop_ref=1 vbn_tone=5m rate_top=0 glitch=1
.param harmonic_top=0 harmonic_ref=0 rate_ref=0 vddq_tone=3m third_ref=0

* Edges at k*4/fin + tie*sin(2*pi*ftone*t) + harmonic*sin(4*pi*ftone*t) + rate*t, cut off after stop seconds,
* and the reference's with third*sin(6*pi*ftone*t) added
* A soft edge keeps the error of a linear interpolation across a 20 ps step under 0.01 ps.
.func edges(tie, harmonic, third, stop, rate) { (time < stop) ? tanh(2*sin(2*pi*fin/4*(time - tie*sin(2*pi*ftone*time) - harmonic*sin(4*pi*ftone*time) - third*sin(6*pi*ftone*time) - rate*time))) : -1 }

.subckt isspra_top vdd vss inp inn iref div8 out
* A 100 ps dip at glitch adds one rising edge while out is high
bout out vss v = {vdd/2}*(1 + edges(tie_top, harmonic_top, 0, stop_top, rate_top)) - {vdd}*((time > glitch) ? ((time < glitch + 100p) ? 1 : 0) : 0)
* Divider outputs and bias that the bench probes
bq2p q2p vss v = {vdd - 0.2} + 0.2*edges(tie_divider, 0, 0, 1, 0)
bq2n q2n vss v = {vdd - 0.2} - 0.2*edges(tie_divider, 0, 0, 1, 0)
* Mux outputs, which carry div2b's edges to the converter
bqp qp vss v = {vdd - 0.2} + 0.2*edges(tie_divider, 0, 0, 1, 0)
bqn qn vss v = {vdd - 0.2} - 0.2*edges(tie_divider, 0, 0, 1, 0)
vvbn vbn vss sin(0.8 {vbn_tone} {ftone})
* Quiet rail
vvddq vddq vss sin(1.3 {vddq_tone} {ftone})
* Divider nets that the bench kicks
rck2p ck2p vss 1k
rck2n ck2n vss 1k
* Pin terminations
rterminp inp vss 1k
rterminn inn vss 1k
rtermiref iref vss 1k
rtermvdd vdd vss 10k
.ends isspra_top

* Standard cells of the reference
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
rterma A VGND 1k
rtermy Y VGND 1k
.ends sky130_fd_sc_hd__inv_1

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
rterma A VGND 1k
rtermy Y VGND 1k
.ends sky130_fd_sc_hd__inv_2

.subckt sky130_fd_sc_hd__dfxbp_1 CLK D VGND VNB VPB VPWR Q Q_N
rtermclk CLK VGND 1k
rtermd D VGND 1k
rtermq Q VGND 1k
rtermqn Q_N VGND 1k
rtermvpwr VPWR VGND 10k
.ends sky130_fd_sc_hd__dfxbp_1

* The driver carries the reference's edges
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
rterma A VGND 1k
by Y VGND v = {vdd/2}*(1 + edges(tie_ref, harmonic_ref, third_ref, stop_ref, rate_ref))
.ends sky130_fd_sc_hd__inv_4
