* Isspra differential to CMOS converter

.subckt isspra_d2s vdd vss vddq vbn inp inn out

* Input coupling, bottom plate on the input
xcap_p gp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF passes 78% of the input swing to the gates
xcap_n gn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Gate bias
* div2b's common mode rides on vdd and reaches both gates above this corner, near 7 MHz. The pair rejects
* it, and 25 kOhm raised the supply_jitter ratio at tt, 10 MHz from 0.199 to 0.254.
xbias_p gp bias vss sky130_fd_pr__res_high_po w=0.35 l=100   ; 100 kOhm
xbias_n gn bias vss sky130_fd_pr__res_high_po w=0.35 l=100

* Bias divider on vddq
xdivider1 vddq divider1 vss sky130_fd_pr__res_high_po w=0.35 l=30   ; seven units, 7 uA, bias at 5/7 of vddq
xdivider2 divider1 bias vss sky130_fd_pr__res_high_po w=0.35 l=30
xdivider3 bias divider3 vss sky130_fd_pr__res_high_po w=0.35 l=30
xdivider4 divider3 divider4 vss sky130_fd_pr__res_high_po w=0.35 l=30
xdivider5 divider4 divider5 vss sky130_fd_pr__res_high_po w=0.35 l=30
xdivider6 divider5 divider6 vss sky130_fd_pr__res_high_po w=0.35 l=30
xdivider7 divider6 vss vss sky130_fd_pr__res_high_po w=0.35 l=30
xdecouple bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; 0.8 pF

* Differential pair with a mirror load
* The mirror sits on the gp side, so an rises with inp.
xpair_p mirror gp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpair_n an gn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xload_p mirror mirror vddq vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; narrow, so the mirror node turns quickly
xload_n an mirror vddq vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* The input's common mode rides on vdd and moves the tail's drain. Fingers of the replica's 0.5 um
* length changed the tail current with it, and the amplifier's delay followed the supply, so the tail
* is twice as long. Its copies share one mismatch draw, which moves only the amplifier's current.
* While the mirror is off, the tail node falls almost to vss, and the charge it takes back from the
* pair on the next edge depends on the gates' common mode. Two fingers share each drain to halve the
* tail's junction, which took the supply_jitter ratio at tt, 10 MHz from 0.215 to 0.171.
xtail tail gatetail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=16 m=16   ; sixteen pairs of 2 by 1 um fingers, copying vbn

* Tail gate filter
* The tail's drain falls almost to vss while the mirror is off and recovers at the next edge. On vbn,
* which every CML tail shares, its overlap capacitance kicked the replica swing out of its 2% band.
* The tail's gate takes vbn through a low-pass, so the kicks stay on gatetail.
xrgate vbn gatetail vss sky130_fd_pr__res_high_po w=0.35 l=100   ; 100 kOhm
xcgate gatetail vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; 0.5 pF beside the tail's own gates, about 100 ns

* Squaring inverter
* A standard Vt pull-up is limited by its threshold and the pull-down by its mobility, so the trip
* point rose at ss_hot and fell at ss_cold, and the duty read 44.3% at ss_hot against 49.8% at
* ss_cold. A low Vt pull-up, like the pull-down, is limited by its mobility.
xinv_n sq an vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; standard Vt, sized against the pull-up for 50% duty at tt
xinv_p sq an vddq vddq sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   ; low Vt, so the trip point holds over temperature

* Driver
* The driver sits on vddq, so out swings from vss to vddq. On vdd its pfet's drive moved out's rising
* edge with the supply, and the supply_jitter ratio at tt, 10 MHz read 0.244 against 0.125 on vddq.
* out is read at vdd/2, above the middle of its swing. A standard pfet here has little gate drive at
* 1.27 V, and out crossed vdd/2 late enough to give 44.8% duty at ss_cold.
xdriver_n out sq vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; standard Vt, so the fall slows at the slow corners as the rise does
xdriver_p out sq vddq vddq sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; low Vt keeps the rise fast at 1.27 V, 110 ps 10 to 90% at ss_cold

* Wire loads and MIM bottom plates
cbottom_inp inp vss 3f
cbottom_inn inn vss 3f
cw_gp gp vss 1f
cw_gn gn vss 1f
cw_bias bias vss 2f
cw_an an vss 1f
cw_mirror mirror vss 1f
cw_gatetail gatetail vss 1f
cw_sq sq vss 2f
cw_out out vss 2f

.ends isspra_d2s
