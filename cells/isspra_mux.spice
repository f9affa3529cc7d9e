* Isspra divide-by-8 mux

.subckt isspra_mux vdd vss vbn ap an bp bn selp seln outp outn

* Shared loads
xrp1 vdd rp1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; four units, 0.4 V at 0.175 mA, as div2b's slave, so d2s sees the same swing and common mode
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrp4 rp3 outp vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrn1 vdd rn1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrn4 rn3 outn vss sky130_fd_pr__res_high_po w=1.41 l=1.25

* Input a (div2b), on while selp is low
xasp outn ap ma vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; as div2b's sense pair, 22 uA/um
xasn outp an ma vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Input b (div2c), on while selp is high
xbsp outn bp mb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; as input a
xbsn outp bn mb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Mirror input b onto the opposite outputs
* Each output sees one device gated by q3p and one by q3n, so q3's state no longer changes what the
* deselected pair loads or draws from either output, and each q3 edge kicks both outputs alike. The
* sources sit on vdd, which the held common source nears except at the cold corners.
xmirrorp outp bp vdd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; the size of xbsn, so each output carries the same overlap from q3p and q3n
xmirrorn outn bn vdd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Hold the deselected pair off
* A deselected pair's common source floats, and q3 leaves it where the sense device with the high gate
* still conducts from out's loads. A pfet on the low select pulls that source up toward vdd instead.
xholda ma seln vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; small, it only holds a floating node against leakage, and loads the select little
xholdb mb selp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Select pair
* Its high sits at vdd like the data high above it, so the on device runs in triode as a switch and
* the tail sits about 0.13 V above a div2b tail (0.44 against 0.31 V in the swing run at ss_hot),
* which raises the swing by 2.4% there.
xsela ma seln mdrop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; same density
xselb mb selp mdrop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Tail
xdrop1 mdrop drop1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; two units drop 0.2 V, as in div2b
xdrop2 drop1 mtail vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xtail mtail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6   ; six replica fingers, 0.175 mA, one shared draw that moves only the swing

* Wire loads
cw_ma ma vss 2f
cw_mb mb vss 2f
cw_outp outp vss 8f
cw_outn outn vss 8f

.ends isspra_mux
