* Isspra differential to CMOS converter

.subckt isspra_d2s vdd vss inp inn out

* Input coupling, bottom plate on the input
xcap_p gp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF passes 93% of the input swing to the gate
xcap_n gn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF passes 93% of the input swing to the gate

* Self-biased amplifiers
xres_p ap gp vss sky130_fd_pr__res_high_po w=0.35 l=280   ; 280 kOhm holds gate droop at 0.5 GHz under 90 mV
xamp_np ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 35 uA at the trip point at tt
xamp_pp ap gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; trip point within 45 mV of vdd/2 at every corner
xres_n an gn vss sky130_fd_pr__res_high_po w=0.35 l=280   ; 280 kOhm holds gate droop at 0.5 GHz under 90 mV
xamp_nn an gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 35 uA at the trip point at tt
xamp_pn an gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; trip point within 45 mV of vdd/2 at every corner

* Squaring inverters
xsquare_np bp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; duty sigma was 1.2% at half this width
xsquare_pp bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; three times the nfet centres the trip on the amplifier swing
xsquare_nn bn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; duty sigma was 1.2% at half this width
xsquare_pn bn an vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; three times the nfet centres the trip on the amplifier swing

* Cross-coupled keeper
xkeeper_np bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; holds bp and bn in antiphase to average the mismatch of the two paths
xkeeper_pp bp bn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62   ; same ratio as the squaring inverter
xkeeper_nn bn bp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; holds bp and bn in antiphase to average the mismatch of the two paths
xkeeper_pn bn bp vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62   ; same ratio as the squaring inverter

* Output driver
xdriver_n out bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   ; 110 ps edges (10 to 90%) into 50 fF at tt
xdriver_p out bn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   ; three times the nfet keeps rise and fall delays within 1.3% of duty at every corner
xdummy_n dummy bp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   ; copies the driver load on bp
xdummy_p dummy bp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   ; copies the driver load on bp

* Wire loads and MIM bottom plates
* The bottom plates (metal 3 to substrate, 10.4 um square) are estimates and go with the wire loads
* when the block is drawn.
cbottom_inp inp vss 3f
cbottom_inn inn vss 3f
cw_gp gp vss 1f
cw_gn gn vss 1f
cw_ap ap vss 1f
cw_an an vss 1f
cw_bp bp vss 2f
cw_bn bn vss 2f
cw_out out vss 2f

.ends isspra_d2s
