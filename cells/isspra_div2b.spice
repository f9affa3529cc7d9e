* Isspra second divide-by-2

.subckt isspra_div2b vdd vss vbn clkp clkn outp outn

* Master latch, tracks while clkp is high
xmrp1 vdd mrp1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; four units, 0.4 V at 0.175 mA
xmrp2 mrp1 mrp2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp3 mrp2 mrp3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp4 mrp3 mp vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn1 vdd mrn1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn2 mrn1 mrn2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn3 mrn2 mrn3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn4 mrn3 mn vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmsp mn outn mst vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; half a div2a device at half its current, the same density
xmsn mp outp mst vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmxp mn mp mht vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; same density as the sense pair
xmxn mp mn mht vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmct mst clkp mdrop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; driven by div2a's sharp edges, so the clock pair is equal
xmch mht clkn mdrop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmdrop1 mdrop mdrop1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; two units drop half a swing, so the tail sits where a div2a tail does and copies the replica
xmdrop2 mdrop1 mtail vss sky130_fd_pr__res_high_po w=1.41 l=1.25
* The tail is one unit finger with m copies, evaluated once. Its copies share one mismatch draw, which
* mult scales to the whole width. Its error moves both outputs of the latch alike and shifts no crossing.
xmtail mtail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6   ; six unit fingers, 0.175 mA

* Slave latch, tracks while clkn is high
xsrp1 vdd srp1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; as the master loads
xsrp2 srp1 srp2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrp3 srp2 srp3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrp4 srp3 outp vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn1 vdd srn1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn2 srn1 srn2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn3 srn2 srn3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn4 srn3 outn vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xssp outn mp sst vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; as the master sense pair
xssn outp mn sst vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsxp outn outp sht vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; as the master cross pair
xsxn outp outn sht vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsct sst clkn sdrop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; as the master clock pair
xsch sht clkp sdrop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsdrop1 sdrop sdrop1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; as the master
xsdrop2 sdrop1 stail vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xstail stail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6   ; as the master tail, one shared draw

* Wire loads
cw_mp mp vss 4f
cw_mn mn vss 4f
cw_outp outp vss 8f
cw_outn outn vss 8f

.ends isspra_div2b
