* Isspra divide-by-8 select

.subckt isspra_select vdd vss vbn div8 clkp clkn selp seln

* Complement of div8
xinv_n div8n div8 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   ; drives one sense gate, and its delay only shifts the sampling instant
xinv_p div8n div8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* First latch, tracks while clkn is high
* It holds while the master tracks, so a div8 edge that leaves it near balance has half a q3 period
* to resolve before the master closes. q3's high sits at vdd like the data high, so each on clock
* device runs in triode as a switch and every tail here sits about 0.13 V above a div2b tail.
xlrp1 vdd lrp1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; twelve units, 0.4 V at 58 uA
xlrp2 lrp1 lrp2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrp3 lrp2 lrp3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrp4 lrp3 lrp4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrp5 lrp4 lrp5 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrp6 lrp5 lrp6 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrp7 lrp6 lrp7 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrp8 lrp7 lrp8 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrp9 lrp8 lrp9 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrp10 lrp9 lrp10 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrp11 lrp10 lrp11 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrp12 lrp11 lp vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn1 vdd lrn1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn2 lrn1 lrn2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn3 lrn2 lrn3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn4 lrn3 lrn4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn5 lrn4 lrn5 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn6 lrn5 lrn6 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn7 lrn6 lrn7 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn8 lrn7 lrn8 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn9 lrn8 lrn9 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn10 lrn9 lrn10 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn11 lrn10 lrn11 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlrn12 lrn11 ln vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xlsp ln div8 lst vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78   ; 22 uA/um, and full CMOS levels steer the whole tail
xlsn lp div8n lst vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlxp ln lp lht vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78   ; same density as the sense pair
xlxn lp ln lht vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlct lst clkn ldrop vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78   ; same density
xlch lht clkp ldrop vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xldrop1 ldrop ldrop1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; six units drop 0.2 V, as div2b's two do at its current
xldrop2 ldrop1 ldrop2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xldrop3 ldrop2 ldrop3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xldrop4 ldrop3 ldrop4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xldrop5 ldrop4 ldrop5 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xldrop6 ldrop5 ltail vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xltail ltail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2   ; two replica fingers, 58 uA, one shared draw that mult scales to the whole width

* Master latch, tracks while clkp is high
xmrp1 vdd mrp1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; as the first latch
xmrp2 mrp1 mrp2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp3 mrp2 mrp3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp4 mrp3 mrp4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp5 mrp4 mrp5 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp6 mrp5 mrp6 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp7 mrp6 mrp7 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp8 mrp7 mrp8 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp9 mrp8 mrp9 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp10 mrp9 mrp10 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp11 mrp10 mrp11 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp12 mrp11 mp vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn1 vdd mrn1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn2 mrn1 mrn2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn3 mrn2 mrn3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn4 mrn3 mrn4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn5 mrn4 mrn5 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn6 mrn5 mrn6 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn7 mrn6 mrn7 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn8 mrn7 mrn8 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn9 mrn8 mrn9 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn10 mrn9 mrn10 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn11 mrn10 mrn11 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn12 mrn11 mn vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmsp mn lp mst vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78   ; as the first latch
xmsn mp ln mst vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmxp mn mp mht vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmxn mp mn mht vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmct mst clkp mdrop vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmch mht clkn mdrop vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmdrop1 mdrop mdrop1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; as the first latch
xmdrop2 mdrop1 mdrop2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmdrop3 mdrop2 mdrop3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmdrop4 mdrop3 mdrop4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmdrop5 mdrop4 mdrop5 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmdrop6 mdrop5 mtail vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmtail mtail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2   ; as the first latch

* Slave latch, tracks while clkn is high
* Its delay after q3 falls is part of the change-over, so it runs at half a div2b latch.
xsrp1 vdd srp1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; eight units, 0.4 V at 87.5 uA
xsrp2 srp1 srp2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrp3 srp2 srp3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrp4 srp3 srp4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrp5 srp4 srp5 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrp6 srp5 srp6 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrp7 srp6 srp7 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrp8 srp7 selp vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn1 vdd srn1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn2 srn1 srn2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn3 srn2 srn3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn4 srn3 srn4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn5 srn4 srn5 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn6 srn5 srn6 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn7 srn6 srn7 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn8 srn7 seln vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xssp seln mp sst vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 22 uA/um
xssn selp mn sst vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsxp seln selp sht vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; same density
xsxn selp seln sht vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsct sst clkn sdrop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; same density
xsch sht clkp sdrop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdrop1 sdrop sdrop1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; four units drop 0.2 V
xsdrop2 sdrop1 sdrop2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsdrop3 sdrop2 sdrop3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsdrop4 sdrop3 stail vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xstail stail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3   ; three replica fingers, 87.5 uA, one shared draw

* Wire loads
cw_lp lp vss 2f
cw_ln ln vss 2f
cw_mp mp vss 2f
cw_mn mn vss 2f
cw_selp selp vss 6f
cw_seln seln vss 6f

.ends isspra_select
