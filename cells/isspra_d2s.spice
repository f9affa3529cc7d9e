* Isspra differential to CMOS converter

.subckt isspra_d2s vdd vss inp inn out

* Input coupling, bottom plate on the input
xcap_p gp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF passes 78% of the input swing to the gates
xcap_n gn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Gate bias from the amplifier's own bias node
* div2b's outputs cross at vdd - I R / 2, where the pfet pair would carry nothing, so both gates sit at
* the bias node instead. Equal resistors keep the gate difference at zero mean.
* The resistors are low so that the gates follow the bias node up to about 40 MHz. div2b's common mode
* rides on vdd, and above the corner it reaches the gates and adds to the jitter under a supply tone.
xbias_p gp bias vss sky130_fd_pr__res_high_po w=0.35 l=12.5   ; about 13 kOhm, near 4 ns with the coupling cap and gates
xbias_n gn bias vss sky130_fd_pr__res_high_po w=0.35 l=12.5

* Self-biased complementary amplifier
* The output node keeps the name an, where the noise bench reads the converter.
xpair_np bias gp nsrc vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16   ; the converter draws 0.43 mA at 2.0 GHz in, tt
xpair_nn an gn nsrc vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xpair_pp bias gp psrc vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16   ; shortest LVT pfet
* The output-side pfet is 10% wider than its partner, about 6 mV of built-in offset, so that an idle
* amplifier leans high and the keeper below can hold the inverters at the rails.
xpair_pn an gn psrc vdd sky130_fd_pr__pfet_01v8_lvt w=19.8 l=0.35 nf=2 ad=2.871 as=5.742 pd=20.38 ps=40.76
xtail_n nsrc bias vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16   ; drops 0.15 V at tt
xtail_p psrc bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74   ; drops 0.17 V at tt

* Output inverters
* The squaring nfet is widened for a faster path to out's rising edge, whose timing the supply moves
* most. A lower trip point than this pushes the duty cycle past 55% at 1.6 GHz in.
xinv_n sq an vss vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=4.83 ps=4.83   ; LVT nfets cut the delay's supply sensitivity by a tenth
xinv_p sq an vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xdriver_n out sq vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16   ; 10 to 90% in 66 ps up and 56 ps down into 50 fF at tt
xdriver_p out sq vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32   ; duty 51.6 to 54.0% over the corners with mismatch

* Keeper on sq
xkeeper_n sq out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; under a tenth of the squaring inverter
xkeeper_p sq out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads and MIM bottom plates
* The bottom plates (metal 3 to substrate, 10.4 um square) are estimates and go with the wire loads
* when the block is drawn.
cbottom_inp inp vss 3f
cbottom_inn inn vss 3f
cw_gp gp vss 1f
cw_gn gn vss 1f
cw_bias bias vss 2f
cw_an an vss 1f
cw_sq sq vss 2f
cw_out out vss 2f

.ends isspra_d2s
