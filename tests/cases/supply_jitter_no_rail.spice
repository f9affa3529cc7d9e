* Prescaler without its quiet rail, and CMOS reference stand-ins, whose rising edges carry known TIEs
.param tie_top1=2p tie_top2=2p tie_top3=2p tie_ref1=6p tie_ref2=6p tie_ref3=6p
.param tie_divider1=0.5p tie_divider2=0.5p tie_divider3=0.5p
.param harmonic_top=0 harmonic_ref=0 third_ref=0 alias_ref=0 sum_ref=0
.param rate_top=0 rate_ref=0 stop_top=1 stop_ref=1 glitch=1
.param vbn_tone1=5m vbn_tone2=5m vbn_tone3=5m

* Edges at k*ratio/fin plus the TIE, cut off after stop seconds
* The TIE is tie1, tie2 and tie3 at the three tones, harmonic and third at twice and three times
* the first, alias at twice the third, sum at the sum of the second and third, and a drift at rate.
* A soft edge keeps the error of a linear interpolation across a 20 ps step under 0.01 ps.
.func tie(tie1, tie2, tie3, harmonic, third, alias, sum, rate) { tie1*sin(2*pi*ftone1*time) + tie2*sin(2*pi*ftone2*time) + tie3*sin(2*pi*ftone3*time) + harmonic*sin(4*pi*ftone1*time) + third*sin(6*pi*ftone1*time) + alias*sin(4*pi*ftone3*time) + sum*sin(2*pi*(ftone2 + ftone3)*time) + rate*time }
.func edges(shift, stop) { (time < stop) ? tanh(2*sin(2*pi*fin/ratio*(time - shift))) : -1 }

.subckt isspra_top vdd vss inp inn iref div8 out
* A 100 ps dip at glitch adds one rising edge while out is high
bout out vss v = {vdd/2}*(1 + edges(tie(tie_top1, tie_top2, tie_top3, harmonic_top, 0, 0, 0, rate_top), stop_top)) - {vdd}*((time > glitch) ? ((time < glitch + 100p) ? 1 : 0) : 0)
* Mux outputs, which carry div2b's edges to the converter
bqp qp vss v = {vdd - 0.2} + 0.2*edges(tie(tie_divider1, tie_divider2, tie_divider3, 0, 0, 0, 0, 0), 1)
bqn qn vss v = {vdd - 0.2} - 0.2*edges(tie(tie_divider1, tie_divider2, tie_divider3, 0, 0, 0, 0, 0), 1)
* Bias with its own tone at every supply tone
vvbn1 vbn vbn2 sin(0.8 {vbn_tone1} {ftone1})
vvbn2 vbn2 vbn3 sin(0 {vbn_tone2} {ftone2})
vvbn3 vbn3 vss sin(0 {vbn_tone3} {ftone3})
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
by Y VGND v = {vdd/2}*(1 + edges(tie(tie_ref1, tie_ref2, tie_ref3, harmonic_ref, third_ref, alias_ref, sum_ref, rate_ref), stop_ref))
.ends sky130_fd_sc_hd__inv_4
