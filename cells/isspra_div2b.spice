* Isspra second divide-by-2

.subckt isspra_div2b vdd vss vbn clkp clkn outp outn

* Master latch, tracks while clkp is high
xmrp1 vdd mp1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; three units, 0.4 V swing at 0.23 mA
xmrp2 mp1 mp2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrp3 mp2 mp vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn1 vdd mn1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn2 mn1 mn2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn3 mn2 mn vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmsp mn outn mst vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96   ; a third of the first stage at a third of its current
xmsn mp outp mst vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
xmxp mn mp mht vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96   ; loop gain near 2.4 on three units when holding
xmxn mp mn mht vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
xmct mst clkp mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; switches 0.23 mA on the 0.4 V first-stage swing
xmch mht clkn mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmtail mtail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; four unit fingers, 0.23 mA

* Slave latch, tracks while clkn is high
xsrp1 vdd sp1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; three units, 0.4 V swing at 0.23 mA
xsrp2 sp1 sp2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrp3 sp2 outp vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn1 vdd sn1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn2 sn1 sn2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn3 sn2 outn vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xssp outn mp sst vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96   ; as the master sense pair
xssn outp mn sst vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
xsxp outn outp sht vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96   ; as the master cross pair
xsxn outp outn sht vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
xsct sst clkn stail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; as the master clock pair
xsch sht clkp stail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xstail stail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; four unit fingers, 0.23 mA

* Wire loads
cw_mp mp vss 3f
cw_mn mn vss 3f
cw_outp outp vss 8f
cw_outn outn vss 8f

.ends isspra_div2b
