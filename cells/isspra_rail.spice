* Isspra quiet rail for the converter

.subckt isspra_rail vdd vss vbn vddq

* Follower
* A native follower with its gate on a low-passed vdd. Measured at its operating point with 0.13 to
* 0.36 mA (development probes, schematic), the architecture's W = 40, L = 0.5 device with its gate at
* vdd is in triode at ss_hot and passes 0.56 of a drain tone, and even saturated by a 0.2 to 0.3 V
* gate drop its short channel leaves gds at 0.39 to 0.46 mS, so it still passes 0.14 to 0.16 at
* ss_hot. At L = 0.9, the longest the kit bins for this device, its threshold is 0.3 V higher, which
* holds it in saturation with its gate at vdd at every corner (Vds - Vdsat 0.10 V at ss_hot), and it
* passes 0.055 to 0.07. So the gate needs no drop below vdd and the rail no drop branch. The 5 V
* native (L of 1 or 2 um) passes 0.002 to 0.013, but sits 0.43 to 0.54 V under its gate and leaves
* vddq at 1.08 to 1.19 V at 1.62 V, under the 1.2 to 1.3 V that the converter on vddq is planned for.
xfollow vdd gate vddq vss sky130_fd_pr__nfet_03v3_nvt w=160 l=0.9 nf=16 ad=26.1 as=23.2 pd=185.22 ps=164.64   ; vddq at 1.27 to 1.36 V at 1.62 V with 0.23 mA, gm 2.8 to 4.2 mS

* Gate filter
* Bottom plates on vss. Its corner sits under the lowest tone by a factor of 20, so at 1 MHz the gate
* carries 0.04 to 0.07 of the tone, about what the drain passes, and above 10 MHz the follower's
* own rejection sets the rail's.
xrf1 vdd rf1 vss sky130_fd_pr__res_high_po w=0.35 l=60   ; five units, 300 kOhm at tt
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrf5 rf4 gate vss sky130_fd_pr__res_high_po w=0.35 l=60
xcf1 gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; five units, 10 pF, a time constant of 3 us (53 kHz)
xcf2 gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf3 gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf4 gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf5 gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Start-up switch
* On while sw is low, from the start of the ramp until the power-good releases it, so the gate comes
* up with vdd. Released, its gate and source sit at vdd: an HVT device is off there, at most 0.15 pS
* at ss_hot, where an LVT one (W = 2, L = 0.5) conducts 52 nS, 2% of the filter resistor's conductance.
xswitch gate sw vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; wide enough to charge the 10 pF with a 1 us ramp

* Power-good
* vbnlow falls once a replica finger from vbn carries more than the pull-up's 4 uA, and good rises.
* The delay holds the switch on for about 1 us more, past the end of a 1 us ramp, and the two
* inverters after it release the switch at once (1.4 to 2.1 us into the start-up bench's ramp).
* The delay restarts at every return of the supply. Nothing else discharges late while vdd is off,
* and a late still above the inverter's threshold holds the switch off through the next ramp. vbn
* falls to 0.2 V within 0.1 us of the supply's loss (ss_cold), so vbnlow rises with each ramp and
* xreset empties late before good charges it again: the switch then comes on 0.58 us into a 1 us
* return ramp and lets go 1.95 to 1.98 us into it after 20 ns, 100 ns or 2 us off (development
* runs at ss_cold, schematic).
xrpull1 vdd pull1 vss sky130_fd_pr__res_high_po w=0.35 l=100   ; four units, 400 kOhm
xrpull2 pull1 pull2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrpull3 pull2 pull3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrpull4 pull3 vbnlow vss sky130_fd_pr__res_high_po w=0.35 l=100
xdetect vbnlow vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; one replica tail finger, 29 uA once vbn has settled
xgood_p good vbnlow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_n good vbnlow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdelay1 good delay1 vss sky130_fd_pr__res_high_po w=0.35 l=100   ; eight units, 800 kOhm
xrdelay2 delay1 delay2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdelay3 delay2 delay3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdelay4 delay3 delay4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdelay5 delay4 delay5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdelay6 delay5 delay6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdelay7 delay6 delay7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdelay8 delay7 late vss sky130_fd_pr__res_high_po w=0.35 l=100
xcdelay late vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF, about 1.5 us with the resistor
xreset late vbnlow vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; empties 1.8 pF from 1.1 V in 0.1 us at ss_cold once vbnlow passes 0.8 V
* The first inverter's pull-up is LVT so that latebar follows the ramp from its start and sw stays low.
xlate_p latebar late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long, for a small crowbar current while late crosses
xlate_n latebar late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_p sw latebar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xsw_n sw latebar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bleed
xbleed vddq vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; one replica tail finger, 29 uA, so the follower never runs empty

* Decoupling
* The converter's driver takes out's charge from vddq at every edge. With 4 pF vddq rippled by 31 mVpp
* at ff_cold, as wide as the start-up bench's 2% band, so that bench never saw the rail settle.
xcq1 vddq vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; eight units, 16 pF against the driver's edges
xcq2 vddq vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcq3 vddq vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcq4 vddq vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcq5 vddq vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcq6 vddq vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcq7 vddq vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcq8 vddq vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Wire loads
* The follower's junction areas take the 1.8 V devices' 0.29 um diffusion, an estimate until it is drawn.
cw_gate gate vss 5f
cw_vddq vddq vss 10f
cw_sw sw vss 2f
cw_late late vss 2f

.ends isspra_rail
