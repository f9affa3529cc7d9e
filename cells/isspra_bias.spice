* Isspra replica bias

.subckt isspra_bias vdd vss iref fb rep vbn

* Reference resistor
xrref1 vdd ref1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; Rref, 0.39 V at 50 uA sets the swing, centred between ff_cold and ss_hot
xrref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref4 ref3 ref4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref5 ref4 ref5 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref6 ref5 ref6 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref7 ref6 high vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; tap seven units down, about half a swing, the div2a data high
xrref8 high ref8 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref9 ref8 ref9 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref10 ref9 ref10 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref11 ref10 ref11 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref12 ref11 ref12 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref13 ref12 ref13 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrref14 ref13 iref vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; last unit shunted by three more, 13.75 units in all
xrtrim1 ref13 trim1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrtrim2 trim1 trim2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrtrim3 trim2 iref vss sky130_fd_pr__res_high_po w=1.41 l=1.25

* Replica half-latch
* A quarter of a div2a latch as it runs while tracking: the sense device's gate at the data high,
* the clock device's gate at the clock high, and a head copy below rep so that rep carries the load
* drop alone while the sense drain sits where a latch's on drain does.
xrload1 vdd load1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; eight units, a two-unit div2a load at a quarter of its current
xrload2 load1 load2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrload3 load2 load3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrload4 load3 load4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrload5 load4 load5 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrload6 load5 load6 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrload7 load6 load7 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrload8 load7 rep vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrhead1 rep head1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; four units, the half-unit div2a head at an eighth of its current
xrhead2 head1 head2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrhead3 head2 head3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrhead4 head3 drain vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsense drain high common vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; one finger of a div2a sense device
xclock common iref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; one finger of a div2a track-side clock device
* Draw every tail from the drawn div2a's unit finger. The kit scales each corner's threshold shift by
* the instance width, so a tail written as one wide device with nf would not copy a drawn finger at
* the corners, while m copies of the finger do. The copies share one mismatch draw, which mult scales
* to the whole width. Its error moves every latch current by one fraction, so it moves only the swing,
* and the swing row runs without mismatch. It keeps the first finger's name, under which the swing
* bench reads the tail's saturation voltage.
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3   ; three unit fingers, a quarter of a div2a tail

* Amplifier bias
xrbias1 vdd bias1 vss sky130_fd_pr__res_high_po w=0.35 l=60   ; 243 kOhm, 4.3 uA at tt, conducts once vdd passes one Vt
xrbias2 bias1 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrbias3 bias2 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrbias4 bias3 nbias vss sky130_fd_pr__res_high_po w=0.35 l=60
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; unit sink, long for output resistance
xnpbias pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; one unit into the load mirror
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; output load reference, referred to vdd

* Input stage
* Each half of the pair is mirrored to the first-stage output, one side through an nfet mirror, so
* that output is referred to ground and the Miller stage below it rejects vdd.
xsink1 source nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; two units, 8.6 uA tail
xrdegm sourcem source vss sky130_fd_pr__res_high_po w=1 l=64   ; 21 kOhm halves Gm1 so that Cc stays at 2 pF
xrdegp sourcep source vss sky130_fd_pr__res_high_po w=1 l=64
xinm upper fb sourcem vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   ; weak inversion, leaves 0.3 V on pair and tail at ss_cold
xinp lower iref sourcep vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpupper upper upper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; LVT, a standard pfet leaves the pair under 0.1 V at ss_cold
xpturn turn upper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnturn turn turn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; sets the first-stage output at the gate voltage of the output device
xnfirst first turn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplower lower lower vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfirst first lower vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output stage
xdrive vbn first vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32   ; six times xnturn at six times its current, so no systematic offset
xload vbn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32   ; six units, 26 uA

* Compensation
xrnull first null vss sky130_fd_pr__res_high_po w=0.35 l=10   ; 11 kOhm, above 1.5/gm2 of ss_hot
xcmiller null vbn sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2 pF, crossover 6 to 24 MHz over the corners with a replica gain of 2 to 4
xcdecap vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; 1 pF holds vbn against the tail kicks

* Wire loads
cw_vbn vbn vss 60f
cw_rep rep vss 5f
cw_iref iref vss 10f
cw_high high vss 3f
cw_first first vss 3f

.ends isspra_bias
