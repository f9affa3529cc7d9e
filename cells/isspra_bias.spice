* Isspra replica bias

.subckt isspra_bias vdd vss iref fb rep vbn

* Reference resistor
xrref1 vdd ref1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; Rref, 14 units, 0.4 V at 50 uA sets the swing
xrref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref4 ref3 ref4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref5 ref4 ref5 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref6 ref5 ref6 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref7 ref6 high vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; tap seven units down, 0.2 V, the div2a data high
xrref8 high ref8 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref9 ref8 ref9 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref10 ref9 ref10 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref11 ref10 ref11 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref12 ref11 ref12 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref13 ref12 ref13 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref14 ref13 iref vss sky130_fd_pr__res_high_po w=1.41 l=1.25

* Replica half-latch
* The copy of the div2a head sits below the load rather than above it, so rep carries the load drop
* alone while the sense device sees the gate and drain voltages of an on latch device.
xrload1 vdd load1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; four units, a div2a load at a quarter of its current
xrload2 load1 load2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrload3 load2 load3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrload4 load3 rep vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrhead1 rep head1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; two units, the 0.2 V div2a head at an eighth of its current
xrhead2 head1 drain vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsense drain high common vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; a quarter of a div2a sense device, gate at data high
* The clock copy is a switch with its gate at vdd, not at the clock high. At the ss corners the latch
* tails sit partly in triode, and a replica tail copying them would pull vbn up until every tail is
* overdriven. A saturated replica tail sets the current of a saturated latch tail instead.
xclock common vdd tail vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08   ; a quarter of a div2a track-side clock device
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16   ; three unit fingers, a quarter of a div2a tail

* Amplifier bias
xrbias1 vdd bias1 vss sky130_fd_pr__res_high_po w=0.35 l=60   ; 243 kOhm, 4.3 uA at tt, conducts once vdd passes one Vt
xrbias2 bias1 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrbias3 bias2 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrbias4 bias3 nbias vss sky130_fd_pr__res_high_po w=0.35 l=60
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; unit sink, long for output resistance

* Input stage
xsink1 source nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; one unit, 4.3 uA tail
xrdegm sourcem source vss sky130_fd_pr__res_high_po w=1 l=64   ; 21 kOhm halves Gm1 so that Cc stays at 2 pF
xrdegp sourcep source vss sky130_fd_pr__res_high_po w=1 l=64
xinm mirror iref sourcem vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   ; weak inversion at 2 uA, leaves 0.3 V on pair and tail at ss_cold
xinp first fb sourcep vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmirm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; long for matching, LVT since a standard pfet leaves the pair under 0.1 V at ss_cold
xmirp first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output stage
xdrive vbn first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06   ; gm2 0.17 to 0.31 mS, short to keep the first node light
xsink2 vbn nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32   ; six units, 26 uA

* Compensation
xrnull first null vss sky130_fd_pr__res_high_po w=0.35 l=10   ; 11 kOhm, above 1.5/gm2 of ss_hot (8.9 kOhm)
xcmiller null vbn sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2 pF for 65 degrees with a replica gain of 2 to 4
xcdecap vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; 1 pF holds vbn against the tail kicks

* Wire loads
cw_vbn vbn vss 60f
cw_rep rep vss 5f
cw_iref iref vss 10f
cw_high high vss 3f
cw_first first vss 3f

.ends isspra_bias
